==============================
Stretch Noise Figure at ff_hot
==============================

1. Seen
=======

The noise figure at ff_hot is 4.08 dB on the extracted core and on the
schematic alike (signoff run, and signoff sim of the noise bench with
--schematic), against the stretch row's 4.0 dB. Every other corner is
at 3.7 dB or less, and the binding row's 5.0 dB is met everywhere.

2. Cause
========

At 85 C every added source is hotter than the 290 K of the definition,
and at the fast corner the CG gain (gm + gmb)·RCG is lowest because of
low poly resistance, so the followers and the load resistors weigh more.
The noise bench's per-device output at ff_hot, as a share of the total,
is 44% from the source, 14.5% from the CS device, 10.5% from RCG, 9.7%
from the two followers, 7.2% from their sinks and 5.3% from the
autotransformer's loss. No single term holds the 0.1 dB to 0.2 dB that
the stretch row needs once margin for mismatch is counted.

3. Attempt
==========

The CS current was raised from 3.0 mA to 3.5 mA (XMP4 from 39 to 45
fingers) with a fourteenth RCS unit, the largest step that the power
row leaves room for. On the schematic at ff_hot the noise figure fell
from 4.077 dB to 4.038 dB, the typical power rose from 19.97 mW to
20.91 mW, and the nominal imbalance at ff_hot grew to 1.00 dB (signoff
sim of the noise, ac and function benches, scratch netlist). The change
was not kept, because it buys 0.04 dB for most of the power margin and
costs balance.

4. Status
=========

The stretch row stays missed at ff_hot and is printed by every sign-off
run. It gates nothing. Larger gains would need more follower and CS
current than the 22 mW of the power row allows, or a higher RCG. A
higher RCG lowers the CG output's rest level and with it outp, which
sits at 0.32 V at ss_hot against the 0.25 V of the own row output_dc.
