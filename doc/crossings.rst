============================
Prance LNA: Corner Crossings
============================

1. Runs
=======

The specification's ranges allow corners that the five signed-off ones do
not visit. Each bench, and the mode change in both directions, was run
once at the four crossings below with ``make crossings``
(runs/crossings.toml, which adds these corners to the sign-off
configuration), on the extracted core of the revision "Group A replica
cascode of four fingers" and without mismatch. The crossings are not
part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Poly R and C
   * - ff_hot_low_vdd
     - ff
     - 1.71 V
     - 85 °C
     - low
   * - ss_cold_low_rc
     - ss
     - 1.71 V
     - -40 °C
     - low
   * - ss_hot_low_rc
     - ss
     - 1.71 V
     - 85 °C
     - low
   * - ff_cold_high_rc
     - ff
     - 1.89 V
     - -40 °C
     - high

2. Results
==========

Every binding row and every own row is met at every crossing in both
states. The stretch noise figure of 4.0 dB is missed at ff_hot_low_vdd
and ss_hot_low_rc, and the HG compression point's stretch row at three
crossings, as at the signed-off corners. The power row is set at
typical, and the 22.16 mW at ff_cold_high_rc (1.89 V) is recorded only.
The table gives the HG figures, each for the bench that makes it.

.. list-table::
   :header-rows: 1

   * - Figure, HG
     - ff_hot_low_vdd
     - ss_cold_low_rc
     - ss_hot_low_rc
     - ff_cold_high_rc
   * - S11 worst, dB
     - -11.6
     - -11.1
     - -11.7
     - -10.4
   * - Gain, dB
     - 17.8
     - 19.1
     - 17.4
     - 21.3
   * - Noise figure, dB
     - 4.24
     - 2.90
     - 4.52
     - 2.41
   * - CG share of output noise, %
     - 0.18
     - 0.05
     - 0.47
     - 0.44
   * - Imbalance, dB
     - 0.08
     - 0.23
     - 0.13
     - 0.17
   * - Phase error, degrees
     - 1.2
     - 0.7
     - 1.7
     - 1.1
   * - Supply gain, dB
     - -29.3
     - -28.6
     - -29.9
     - -24.2
   * - Power, mW
     - 19.9
     - 19.0
     - 19.5
     - 22.2
   * - Least saturation margin, mV
     - 118
     - 119
     - 78
     - 285
   * - CG current, mA
     - 2.04
     - 1.95
     - 2.01
     - 2.08
   * - Least K
     - 219
     - 252
     - 279
     - 187
   * - Gain step, dB
     - 11.94
     - 12.11
     - 12.32
     - 11.90
   * - Input 1 dB compression, dBm
     - -10.0
     - -11.2
     - -11.7
     - -9.9

The LG figures follow. The least LG saturation margin, 60 mV at
ss_hot_low_rc, is on the CS units of group A. A first run of the
crossings on the revision before found 16 mV there, on group A's
replica, and its cascode was widened (design note "Group A Replica Near
Triode in LG").

.. list-table::
   :header-rows: 1

   * - Figure, LG
     - ff_hot_low_vdd
     - ss_cold_low_rc
     - ss_hot_low_rc
     - ff_cold_high_rc
   * - S11 worst, dB
     - -11.5
     - -11.1
     - -11.6
     - -10.6
   * - Noise figure, dB
     - 13.73
     - 11.61
     - 14.56
     - 10.50
   * - Supply gain, dB
     - -32.6
     - -31.3
     - -33.8
     - -28.2
   * - Least saturation margin, mV
     - 126
     - 113
     - 60
     - 299
   * - Least K
     - 845
     - 881
     - 1070
     - 691
   * - Input 1 dB compression, dBm
     - -5.6
     - -5.9
     - -5.8
     - -3.5

3. Mode Change at the Crossings
===============================

The mode change was run at each crossing in both directions with
``make crossings-modechange``. The table gives the settling of the
differential amplitude within 0.5 dB and of the mixer gates within
10 mV, from the gain_low edge, against the rows' 200 ns and 1.5 us.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Amplitude, into HG
     - Amplitude, into LG
     - Mixer gates, into HG
     - Mixer gates, into LG
   * - ff_hot_low_vdd
     - 61 ns
     - 43 ns
     - 825 ns
     - 831 ns
   * - ss_cold_low_rc
     - 59 ns
     - 42 ns
     - 812 ns
     - 817 ns
   * - ss_hot_low_rc
     - 54 ns
     - 45 ns
     - 837 ns
     - 837 ns
   * - ff_cold_high_rc
     - 102 ns
     - 61 ns
     - 891 ns
     - 904 ns

Every case meets the 150 ns that the second pass aims at, as the
signed-off corners do (99 ns at worst, ss_cold into HG).

4. Power-Down and Wake-Up at the Crossings
==========================================

make crossings-power ran the power-down bench and both wake-up benches in
both states at each crossing, on the extracted core of the revision
"Wake-up record of every corner and state on the extracted core; noise
cost of the power-down devices". Every case meets its row. The table
gives each figure in HG and then in LG.

.. list-table::
   :header-rows: 1

   * - Figure
     - State
     - ff_hot_low_vdd
     - ss_cold_low_rc
     - ss_hot_low_rc
     - ff_cold_high_rc
   * - Power-down current, nA
     - HG
     - 99.2
     - 0.6
     - 6.0
     - 1.0
   * - Power-down current, nA
     - LG
     - 99.3
     - 0.6
     - 5.4
     - 1.0
   * - Turn-off, ns
     - HG
     - 518
     - 565
     - 562
     - 548
   * - Turn-off, ns
     - LG
     - 441
     - 501
     - 492
     - 460
   * - Bias line farthest from vss, uV
     - HG
     - 0.47
     - 0.04
     - 0.30
     - 0.04
   * - Bias line farthest from vss, uV
     - LG
     - 0.38
     - 0.04
     - 0.14
     - 0.04
   * - Wake-up amplitude within 0.5 dB, ns
     - HG
     - 102
     - 111
     - 122
     - 104
   * - Wake-up amplitude within 0.5 dB, ns
     - LG
     - 139
     - 151
     - 153
     - 177
   * - Wake-up mixer gates within 10 mV, ns
     - HG
     - 1132
     - 1166
     - 1164
     - 1175
   * - Wake-up mixer gates within 10 mV, ns
     - LG
     - 1071
     - 1127
     - 1112
     - 1106

The largest power-down current, 99 nA at ff_hot_low_vdd, is the
leakage at 85 C and stays far inside the 10 uA of every corner. The
wake-up amplitude takes 177 ns at worst (LG at ff_cold_high_rc), within
the 0.5 us goal as at the signed-off corners.
