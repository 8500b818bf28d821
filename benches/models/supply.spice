* ----------------------------------------------------------------------
* supply.spice  --  bond-wire supply feed
* ----------------------------------------------------------------------
* vpin carries the current into the vdd pin (the pad capacitance's
* current too, which is nil once a record has settled), apart from the
* reference current that the external supply also feeds. It sits
* between the bond wire and its resistance, because a 0 V source
* between the pad capacitance and the core's decoupling put a loop of
* capacitors and a source on one node, and a power-down transient then
* stopped on a time step too small.

.subckt supply_feed vext vdd
lbond vext bond  1.5n
vpin  bond sense 0
rbond sense vdd  0.2
cpad  vdd  0     0.5p
.ends supply_feed
