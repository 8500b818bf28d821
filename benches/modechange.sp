Prance settling after a change of gain state
* ----------------------------------------------------------------------
* modechange.sp  --  gain_low step, tone amplitude and mixer gate DC
* ----------------------------------------------------------------------
* Each run changes state once, from the other state to the one that
* gain_low names, at 20 ns. The post script is given the same edge time.
*
* The tone is -20 dBm (63.2 mV peak EMF). Both tone runs step at most
* 20 ps (about 20 points a period), so that the steady run and the edge
* record share one integration error. The steady run holds the target
* state for 20 ns from its own operating point and gives the final
* amplitude, because the edge record can still be moving at its end.
* In HG at tt and ss_cold its amplitude held within 0.003 dB from 2 ns
* on, and the post script reads it from 10 ns.
*
* The edge record ends 232 ns after the edge, which is the 200 ns
* limit, 30 ns in which a settled amplitude is seen to stay settled,
* and one fit window. Both tone runs together take about 14 000 steps
* at 8 ms to 11 ms a step on the extracted core.
*
* The DC run has no tone and runs for 2 us in steps of up to 2 ns. The
* mixer gates are AC-coupled, so each returns to its rest level before
* the edge, which the post script takes as the final value.

.include benches/harness.spice

.param gain_steady = 1
.param gain_from   = {gain_steady ? gain_low : 1 - gain_low}
.param gain_edge   = 20n
.param tone_emf    = {sqrt(8*50*1m*pwr(10, -20/10))}

vsupply vext 0   dc {vdd}
vtone   emf  0   dc 0 sin(0 {tone_emf} 2.4g 0 0 0)
xsrc    emf  ant source50

.control
set wr_singlescale
set wr_vecnames

save v(outp) v(outn) v(xmixp.gate) v(xmixn.gate)

* ---- Steady tone amplitude -------------------------------------------
tran 20p 20n 0 20p
wrdata modechange_steady.txt v(outp) v(outn)

* ---- Tone amplitude after the edge -----------------------------------
* The circuit is reset before each later run. Without it, ngspice's
* second operating point put aux at 1.36 V against 9 mV at rfin, and the
* gates then drifted for microseconds with no change of state.
alterparam gain_steady = 0
reset
tran 20p 252n 0 20p
wrdata modechange_tone.txt v(outp) v(outn)

* ---- Mixer gate DC ---------------------------------------------------
alterparam tone_emf = 0
reset
tran 1n 2u 0 2n
wrdata modechange_dc.txt v(xmixp.gate) v(xmixn.gate)
.endc

.end
