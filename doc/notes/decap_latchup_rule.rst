=============================
Decoupling Capacitor and LU.2
=============================

1. Seen
=======

The decoupling section's MOS capacitor (W = 300 um, L = 4 um, ten
fingers of 30 um) drawn as one kit device failed the kit's LU.2 rule in
its middle fingers, which lay more than 15 um from the nearest p-tap.

2. Cause
========

The generator's guard ring taps the device only at its edges, and
30 um fingers put the centre of the device out of reach of the ring.

3. Fix
======

The device is drawn as two five-finger halves with a p-tap row between
them. LVS merges the parallel halves into the schematic's single
ten-finger device with no size warning, and DRC is clean.
