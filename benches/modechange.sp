Prance settling after a change of gain state
* ----------------------------------------------------------------------
* modechange.sp  --  gain_low step, tone amplitude and mixer gate DC
* ----------------------------------------------------------------------
* Each run changes state once, from the other state to the one that
* gain_low names, at 20 ns. The post script is given the same edge time.
*
* The first transient carries a -20 dBm tone (63.2 mV peak EMF). It runs
* 300 ns past the edge, so that an amplitude still moving at the 200 ns
* limit leaves 100 ns of record in which to see it. The second transient
* has no tone and runs for 2 us in steps of up to 2 ns, long enough for
* the mixer gates' 243 ns decay. Both start from the operating point of
* the state before the edge.

.include benches/harness.spice

.param gain_from = {1 - gain_low}
.param gain_edge = 20n
.param tone_emf  = {sqrt(8*50*1m*pwr(10, -20/10))}

vsupply vext 0   dc {vdd}
vtone   emf  0   dc 0 sin(0 {tone_emf} 2.4g 0 0 0)
xsrc    emf  ant source50

.control
set wr_singlescale
set wr_vecnames

save v(outp) v(outn) v(xmixp.gate) v(xmixn.gate)

* ---- Tone amplitude --------------------------------------------------
tran 5p 320n 0 10p
wrdata modechange_tone.txt v(outp) v(outn)

* ---- Mixer gate DC ---------------------------------------------------
* The circuit is reset before the second run. Without it, ngspice's
* second operating point put aux at 1.36 V against 9 mV at rfin, and the
* gates then drifted for microseconds with no change of state.
alterparam tone_emf = 0
reset
tran 1n 2u 0 2n
wrdata modechange_dc.txt v(xmixp.gate) v(xmixn.gate)
.endc

.end
