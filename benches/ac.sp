Prance AC gain, balance and bias at 2.4 GHz
* ----------------------------------------------------------------------
* ac.sp  --  gain, output balance and CG bias
* ----------------------------------------------------------------------

.include benches/harness.spice

vsupply vext 0   dc {vdd}
vsrc  emf  0   dc 0 ac 1
xsrc  emf  ant source50

* probes for the output node time constants, off in the main sweep
itaucg  0 xdut.outcg dc 0 ac 0
itaucs  0 xdut.outcs dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* ---- Operating point -------------------------------------------------
op
let icg_ma    = 1000*i(v.xat.vprobe)
let outp_dc_v = v(outp)
let outn_dc_v = v(outn)
echo "icg_ma = $&icg_ma"
echo "outp_dc_v = $&outp_dc_v"
echo "outn_dc_v = $&outn_dc_v"

* ---- Band sweep ------------------------------------------------------
ac lin 9 2.0g 2.8g
wrdata ac.txt v(rfin) v(aux) v(outp) v(outn)

* ---- Output node time constants --------------------------------------
* tau = Im(Y)/(w Re(Y)) of each node's own admittance at 2.4 GHz
alter @vsrc[acmag] = 0
alter @itaucg[acmag] = 1
ac lin 1 2.4g 2.4g
let ycg = 1/v(xdut.outcg)
let tau_cg_ps = 1e12*imag(ycg)/(2*pi*2.4e9*real(ycg))
echo "tau_cg_ps = $&tau_cg_ps"
alter @itaucg[acmag] = 0
alter @itaucs[acmag] = 1
ac lin 1 2.4g 2.4g
let ycs = 1/v(xdut.outcs)
let tau_cs_ps = 1e12*imag(ycs)/(2*pi*2.4e9*real(ycs))
echo "tau_cs_ps = $&tau_cs_ps"
.endc

.end
