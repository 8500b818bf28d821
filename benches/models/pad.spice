* ----------------------------------------------------------------------
* pad.spice  --  bond pad and ESD capacitance
* ----------------------------------------------------------------------
* Placed at rfin and at aux, since the autotransformer is off the drawn
* core and both of its taps leave through a pad.

.subckt pad node
cpad node 0 150f
.ends pad
