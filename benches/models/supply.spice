* ----------------------------------------------------------------------
* supply.spice  --  bond-wire supply feed
* ----------------------------------------------------------------------

.subckt supply_feed vext vdd
lbond vext bond 1.5n
rbond bond vdd  0.2
cpad  vdd  0    0.5p
.ends supply_feed
