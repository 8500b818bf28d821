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

4. On the Extracted Core
========================

The padding was set again on the extracted core. The MIM side was
swept with signoff sim of the ac and psrr benches at tt, ss_hot and
ff_hot, without mismatch, each size drawn in the layout script and the
schematic alike. The table gives the CG and CS time constants, the
nominal imbalance and phase error, and the supply gain.

.. list-table::
   :header-rows: 1

   * - MIM side
     - Corner
     - tau CG / CS
     - Imbalance
     - Phase error
     - Supply gain
   * - 5 um
     - tt / ss_hot / ff_hot
     - 37.9 / 26.1, 48.8 / 32.7, 32.5 / 21.9 ps
     - 0.03, 0.68, 0.39 dB
     - 6.8, 9.1, 6.3 deg
     - -33.6, -25.2, -38.9 dB
   * - 6.5 um
     - tt / ss_hot / ff_hot
     - 37.9 / 30.2, 48.8 / 38.1, 32.5 / 25.0 ps
     - 0.15, 0.40, 0.51 dB
     - 3.8, 5.4, 3.9 deg
     - -33.3, -25.7, -38.8 dB
   * - 7 um
     - tt / ss_hot / ff_hot
     - 37.9 / 31.7, 48.8 / 40.2, 32.5 / 26.3 ps
     - 0.23, 0.29, 0.56 dB
     - 2.6, 4.1, 3.0 deg
     - -32.3, -25.6, -36.8 dB
   * - 8 um
     - tt / ss_hot / ff_hot
     - 37.9 / 35.2, 48.8 / 44.9, 32.5 / 29.0 ps
     - 0.40, 0.02, 0.68 dB
     - 0.2, 1.2, 1.0 deg
     - -29.5, -25.0, -32.6 dB

The padding is now 7 um by 7 um. It holds the phase error near 4
degrees at the worst corner, gives the best supply gain at ss_hot, the
corner closest to its limit, and keeps the nominal imbalance under
0.6 dB at all three corners. Equal time constants would need about
8.5 um, which does not fit beside the CS cascode's decoupling MIM.
