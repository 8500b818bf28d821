Prance pin currents, each pin driven high and undriven
* ----------------------------------------------------------------------
* pins.sp  --  gain_low and enable pull-downs, current and undriven level
* ----------------------------------------------------------------------
* The harness drivers hold gain_low and enable high through their
* 1 kohm, and the post script reads the current into each pin from the
* drop across that resistor at the end of a short tone-free transient.
* The second run opens both drivers to 1 Gohm, still at vdd, so that
* each pull-down alone holds its pin against a leak well above the
* pin's own.

.include benches/harness.spice

vsupply vext 0   dc {vdd}
vsrc  emf  0   dc 0
xsrc  emf  ant source50

.control
set wr_singlescale
set wr_vecnames

* ---- Driven high -----------------------------------------------------
alterparam gain_low = 1
reset
tran 10p 4n 0 20p
wrdata pins_driven.txt v(xgain.drive) v(gain_low) v(xenable.drive) v(enable)

* ---- Undriven --------------------------------------------------------
alter @r.xgain.rdrive[resistance] = 1e9
alter @r.xenable.rdrive[resistance] = 1e9
tran 10p 4n 0 20p
wrdata pins_undriven.txt v(gain_low) v(enable)
.endc

.end
