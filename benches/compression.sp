Prance input compression point from a stepped tone
* ----------------------------------------------------------------------
* compression.sp  --  tone power steps for the 1 dB compression point
* ----------------------------------------------------------------------
* The tone's available power steps from -24 dBm to -2 dBm in 2 dB steps.
* Each source in the series stack adds one step's EMF increment, delayed
* by a whole number of tone periods so that every step starts at a zero
* crossing. The first step lasts an extra 24 periods (10 ns) while the
* input coupling settles. The post script is given the same schedule in
* periods, so a change here must be made there too.

.include benches/harness.spice

.func  emf(dbm)  {sqrt(8*50*1m*pwr(10, dbm/10))}

.param tone_hz   = 2.4g
.param period    = {1/tone_hz}
.param lead      = {24*period}
.param dwell     = {8*period}
.param p_first   = -24
.param p_step    = 2

vsupply vext 0   dc {vdd}
xsrc    emf  ant source50

* ---- Tone steps ------------------------------------------------------
vstep1  emf  e1  dc 0 sin(0 {emf(p_first)} {tone_hz} 0 0 0)
vstep2  e1   e2  dc 0 sin(0 {emf(p_first + 1*p_step) - emf(p_first + 0*p_step)} {tone_hz} {lead + 1*dwell} 0 0)
vstep3  e2   e3  dc 0 sin(0 {emf(p_first + 2*p_step) - emf(p_first + 1*p_step)} {tone_hz} {lead + 2*dwell} 0 0)
vstep4  e3   e4  dc 0 sin(0 {emf(p_first + 3*p_step) - emf(p_first + 2*p_step)} {tone_hz} {lead + 3*dwell} 0 0)
vstep5  e4   e5  dc 0 sin(0 {emf(p_first + 4*p_step) - emf(p_first + 3*p_step)} {tone_hz} {lead + 4*dwell} 0 0)
vstep6  e5   e6  dc 0 sin(0 {emf(p_first + 5*p_step) - emf(p_first + 4*p_step)} {tone_hz} {lead + 5*dwell} 0 0)
vstep7  e6   e7  dc 0 sin(0 {emf(p_first + 6*p_step) - emf(p_first + 5*p_step)} {tone_hz} {lead + 6*dwell} 0 0)
vstep8  e7   e8  dc 0 sin(0 {emf(p_first + 7*p_step) - emf(p_first + 6*p_step)} {tone_hz} {lead + 7*dwell} 0 0)
vstep9  e8   e9  dc 0 sin(0 {emf(p_first + 8*p_step) - emf(p_first + 7*p_step)} {tone_hz} {lead + 8*dwell} 0 0)
vstep10 e9   e10 dc 0 sin(0 {emf(p_first + 9*p_step) - emf(p_first + 8*p_step)} {tone_hz} {lead + 9*dwell} 0 0)
vstep11 e10  e11 dc 0 sin(0 {emf(p_first + 10*p_step) - emf(p_first + 9*p_step)} {tone_hz} {lead + 10*dwell} 0 0)
vstep12 e11  0   dc 0 sin(0 {emf(p_first + 11*p_step) - emf(p_first + 10*p_step)} {tone_hz} {lead + 11*dwell} 0 0)

.control
set wr_singlescale
set wr_vecnames

save v(emf) v(outp) v(outn)
tran 5p 50n 0 10p
wrdata compression.txt v(emf) v(outp) v(outn)
.endc

.end
