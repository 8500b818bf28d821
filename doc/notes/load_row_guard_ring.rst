==========================================
Load Row Guard Ring Tied Only by Substrate
==========================================

1. Seen
=======

The first drawing of the gain stages passed DRC and LVS, but the guard
ring of the RCG and RCS load row, which also ties the two dummy units,
had no metal path to vss. It reached vss only through the substrate,
because LVS counts a p-tap ring as the substrate net either way.

2. Cause
========

The row sits at the top of the gain cell, under the vdd rail and far
from the vss rail at the bottom, and no strap was drawn between them.

3. Fix
======

The top cell ties the ring's west side to the vss spine beside the
decoupling bank on metal1, through a via stack. DRC and LVS passed
again, and the corner crossings gave the same figures before and after.
