* ----------------------------------------------------------------------
* mixer.spice  --  voltage-mode mixer input, one per output
* ----------------------------------------------------------------------
* The outputs rest about 0.3 V apart, so the mixer must be AC-coupled
* at both of them. ccouple and rbias model that coupling and the
* mixer's own common-mode bias.

.subckt mixer_input out
ccouple out gate 10p
rbias   gate 0    20k
cgate   gate 0    150f
rswitch gate hold 1k
chold   hold 0    2p
.ends mixer_input
