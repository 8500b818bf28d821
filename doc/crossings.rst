============================
Prance LNA: Corner Crossings
============================

1. Runs
=======

The specification's ranges allow corners that the five signed-off ones do
not visit. Each bench was run once at the four crossings below with
``make crossings`` (runs/crossings.toml, which adds these corners to the
sign-off configuration), on the extracted core and without mismatch.
The crossings are not part of CI.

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

The figures from that run are given below, each for the bench that makes
it. Every binding row and every own row is met at every crossing. The
stretch noise figure of 4.0 dB is missed at ff_hot_low_vdd (4.16 dB) and
ss_hot_low_rc (4.42 dB), which are not signed-off corners, and
ss_hot_low_rc gives the lowest gain and the least saturation margin (the
slow crossing with low passives that the design review named). The
power limit is set at typical, and the 21.4 mW at ff_cold_high_rc is
recorded only.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_vdd
     - ss_cold_low_rc
     - ss_hot_low_rc
     - ff_cold_high_rc
   * - S11 worst, dB
     - -11.4
     - -11.3
     - -11.2
     - -10.9
   * - Gain, dB
     - 17.3
     - 18.4
     - 16.9
     - 21.0
   * - Noise figure, dB
     - 4.16
     - 2.81
     - 4.42
     - 2.27
   * - Imbalance, dB
     - 0.57
     - 0.60
     - 0.33
     - 0.12
   * - Phase error, degrees
     - 3.0
     - 2.5
     - 3.4
     - 2.0
   * - Supply gain worst, dB
     - -36.2
     - -32.7
     - -31.1
     - -30.5
   * - Power, mW
     - 19.2
     - 18.3
     - 18.7
     - 21.4
   * - Tone gain, dB
     - 17.3
     - 18.4
     - 16.9
     - 21.0
   * - Rollett K least
     - 279
     - 343
     - 337
     - 193
   * - CG current, mA
     - 2.07
     - 1.98
     - 2.04
     - 2.10
   * - outp rest level, V
     - 0.61
     - 0.49
     - 0.48
     - 0.63
   * - Saturation margin, mV
     - 124
     - 127
     - 89
     - 273

The crossings were not run under mismatch. They were run twice on the
extracted core, before and after the load row's guard ring was tied to
the vss spine in metal, and every figure above came out the same in
both runs. The first run of the crossings, on the schematic with
estimated wire loads, met every binding row as well.

3. Gain Step at the Crossings
=============================

The gain step was run at the same four crossings on the extracted core
of the revision that carries it, with `signoff sim runs/crossings.toml
BENCH --corner CROSSING --samples 0` for the step, ac and compression
benches (the ac bench in HG only, since its LG row carries mismatch
samples). The mode-change bench was not run at the crossings because of
its length. Every figure below meets its row, except the HG compression
point, whose row is a stretch row and is missed at tt, ss_cold and
ss_hot as well.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Step
     - HG gain
     - HG imbalance
     - LG 1 dB point
     - HG 1 dB point
   * - ff_hot_low_vdd
     - 11.85 dB
     - 16.95 dB
     - 0.33 dB
     - -6.58 dBm
     - -9.89 dBm
   * - ss_cold_low_rc
     - 12.03 dB
     - 18.11 dB
     - 0.37 dB
     - -6.67 dBm
     - -11.19 dBm
   * - ss_hot_low_rc
     - 12.24 dB
     - 16.49 dB
     - 0.08 dB
     - -5.80 dBm
     - -11.82 dBm
   * - ff_cold_high_rc
     - 11.84 dB
     - 20.60 dB
     - 0.24 dB
     - -4.05 dBm
     - -9.75 dBm
