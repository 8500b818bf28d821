=====================================
Gain Step Without the Input Shunt
=====================================

1. Question
===========

The low-gain state (LG) must compress no lower than -8 dBm of available
power at every corner. Steering in the cascodes alone keeps the
input-referred third-order term of the CS device, and a switched 75 ohm
shunt at rfin was the other candidate for lowering the swing at the
input devices.

2. Runs
=======

Each candidate was run at tt on the schematic, with tones of -30, -14,
-10, -8, -6 and -4 dBm available power, each a 20 ns transient fitted
from 15 ns to 20 ns. These were exploratory runs on a scratch deck that
drove the cascode gate lines from vbcas through controlled sources and
biased the CS group A from an ideal replica current, so they rank the
candidates but are not sign-off figures, and the deck was not kept. The
table gives the 1 dB point read between the tones, the small-signal step
from the input node, and the imbalance at -30 dBm (0.61 dB in HG on the
same deck).

.. list-table::
   :header-rows: 1

   * - Candidate
     - LG 1 dB point
     - Step
     - Imbalance
   * - CG 1 of 4 to the load, CS cascode 7 of 25 fingers, CS device whole
     - -7.6 dBm
     - 12.0 dB
     - 0.16 dB
   * - CS device 13 of 25 fingers in LG, CS cascode 10 of 25
     - -5.5 dBm
     - 12.4 dB
     - 0.58 dB
   * - CS device 10 of 25, CS cascode 12 of 25
     - -4.9 dBm
     - 12.4 dB
     - 0.62 dB
   * - CS device 8 of 25, CS cascode 13 of 25
     - -4.0 dBm
     - 13.0 dB
     - 1.45 dB
   * - CS device 10 of 25, CS cascode 12 of 24 (the design)
     - -4.6 dBm
     - 12.2 dB
     - 0.26 dB
   * - 75 ohm shunt, CG 1 of 3 to the load, CS device whole
     - -4.6 dBm
     - 12.0 dB from the source
     - 1.28 dB, not tuned

With the CS device whole, the CS path (outn) was 1.0 dB compressed at
-8 dBm while outp was 0.1 dB down, so the CS device set the limit, as
the plan expected. Fewer CS units at the same current raise its
overdrive and move that limit up by about 3 dB.

3. Choice
=========

The shunt was not used. Splitting the CS device reaches the same 1 dB
point without the shunt's switch at rfin, which would add its off
capacitance to the input in HG, and without the shunt's noise in LG. It
also keeps the gain step a ratio of units and the gain from the input
node a fair measure of it. The CS device is five units of 5 fingers, two
of which (group A) carry all of the CS current in LG from a replica line
of their own. The CS cascode is nine units of 4 fingers (three always
on, three switched, three dumped), which puts half of the CS current in
RCS in LG.

On the finished schematic, `signoff sim signoff/prance.toml compression
--schematic --at gain_low=1` gave an LG 1 dB point of -5.3 dBm at tt and
-6.5 dBm to -4.3 dBm at the four outer corners, and the step bench gave
11.8 dB to 11.9 dB at all five corners. The figures on the extracted
core are in the datasheet.
