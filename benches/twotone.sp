Prance two-tone intermodulation through the whole amplifier
* ----------------------------------------------------------------------
* twotone.sp  --  two-tone transient for the transistors' IIP3
* ----------------------------------------------------------------------
* Each tone is 35.57 mV peak EMF, -25.0 dBm available from the 50 ohm
* source and about 24 dB under the intercept. The post script is given
* the same amplitude, so a change here must be made there too. A sweep
* with --at tone_emf=... reaches both.
*
* The tones are 10 MHz apart and every product lies on that grid, so the
* 100 ns window from 20 ns to 120 ns holds whole periods of both tones
* and of 2f1-f2 and 2f2-f1. The input coupling settles within 10 ns.
* Data is saved from 19 ns, because the first saved point falls just
* after tstart.
*
* The step is held at 1 ps (about 420 points per period) and reltol is
* tightened to 1e-5. The numerical floor then stands near -70 dBc per
* 10 MHz bin at -35 dBm, which leaves the IM3 products there only about
* 5 dB clear, so the deck runs 10 dB higher. The post script prints
* the floor as floor_dbc.

.include benches/harness.spice

.param tone_emf = 35.57m
.options reltol=1e-5 vntol=1e-9

vsupply vext  0     dc {vdd}
vtone1  emf   emf2  dc 0 sin(0 {tone_emf} 2.400g)
vtone2  emf2  0     dc 0 sin(0 {tone_emf} 2.410g)
xsrc    emf   ant   source50

.control
set wr_singlescale
set wr_vecnames

tran 1p 120n 19n 1p
wrdata twotone.txt v(rfin) v(outp) v(outn)
.endc

.end
