=======================================
Follower Headroom with Standard Devices
=======================================

1. Seen
=======

The kit's nfet_01v8 at L = 0.15 um has a threshold near 0.73 V at
typical. With such a follower the outp level at ss_cold fell to about
0.15 V, which leaves the current sink in triode.

2. Cause
========

The follower's gate sits at the CG output, about 1.1 V at ss_cold, and
a standard device needs about 0.9 V of gate-source voltage for 2.5 mA
at that corner.

3. Fix
======

The followers are nfet_01v8_lvt (threshold near 0.55 V) in their own
isolated p-wells with the body tied to the source, and the sink is
200 um wide at L = 0.5 um. The outp level is 0.31 V at ss_hot, its
lowest corner (ac bench in signoff run), and the own row output_dc
holds it above 0.25 V.
