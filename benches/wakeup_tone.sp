Prance wake-up, tone amplitude
* ----------------------------------------------------------------------
* wakeup_tone.sp  --  differential amplitude after enable rises
* ----------------------------------------------------------------------
* The tone is -30 dBm (20 mV peak EMF) at 2.4 GHz. The steady run holds
* the on state for 20 ns from its own operating point and gives the
* final amplitude. The wake-up record starts from the power-down
* state's operating point, enable rises at 20 ns, and the record ends
* 1.05 us after the edge: the 1 us limit, 30 ns in which a settled
* amplitude is seen to stay settled, and one fit window. Both runs step
* at most 20 ps, so that they share one integration error, which makes
* about 53 500 steps at 8 ms to 16 ms a step on the extracted core.

.include benches/harness.spice

.param enable_steady = 1
.param enable_from   = {enable_steady}
.param enable_edge   = 20n
.param tone_emf      = {sqrt(8*50*1m*pwr(10, -30/10))}

vsupply vext 0   dc {vdd}
vtone   emf  0   dc 0 sin(0 {tone_emf} 2.4g 0 0 0)
xsrc    emf  ant source50

.control
set wr_singlescale
set wr_vecnames

save v(outp) v(outn) i(v.xsupply.vpin)

* ---- Steady tone amplitude -------------------------------------------
tran 20p 20n 0 20p
wrdata wakeup_steady.txt v(outp) v(outn)

* ---- Tone amplitude after the edge -----------------------------------
alterparam enable_steady = 0
reset
tran 20p 1.07u 0 20p
wrdata wakeup_tone.txt v(outp) v(outn) i(v.xsupply.vpin)
.endc

.end
