Prance noise figure and CG noise share
* ----------------------------------------------------------------------
* noise.sp  --  differential output noise, spot and sweep
* ----------------------------------------------------------------------

.include benches/harness.spice

vsupply vext 0   dc {vdd}
vsrc  emf  0   dc 0 ac 1
xsrc  emf  ant source50

.control
set wr_singlescale
set wr_vecnames

noise v(outp,outn) vsrc lin 1 2.4g 2.4g 1
setplot noise1
wrdata noise_spot.txt all

* destroy keeps the sweep's spectrum in plot noise1 as well
destroy all
noise v(outp,outn) vsrc dec 20 0.1g 10g 1
setplot noise1
wrdata noise_sweep.txt all
.endc

.end
