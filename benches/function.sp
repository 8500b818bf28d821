Prance 2.4 GHz tone through the whole amplifier
* ----------------------------------------------------------------------
* function.sp  --  transient tone gain and quiet supply power
* ----------------------------------------------------------------------
* The tone is -30 dBm available from the 50 ohm source (20 mV peak EMF)
* and starts at 5 ns, after the quiet stretch that gives the power.
* The input coupling settles within 10 ns, so the gain is fitted over
* 15 to 20 ns.

.include benches/harness.spice

vsupply vext 0   dc {vdd}
vsrc  emf  0   dc 0 sin(0 20m 2.4g 5n 0 0)
xsrc  emf  ant source50

.control
set wr_singlescale
set wr_vecnames

tran 5p 20n 0 10p
wrdata tran.txt v(rfin) v(outp) v(outn) i(vsupply)
.endc

.end
