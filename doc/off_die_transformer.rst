====================================
Prance LNA: Off-Die Transformer Taps
====================================

1. Runs
=======

The autotransformer is placed on the die beside the core, and the
benches join its taps to rfin and aux through 0.15 nH each, the wiring
estimated from the floorplan. An off-die transformer would reach the
same pins through bond wires instead. That case was run once outside CI
with ``make off-die``, which runs the sparams and ac benches on the
extracted core at every corner with 1 nH in each tap
(``--at tap_henry=1n``), and with 10 mismatch samples for the
imbalance. LP, LS and the CS gain were left as they are.

2. Results
==========

The table gives the worst S11 from 2.0 to 2.8 GHz, the nominal
imbalance and the worst of the 10 samples, and the loaded step-up.

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 worst
     - Imbalance, nominal
     - Imbalance, worst sample
     - Step-up
   * - tt
     - -8.79 dB
     - 0.47 dB
     - 0.69 dB
     - 2.46
   * - ss_cold
     - -8.66 dB
     - 0.43 dB
     - 0.66 dB
     - 2.46
   * - ss_hot
     - -8.69 dB
     - 0.97 dB
     - 1.07 dB
     - 2.45
   * - ff_cold
     - -8.88 dB
     - 0.37 dB
     - 0.64 dB
     - 2.45
   * - ff_hot
     - -8.93 dB
     - 0.10 dB
     - 0.32 dB
     - 2.45

The tap inductance adds to LP and to the leakage inductance, so the
input resonance moves down and the step-up rises from 2.27 to 2.45.
Every row of the specification is still met, but S11 keeps only 0.7 dB
of margin against -8 dB and the imbalance at ss_hot reaches 1.07 dB. An
off-die transformer therefore needs LP lowered by the bond-wire
inductance and the CS gain set again with the wires in place.
