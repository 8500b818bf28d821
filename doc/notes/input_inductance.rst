========================================
Input Resonance Below the Band at 4.5 nH
========================================

1. Seen
=======

With the planned LP of 4.5 nH the input resonated near 1.75 GHz, and
S11 rose to -7.3 dB at 2.8 GHz at typical, with the aux pad in place
(exploratory ngspice runs of the first cut, outside signoff). At 4 nH
it was still -8.1 dB.

2. Cause
========

The planned input capacitance of about 1.1 pF left out most of what
the CS side reflects through the step-up. The aux pad (150 fF) and the
CS input, multiplied by the square of a step-up of 2.2, add about
1 pF at rfin, so the input carries about 1.6 pF in all.

3. Fix
======

LP is 2.75 nH (benches/models/autotransformer.spice), which centres the
match in the band with the aux pad in place. Its DC resistance at Q = 10
is 4.15 ohm, and the CG replica resistor is sized for that value.

4. Second Pass
==============

The 30-finger CG device of the second pass added capacitance at rfin,
and LP is now 2.4 nH, chosen for the best S11 over both gain states
(design note "Match and Canceling Brought Together"). Its DC
resistance at Q = 10 is 3.62 ohm, and the CG replica resistor follows.
