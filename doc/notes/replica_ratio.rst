==========================================
CG and CS Currents Off Their Replica Ratio
==========================================

1. Seen
=======

Single-finger replicas set the CG current 12% away from the intended
ratio at typical, and under mismatch the CG current spread with a
sigma of 0.21 mA (12%) over 10 samples at tt (signoff sim of the ac
bench on the first cut).

2. Cause
========

The kit's model gives a finger of a 24-finger device about 16% more
current than a lone finger of the same width at the same bias, so a
one-finger replica does not scale by finger count. A replica of one
3 um finger at L = 0.15 um is also too small to match.

3. Fix
======

The CG and CS replicas have four fingers of the main device's finger
width, the reference mirrors XMN0 and XMN3 are long devices, and the
PMOS mirror widths that feed the replicas are whole numbers of the
reference diode's 5 um fingers, chosen for 2.0 mA at typical. The CG
current sigma fell to 3.7% over 10 samples at tt in the same run
on the revised bias.
