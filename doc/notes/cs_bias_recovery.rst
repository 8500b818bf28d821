====================================
CS Gate Bias Slow After a Gain Step
====================================

1. Seen
=======

In a scratch transient of the schematic at tt (the deck of the function
bench with a -20 dBm tone and the state changed at 30 ns, not kept), a
change from LG to HG under the tone took 190 ns to bring the differential amplitude within 0.5 dB of its final
value, against a limit of 200 ns. The change from HG to LG took 44 ns.

2. Cause
========

In LG the CS group B is held off by tying the far end of its gate
resistor to vss. Back in HG that end returns to vbcs, and group B's
coupling capacitor (1.08 pF) draws its charge from the vbcs line. With
the line's filter at 22 kohm the line fell from 0.88 V to about 0.70 V and
took some 90 ns to recover, and the CS gain with it.

3. Fix
======

The vbcs filter resistor is about 4 kohm, a corner near 20 MHz with its
1.8 pF. The CS gate resistors and coupling capacitors filter the line
again at about 8 MHz, so the worst supply gain of the ss_hot psrr deck did not move in a
scratch run (-24.7 dB with either filter, on the schematic). The same
scratch transient then gave 104 ns. The first cut of the vbcs filter,
100 kohm as on the other bias lines, would have taken several hundred
nanoseconds.

4. Status
=========

On the extracted core the mode-change bench then gave 114 ns at tt and
179 ns at ss_cold (`signoff run signoff/prance.toml`), but it took the
last window of its 300 ns record as the final amplitude, and at ss_cold
that window was still 1.1 dB short. Against a steady run of HG the
change at ss_cold took 650 ns. The filter was no longer the limit,
since the vbcs line recovered within 200 ns. The switches that pass vbcs
to the gate resistors work in weak inversion at ss_cold. The design note
"CS Gate Bias Switch Slow at ss_cold" gives that cause and its fix,
after which the bench gives 108 ns at tt and 195 ns at ss_cold
(`signoff sim signoff/prance.toml modechange --corner C --at
gain_low=0`).
