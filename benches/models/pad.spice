* ----------------------------------------------------------------------
* pad.spice  --  bond pad and ESD capacitance
* ----------------------------------------------------------------------
* Placed at rfin, the antenna pad. The same 150 fF is kept at aux for
* the transformer's terminal and the tap wire, because the CS gain was
* set with it in place.

.subckt pad node
cpad node 0 150f
.ends pad
