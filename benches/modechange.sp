Prance settling after a change of gain state
* ----------------------------------------------------------------------
* modechange.sp  --  gain_low step, tone amplitude and mixer gate DC
* ----------------------------------------------------------------------
* Each run changes state once, from the other state to the one that
* gain_low names, at 20 ns. The post script is given the same edge time.
*
* The tone is -20 dBm (63.2 mV peak EMF). Its final amplitude is taken
* from a steady run of the target state alone, 60 ns from that state's
* own operating point, because the amplitude after the edge can still be
* moving when the edge record ends and its last window is then no final
* value. The edge record runs 300 ns past the edge, so that an amplitude
* that settles by the 200 ns limit is seen to stay settled for 100 ns.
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
tran 5p 60n 0 10p
wrdata modechange_steady.txt v(outp) v(outn)

* ---- Tone amplitude after the edge -----------------------------------
* The circuit is reset before each later run. Without it, ngspice's
* second operating point put aux at 1.36 V against 9 mV at rfin, and the
* gates then drifted for microseconds with no change of state.
alterparam gain_steady = 0
reset
tran 5p 320n 0 10p
wrdata modechange_tone.txt v(outp) v(outn)

* ---- Mixer gate DC ---------------------------------------------------
alterparam tone_emf = 0
reset
tran 1n 2u 0 2n
wrdata modechange_dc.txt v(xmixp.gate) v(xmixn.gate)
.endc

.end
