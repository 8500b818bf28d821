============================
Prance LNA: Corner Crossings
============================

1. Runs
=======

The specification's ranges allow corners that the five signed-off ones do
not visit. Each bench was run once at the four crossings below with
``make crossings`` (runs/crossings.toml, which adds these corners to the
sign-off configuration), on the schematic netlists with estimated wire
loads and without mismatch. The crossings are not part of CI.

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
it. Every binding row is met at every crossing. The stretch noise figure
of 4.0 dB is missed at ff_hot_low_vdd and ss_hot_low_rc, which are not
signed-off corners, and ss_hot_low_rc gives the lowest gain (the slow
crossing with low passives that the design review named). The power
limit is set at typical, and the 21.3 mW at ff_cold_high_rc is recorded
only.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_vdd
     - ss_cold_low_rc
     - ss_hot_low_rc
     - ff_cold_high_rc
   * - S11 worst, dB
     - -12.2
     - -12.1
     - -12.2
     - -11.5
   * - Gain, dB
     - 17.5
     - 18.7
     - 17.3
     - 21.5
   * - Noise figure, dB
     - 4.05
     - 2.73
     - 4.22
     - 2.22
   * - Imbalance, dB
     - 0.50
     - 0.47
     - 0.10
     - 0.15
   * - Supply gain worst, dB
     - -36.3
     - -31.4
     - -31.3
     - -37.0
   * - Power, mW
     - 19.1
     - 18.5
     - 18.9
     - 21.3
   * - Tone gain, dB
     - 17.5
     - 18.7
     - 17.2
     - 21.4
   * - Rollett K least
     - 268
     - 377
     - 414
     - 164
   * - CG current, mA
     - 2.05
     - 1.99
     - 2.05
     - 2.08
   * - outp rest level, V
     - 0.61
     - 0.48
     - 0.47
     - 0.63

The crossings were not run under mismatch, on an extracted netlist or
with block benches, which do not exist yet. They are to be run again on
the extracted core before the corners are closed.
