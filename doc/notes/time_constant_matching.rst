===============================================
Supply Rejection Against Matched Time Constants
===============================================

1. Seen
=======

The ac bench prints each output node's own time constant at 2.4 GHz.
With 50 fF of padding at the CS output the nodes read 32.8 ps (CG) and
24.0 ps (CS), and the supply gain was -34.2 dB at typical. Padding to
130 fF matched them (32.8 ps and 33.6 ps), but the supply gain rose to
-28.9 dB and the imbalance grew by 0.46 dB (signoff sim of the ac and
psrr benches at tt).

2. Cause
========

The supply reaches the two outputs through more than the load
resistors. The cascodes, the followers' drains and the bias lines carry
it too, and not equally on the two sides, so the differential supply
gain is least with the CS node somewhat faster than the CG node.

3. Fix
======

The padding stays at 50 fF (5 um by 5 um MIM), chosen on the psrr and
ac benches rather than on equal time constants. With the final RCS of
13 units the nodes read 32.8 ps and 22.1 ps at typical, and the supply
gain is -33.9 dB there (signoff run). Both time constants are
printed at every corner so that the layout can be padded against the
same figures once extracted.
