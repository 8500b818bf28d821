=====================================
Group A Replica Near Triode in LG
=====================================

1. Seen
=======

At the crossing ss_hot_low_rc (ss, 1.71 V, 85 C, low poly R and C) the
LG saturation margin read 16 mV against the own row's 50 mV (`make
crossings`, saturation bench, revision "CS current ten percent up in
both states"). The device was the one-finger replica of group A, and
the group A units of the CS device followed it at 47 mV.

2. Cause
========

In LG the replica carries the whole LG current of group A (288 uA)
through one 4 um finger, and its cascode had two fingers, so the
cascode ran at twice the density of the CS cascode and held the
replica's drain low. With low poly resistance the cascode-gate line
sits lower as well. Near triode the replica needs more gate voltage
for its current, and the CS units, whose drains sit higher, then
carry more than their share, which took their own margin too.

3. Fix
======

The replica cascode has four fingers. On the extracted netlist at
the same crossing the least LG margin became 62 mV, on the CS units,
and the LG imbalance fell slightly (0.72 dB to 0.65 dB at ff_cold,
scratch runs of the ac bench). The crossings record gives the run on
the mended core.
