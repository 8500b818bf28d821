=======================
Prance LNA: Model Check
=======================

1. Runs
=======

The model is held to the transistors' noise figure at 2.4 GHz at every
corner in CI (row model_nf). Its full-band noise sweep and its IIP3
were checked once more against the transistors outside CI with
``make model-check``, after ``signoff run signoff/prance.toml`` on the
same revision. The command compares each corner's model sweep with the
noise bench's transistor sweep from that run, and runs a two-tone
transient at tt on the extracted core (runs/model_check.toml, tones at
2.400 GHz and 2.410 GHz, -25 dBm of available power each, about
12 minutes). The two-tone fit refuses a result whose IM3 products lie
within 20 dB of the numerical floor, which ruled out -35 dBm per tone.

2. Noise Figure Over the Band
=============================

The table gives the largest difference between the model and the
transistors in each band, on the transistors' frequencies.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.1 to 1 GHz
     - 1 to 4 GHz
     - 4 to 10 GHz
   * - tt
     - 0.18 dB
     - 0.02 dB
     - 0.06 dB
   * - ss_cold
     - 0.20 dB
     - 0.01 dB
     - 0.06 dB
   * - ss_hot
     - 0.18 dB
     - 0.02 dB
     - 0.06 dB
   * - ff_cold
     - 0.20 dB
     - 0.02 dB
     - 0.07 dB
   * - ff_hot
     - 0.17 dB
     - 0.03 dB
     - 0.07 dB

The first version of the model took each device's drain noise at
2.4 GHz as white and missed by up to 3.3 dB below 1 GHz. The devices'
noise is now taken over the whole band from the same device runs.

3. IIP3
=======

The transistors give an IIP3 of -1.14 dBm at tt, with a gain of 19.1 dB
and IM3 products at -47.7 dBc, 67 dB above the floor. A second run at
-30 dBm per tone gave -1.06 dBm, and IM3 rose 3.02 dB per dB between
the two levels. The model gives +2.29 dBm, so it is 3.4 dB optimistic.
This is a miss, which the stretch row does not see because both figures
are far above its -10 dBm.

The model takes the CS stage's own cubic term, which dominates its
result, the followers' cubic terms, the CG cubic term (which cancels
with the CG noise) and the square terms that meet at the CS gate. It
leaves out the devices' dependence on their drain voltage, the
junction capacitances that swing with outcg, outcs and the outputs, and
any square term beyond the CS gate. Those are the likely causes of the
miss, and none of them was added or run here.
