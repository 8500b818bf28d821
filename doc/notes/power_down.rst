==========================
Power-Down and Wake-Up
==========================

1. Design
=========

enable low puts the core in power-down. An inverter pair in the new
cell power_control makes ena (high when on) and enb, and a stack of
seven 0.42 um by 17 um NMOS devices holds enable low when the pin is
undriven, as on gain_low. In power-down XMP20 pulls the mirror gate np
to vdd, which turns every PMOS mirror output off, and XMN20 opens the
branch into the PMOS diode, so the pull-up draws nothing. The reference
diode XMN0 keeps sinking iref, so the SoC's reference sees the same
load in both states. Every bias line is pulled to vss at its unfiltered
node, and the filtered line follows through its resistor. The gain
switch's lines and the nodes under its PMOS switches are pulled to vss
too, in either gain state. Each follower output is held at vdd by a
1 um PMOS, because the follower alone leaves it creeping up in weak
inversion, and its current then falls only as the inverse of time
(0.41 uA after 3 us in a schematic run at tt without the hold, against
a few nA with it).

The following table lists the devices that power-down adds.

=========== ==================== ============= ======================================
Device      Size                 Cell          Role
=========== ==================== ============= ======================================
XMN1 to 7   0.42 x 17 um each    power_control enable pull-down, 0.48 uA at tt
XMP10/XMN10 1 um / 0.5 um        power_control enb
XMP11/XMN11 1 um / 0.5 um        power_control ena
XRT, XCT    0.35 x 110 um, MIM   power_control wake-up timer, 40 x 40 um MIM
XMN12       1 um                 power_control empties XCT in power-down
XMP13 to 14 inverters            power_control chg and chgb from the timer
XMN20       2 x 4 um, L 0.15 um  bias          opens XMN3's branch
XMP20       2 um                 bias          np to vdd
XMN21 to 27 1 um each            bias          unfiltered lines to vss
XMN30 to 32 2 um, LVT            bias          bypass of RF1, RF2, RF4, NMOS half
XMP30 to 32 4 um, L 0.35 um, LVT bias          bypass, PMOS half
XMN40 to 44 1 um each            gain_switch   vbsw, vbdump and the open nodes to vss
XMP3        1 um                 sf_buffer     output hold, one in each follower
=========== ==================== ============= ======================================

2. Wake-Up
==========

Each filtered line carries its filter MIM, the MIM at the gate end and
the gates that it biases. vbcg carries about 3.7 pF, vbcas 3.5 pF and
vbsf 3.9 pF behind 110 kohm at tt and up to 126 kohm at ss, so each
filter's time constant is about 415 ns at tt and 525 ns at ss_hot. The
CS gate lines (biasa, biasb) have 1.5 um filter resistors and settle
within 0.2 us by themselves. A plain wake-up of the three long lines
leaves the mixer gates outside 10 mV for 2.65 us to 3.15 us.

A bypass across RF1, RF2 and RF4 therefore holds each line on its diode
node while chg is high. chg is high in power-down and until the timer
node tdel, charged from ena through XRT into XCT, crosses the threshold
of the inverter XMP13/XMN13. XRT is the filters' own resistor, so the
timer grows with the filters over the resistor corners. XMN12 empties
XCT as soon as enable falls, so even a short power-down gives a full
bypass at the next wake-up. XCT is 40 um square. The kit's layout
generator stops at 30 um unless its limits are raised, but the rule deck
sets no upper size for a MIM, DRC and LVS pass, and the kit's model is
the plate area times a constant, so the larger plate is modelled as
drawn. A fast diode line for the always-on units
was the other choice and was not tried, because the bypass met every
budget with devices that carry no current in either state.

3. Runs That Decided It
=======================

Each run below is a tone-free wake-up transient with signoff sim on
the schematic, enable rising at 20 ns from the power-down operating
point, in HG unless stated. The times are from the edge, and the lines'
times are to within 10 mV of their final levels.

=============================== ======= ======= ======= ====== ===========
Bypass                          Corner  chg low vbcg    vbcas  Mixer gates
=============================== ======= ======= ======= ====== ===========
30 x 30 um timer MIM, 2 um pair tt      146 ns  846 ns  876 ns 1141 ns
42 x 42 um timer MIM, 2 um pair tt      276 ns  146 ns  201 ns 1146 ns
40 x 40 um timer MIM, 2 um pair ss_cold 290 ns  1400 ns 275 ns 2079 ns
40 x 40 um timer MIM, LVT pair  ss_cold 290 ns  151 ns  191 ns 1189 ns
40 x 40 um timer MIM, LVT pair  tt      254 ns  101 ns  156 ns 1163 ns
=============================== ======= ======= ======= ====== ===========

With the shortest timer the pair opened while vbcg and vbcas were still
50 mV to 80 mV from their levels, and the filters then took the rest.
With a standard pair at ss_cold, vbcg sits near 0.93 V at 1.71 V and
-40 C, where neither half of the pair conducts well, and the line
followed its diode node only through the filter. Low-threshold devices
in both halves fixed it. With the 40 um MIM and the LVT pair the three
long lines settle within 1 mV in 99 ns to 267 ns at every corner in
HG (schematic runs), and the mixer gates then settle with the
mixer's own 243 ns coupling from a step of about 1.4 V.

4. Bench Model of the Follower P-Well
=====================================

The first turn-off runs read a steady 31.7 uA into the vdd pin at tt,
and a transient that ran past 150 ns slowed to steps of 0.1 ns. Both
vanished when the kit junction of the follower p-well (parasitic
diode_pw2dn, placed by every bench) was given a negligible area. The
kit model carries a series resistance near 1e-11 ohm at that area, and
its rounding error read as current on outputs that move slowly. The
bench now places a plain junction fitted to the kit junction's
capacitance from 0 V to 1.3 V of reverse bias, which follows the kit's
junction corner. The power-down current at tt is then a few nA.

5. Noise Cost
=============

The power-down devices are off with enable high and carry no signal, so
they add only their junction capacitance to the bias lines and to the
outputs. The noise bench ran at every corner on the extracted core of
the revision "Low-threshold bypass pairs in the layout; README layout
and ports for power-down" and of the revision before power-down ("CS
gate line note: group B leg current"), with signoff sim. The table
gives the noise figure of both and the cost.

======= ======== ========= ======== ========= ========= ========
Corner  HG after HG before HG cost  LG after  LG before LG cost
======= ======== ========= ======== ========= ========= ========
tt      3.350 dB 3.349 dB  0.001 dB 12.265 dB 12.262 dB 0.002 dB
ss_cold 2.566 dB 2.565 dB  0.001 dB 10.738 dB 10.735 dB 0.002 dB
ss_hot  3.966 dB 3.963 dB  0.003 dB 13.317 dB 13.312 dB 0.005 dB
ff_cold 2.714 dB 2.714 dB  0.000 dB 11.160 dB 11.159 dB 0.001 dB
ff_hot  4.179 dB 4.177 dB  0.002 dB 13.649 dB 13.646 dB 0.003 dB
======= ======== ========= ======== ========= ========= ========

The HG cost is at most 0.003 dB, against a budget of 0.05 dB. The own
row pd_nf_cost holds the HG figure at tt to 3.40 dB, the 3.35 dB of the
release run before power-down plus that budget.
