* ----------------------------------------------------------------------
* gain_drive.spice  --  gain_low driver of the SoC's gain register
* ----------------------------------------------------------------------
* A CMOS output with a 200 ps edge behind 1 kohm. The pin sits at
* gain_from until gain_edge and then moves to gain_low, so a plain
* bench holds one state and a mode-change bench overrides gain_from
* and gain_edge.

.param gain_low  = 0
.param gain_from = {gain_low}
.param gain_edge = 1

.subckt gain_drive pin
vdrive drive 0 pwl(0 {gain_from*vdd} {gain_edge} {gain_from*vdd}
+ {gain_edge+200p} {gain_low*vdd})
rdrive drive pin 1k
.ends gain_drive
