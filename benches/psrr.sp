Prance supply to differential output gain, 1 MHz to 1 GHz
* ----------------------------------------------------------------------
* psrr.sp  --  supply rejection through the bond wire
* ----------------------------------------------------------------------
* A 1 V AC ripple on the external supply, ahead of the bond wire, with
* the antenna source quiet.

.include benches/harness.spice

vsupply vext 0   dc {vdd} ac 1
vsrc  emf  0   dc 0
xsrc  emf  ant source50

.control
set wr_singlescale
set wr_vecnames

* 100 points a decade to resolve the bond-wire resonance near 0.4 GHz
ac dec 100 1meg 1g
wrdata psrr.txt v(outp) v(outn)
.endc

.end
