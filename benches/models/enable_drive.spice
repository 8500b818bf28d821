* ----------------------------------------------------------------------
* enable_drive.spice  --  enable driver of the SoC's power register
* ----------------------------------------------------------------------
* The same driver as gain_low: a CMOS output with a 200 ps edge behind
* 1 kohm. The pin sits at enable_from until enable_edge and then moves
* to enable, so a plain bench holds one state (on, by default) and a
* power-down or wake-up bench overrides enable_from and enable_edge.

.param enable      = 1
.param enable_from = {enable}
.param enable_edge = 1

.subckt enable_drive pin
vdrive drive 0 pwl(0 {enable_from*vdd} {enable_edge} {enable_from*vdd}
+ {enable_edge+200p} {enable*vdd})
rdrive drive pin 1k
.ends enable_drive
