=======================
Prance LNA: Model Check
=======================

1. Model
========

prance/model.py composes the amplifier from block simulations made at
each corner and gain state by the model bench. The input network
(source, coupling, pads and autotransformer) is simulated without the
core as a two-port across rfin and aux. The core is simulated alone,
with rfin and aux held by ideal sources at their operating points, so
that each stage sees only its own input and its real load. The table
lists what each block run gives.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Block run
     - Parameters
   * - Input network, current into rfin or aux, EMF, winding voltages
     - Znet, open-circuit voltages of the source and of each winding's
       loss
   * - Core alone, rfin driven
     - core admittance at rfin, CG stage transconductance, ASF,p
   * - Core alone, aux driven
     - core admittance at aux, each CS gate's transfer through its
       coupling capacitor and gate resistor, ASF,n
   * - Core alone, current into outcg, outcs, outp, outn
     - output impedances, fitted to RCG or RCS, an output conductance
       and Cp or Cn
   * - Core alone, current into ncg and ncs
     - steering fraction sigma of each state, the CG and CS devices'
       reverse current into the held input
   * - Core alone, current into each CS gate and bias line, voltage in
       each mixer resistor
     - gate and line impedances, mixer load transfers
   * - Each device alone at its operating point
     - drain noise current density over the band
   * - Core alone, each stage's input and output held and swept at DC
     - second- and third-order coefficients of the CG, CS and follower
       stages
   * - Core alone, outcg and outcs held and stepped at DC
     - charge of those nodes against their voltage

The gain, Aaux, imbalance and canceling ratio follow from the
equations of architecture section 1, and the noise figure from every
term of the noise budget of section 5, with the split cascodes'
partition noise. The distortion is a Volterra solution of the composed
amplifier to third order at the two tones, their difference, sum and
harmonics. The whole amplifier's gain, Aaux and canceling ratio are
printed beside the model's as a cross-check and never enter it.

2. Runs
=======

The model runs in CI at every corner in both states (rows model_nf,
lg_model_nf and cancel_error). Outside CI, ``make model-check`` compares
each corner's model noise sweep with the noise bench's transistor
sweep from ``signoff run signoff/prance.toml`` on the same revision,
and runs two-tone transients at tt and ss_hot in both states on the
extracted core (runs/model_check.toml, tones at 2.400 GHz and
2.410 GHz). HG runs at -30 dBm of available power per tone and LG at
-20 dBm, the levels at which IM3 still rose about 3 dB per dB. The
transient figures below come from those runs and from the extra levels
listed in section 4, made by ``signoff sim`` of the same bench at other
tone levels.

3. Noise Figure Over the Band
=============================

The table gives the largest difference between the model and the
transistors in each band, on the transistors' frequencies, from
``make model-check`` after ``signoff run signoff/prance.toml`` on the
revision that carries this model.

.. list-table::
   :header-rows: 1

   * - State, corner
     - 0.1 to 1 GHz
     - 1 to 4 GHz
     - 4 to 10 GHz
   * - HG, tt
     - 0.12 dB
     - 0.08 dB
     - 1.57 dB
   * - HG, ss_cold
     - 0.13 dB
     - 0.08 dB
     - 1.50 dB
   * - HG, ss_hot
     - 0.11 dB
     - 0.07 dB
     - 2.43 dB
   * - HG, ff_cold
     - 0.17 dB
     - 0.09 dB
     - 0.77 dB
   * - HG, ff_hot
     - 0.14 dB
     - 0.07 dB
     - 1.46 dB
   * - LG, tt
     - 0.54 dB
     - 0.24 dB
     - 4.07 dB
   * - LG, ss_cold
     - 0.52 dB
     - 0.26 dB
     - 3.14 dB
   * - LG, ss_hot
     - 0.49 dB
     - 0.23 dB
     - 6.04 dB
   * - LG, ff_cold
     - 0.73 dB
     - 0.29 dB
     - 2.16 dB
   * - LG, ff_hot
     - 0.57 dB
     - 0.22 dB
     - 4.14 dB

At 2.4 GHz the model is within 0.03 dB in HG and 0.26 dB in LG at
every corner. The misses lie at the band's ends. In HG the difference
stays under 0.5 dB up to 7.9 GHz at every corner, and above it, where
the noise figure exceeds 20 dB near the followers' resonance, it grows
to 2.4 dB. The earlier model, which took the whole amplifier's own
transfers, stayed within 0.07 dB there. In LG the model also reads up
to 0.7 dB off below 1 GHz. Taking the output impedances as simulated
instead of their RC fits changed the 4 to 10 GHz figure at ss_hot by
under 0.2 dB in either state, and leaving out the devices' reverse
currents by under 0.1 dB. No other cause was run down.

4. IIP3, IIP2 and Compression
=============================

The table compares the model's intercepts with the two-tone transients
of ``make model-check``. A difference is the model less the
transistors. The compression bench's points are from the sign-off run.

.. list-table::
   :header-rows: 1

   * - State, corner
     - IIP3, model
     - IIP3, transistors
     - Difference
     - IIP2 at f2 - f1, model, transistors
     - IIP2 at f1 + f2, model, transistors
     - P1dB, model, compression bench
   * - HG, tt
     - -0.50 dBm
     - -0.76 dBm
     - +0.26 dB
     - 14.5, 13.9 dBm
     - 14.1, 13.8 dBm
     - -9.8, -10.6 dBm
   * - HG, ss_hot
     - -2.68 dBm
     - -3.35 dBm
     - +0.67 dB
     - 10.9, 10.8 dBm
     - 12.9, 7.9 dBm
     - -12.2, -13.1 dBm
   * - LG, tt
     - 4.78 dBm
     - 4.51 dBm
     - +0.27 dB
     - 11.9, 12.8 dBm
     - 16.4, 18.8 dBm
     - -4.8, -5.5 dBm
   * - LG, ss_hot
     - 4.23 dBm
     - 3.52 dBm
     - +0.71 dB
     - 9.8, 11.0 dBm
     - 17.3, 20.6 dBm
     - -5.4, -6.3 dBm

The model's IIP3 agrees with the transistors within 1 dB in all four
cases, always on the optimistic side. The IIP2 at the sum frequency at
ss_hot in HG is the largest miss, 4.9 dB optimistic. The model's
compression point, from its third order alone, is 0.7 dB to 0.9 dB
above the compression bench's, because the output side clips harder
than a cubic.

The transistors' IIP3 depends on the tone level where higher orders
take part. The table gives every two-tone run made on this revision,
each with the same command at another tone level. A run whose IM3
products lie within 20 dB of the numerical floor is refused.

.. list-table::
   :header-rows: 1

   * - State, corner
     - -30 dBm per tone
     - -25 dBm
     - -20 dBm
     - -15 dBm
   * - HG, tt
     - -0.76 dBm
     - -1.05 dBm
     -
     -
   * - HG, ss_hot
     - -3.35 dBm
     - -4.12 dBm
     -
     -
   * - LG, tt
     -
     - 1.66 dBm, 20.1 dB over the floor
     - 4.51 dBm
     - 3.74 dBm
   * - LG, ss_hot
     -
     - refused
     - 3.52 dBm
     - 3.04 dBm

In HG, IM3 rose 3.1 dB per dB at tt and 3.3 dB per dB at ss_hot from
-30 dBm to -25 dBm, so -30 dBm is taken. In LG it rose 3.3 dB per dB
from -20 dBm to -15 dBm, and only 1.9 dB per dB from -25 dBm to
-20 dBm, where the -25 dBm products stood only 20 dB over the floor,
so -20 dBm is taken.

5. Attempts
===========

The model's IIP3 reached the 1 dB agreement after these changes, each
checked against the same two-tone runs.

.. list-table::
   :header-rows: 1

   * - Model
     - HG tt
     - HG ss_hot
     - LG tt
     - LG ss_hot
   * - Before this revision, device cubic terms only, against the
       -25 dBm runs
     - +3.4 dB
     - +6.0 dB
     - not built
     - not built
   * - Stage currents against input and output, follower swept over a
       box of outcg and outp
     - -5.7 dB
     -
     -
     -
   * - Followers swept along their vgs, p-well junctions left out of
       the sweeps
     - -0.05 dB
     - +0.20 dB
     - -0.09 dB
     - not run
   * - Cascode source node's steering at each frequency
     - +0.14 dB
     - +0.29 dB
     - +0.16 dB
     - +0.62 dB
   * - Charge of outcg, outcs, outp and outn against their voltage
     - -1.14 dB
     - +0.21 dB
     - -0.16 dB
     - +0.32 dB
   * - Charge of outcg and outcs only, because at outp and outn the
       admittance moves with the follower's own current, which its
       stage already carries (this
       revision, with the CG stage's transconductance at 2.4 GHz)
     - +0.26 dB
     - +0.67 dB
     - +0.27 dB
     - +0.71 dB

Differences are against the -30 dBm HG runs and the -20 dBm LG runs,
which were taken as the reference once the level dependence was seen.
Design note "Stage Sweeps of the Model" gives the sweep failures.

6. Last Revision
================

The figures of sections 3 and 4 are from the revision before MP8 and
MP10 of the gain switch were widened from 2 um to 200 um (design note
"CS Gate Bias Switch Slow at ss_cold"). On the last revision the model
was run again by ``signoff run signoff/prance.toml --release`` and
reads IIP3 of -0.52 dBm and -2.69 dBm in HG and 4.78 dBm and 4.23 dBm
in LG at tt and ss_hot, within 0.02 dB of the figures above. Its
two-tone transients were run once while the release run shared the
cores, and only one of the four gave a figure:

- HG at ss_hot gave -3.50 dBm, so the model is 0.81 dB optimistic.
- HG at tt was refused, its IM3 at -60.9 dBc lying within 20 dB of a
  floor at -74.3 dBc.
- LG at tt and at ss_hot did not finish within the 30 minutes that the
  bench allows.

The agreement on the last revision is therefore shown at HG ss_hot
only, and rests on the earlier revision for the other three cases.
