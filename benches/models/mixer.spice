* ----------------------------------------------------------------------
* mixer.spice  --  voltage-mode mixer input, one per output
* ----------------------------------------------------------------------
* The outputs rest about 0.3 V apart, so the mixer must be AC-coupled
* at both of them. ccouple and rbias model that coupling and the
* mixer's own common-mode bias. vload is where the model injects its
* AC noise test voltage for rswitch.

.subckt mixer_input out
ccouple out gate 10p
rbias   gate 0    20k
cgate   gate 0    150f
vload   gate series 0
rswitch series hold 1k
chold   hold 0    2p
.ends mixer_input
