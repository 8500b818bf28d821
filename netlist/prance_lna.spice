* ----------------------------------------------------------------------
* prance_lna.spice  --  Prance LNA top cell
* ----------------------------------------------------------------------

.subckt prance_lna rfin aux outp outn iref gain_low enable vdd vss

* ---- Signal path -----------------------------------------------------
xcg    rfin  outcg vbcg  vbcas vbsw vbdump dump vdd vss        cg_stage
xcs    aux   outcs biasa biasb vbcas vbsw vbdump dump vdd vss  cs_stage
xsfp   outcg outp  vbsf  ena vdd vss  sf_buffer
xsfn   outcs outn  vbsf  ena vdd vss  sf_buffer

* ---- Bias and gain state ---------------------------------------------
xbias  iref  vbcg  vbcas biasb vbsf biasa np nbcs nbcsa nmb nml
+       ena enb chg chgb vdd vss  bias
xgain  gain_low np nmb nml nbcs nbcsa vbsw vbdump enb vdd vss  gain_switch

* ---- Power state -----------------------------------------------------
* enable low is power-down: the mirror gate np at vdd, every bias line
* at vss, the outputs held at vdd. chg holds the bias filters bypassed
* in power-down and for about 250 ns after enable rises.
xpower enable ena enb chg chgb vdd vss  power_control

* ---- Dump rail -------------------------------------------------------
* In LG the dump units carry three quarters of each path's signal
* current. The rail closes that current on the die (30 ohm and 6.8 pF,
* a corner near 0.8 GHz) instead of through the bond wire, where it
* would unbalance the outputs.
xrdump  vdd  dump sky130_fd_pr__res_generic_po W=5 L=3.1 mult=1 m=1
xmdump  vss dump vss vss sky130_fd_pr__nfet_01v8 L=4 W=150 nf=5
+ ad=26.1 as=26.1 pd=181.74 ps=181.74 nrd=0.001 nrs=0.001 sa=0 sb=0 sd=0 mult=1 m=1
xcdump  dump vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* ---- Supply decoupling -----------------------------------------------
* Ten damped sections, 11 pF each with 25 ohm in series, so the bank
* is 113 pF behind 2.5 ohm. The damping holds the bond-wire resonance
* near 0.4 GHz to a low peak. At 2.4 GHz the channel's capacitance to
* the substrate bypasses part of the damping, and the bank reads
* 1.5 ohm - j1.1 ohm.
xdecap1   vdd vss  decap_section
xdecap2   vdd vss  decap_section
xdecap3   vdd vss  decap_section
xdecap4   vdd vss  decap_section
xdecap5   vdd vss  decap_section
xdecap6   vdd vss  decap_section
xdecap7   vdd vss  decap_section
xdecap8   vdd vss  decap_section
xdecap9   vdd vss  decap_section
xdecap10  vdd vss  decap_section

.ends prance_lna

* ----------------------------------------------------------------------
* Damped decoupling section
* ----------------------------------------------------------------------
* The MOS capacitor (gate on vdd, channel on the damped node) carries
* most of the capacitance, and the MIM above it in the same area adds
* the rest. The poly resistor is the damping.

.subckt decap_section vdd vss
XM1 damped vdd damped vss sky130_fd_pr__nfet_01v8 L=4 W=300 nf=10
+ ad=43.5 as=52.2 pd=302.9 ps=363.5 nrd=0.001 nrs=0.001 sa=0 sb=0 sd=0 mult=1 m=1
XC1 vdd damped sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XR1 damped vss sky130_fd_pr__res_generic_po W=4.8 L=2.46 mult=1 m=1
.ends decap_section
