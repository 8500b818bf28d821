=====================================
LG Replica Squeezed by Its Cascode
=====================================

1. Seen
=======

The headroom bench on the first schematic of the gain step gave 45 mV of
saturation margin at tt for the LG replica of the CS group A, against
the own row's 50 mV.

2. Cause
========

The replica is one 4 um finger at 260 uA, and its cascode was one finger
too. The cascode's gate is on nbcas, so its large overdrive at that
current left the replica little drain voltage.

3. Fix
======

The replica's cascode has two fingers. The replica then keeps 132 mV at
tt and 134 mV at ss_hot on the schematic.
