==================================
Prance LNA: Design Review Findings
==================================

1. Findings
===========

The plan was reviewed before any circuit was designed, by reviewers who
were given only the requirements and the plan. Each finding below was
shown with a failing case worked through the plan's own numbers. The
plan was then fixed, and no requirement was eased. A second review of
the plan added C1 and C2. The table gives each finding, its severity,
the fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - RCG is about 2.3 to 2.6 times RCS, but the layout plan matched
       Cp to Cn. The output time constants then differed by that ratio,
       the supply gain reached -17 to -19 dB against -20 dB, and the
       outputs were 0.9 dB and 14 degrees apart at 2.4 GHz.
     - high
     - MIM padding at the CS output. The simulation then showed the
       supply gain least with the CS node somewhat faster than the CG
       node, so the padding is set on the psrr bench (design note
       "Supply Rejection Against Matched Time Constants") and is to be
       resized on the extracted netlist.
     - psrr.supply_gain_db at every corner, extracted; ac.phase_error_deg
       and both output time constants printed by the ac bench, extracted
       (padding set again on the extraction, design note "Supply
       Rejection Against Matched Time Constants")
   * - R2
     - A 20 pF decoupling bank resonated with the 1.5 nH bond wire at
       0.92 GHz, inside the supply-gain band, with a 32 dB peak. The
       signal currents of the two stages also drop on the supply
       impedance at 2.4 GHz and unbalance the outputs.
     - high
     - 113 pF of MOS and MIM decoupling in ten sections, each behind
       25 ohm of poly, in the top cell.
     - psrr with 100 points a decade, extracted; the imbalance row with
       10 mismatch samples at every corner, extracted
   * - R3
     - The CS input sits behind the leakage inductance of the
       secondary, so the loaded step-up is 2.1 to 2.3, not 1.8, and a
       CS gain set for 1.8 left the CS path 1.8 dB strong.
     - high
     - The CS gain is set from the loaded step-up, which the ac bench
       prints.
     - ac.aux_gain (own row aux_step_up) and ac.imbalance_db, extracted
   * - R4
     - The CG input conductance is gm + gmb, so a CS gain set from gm
       alone misses canceling and balance by 0.7 to 1.6 dB.
     - high
     - The CG device is sized on gm + gmb, and the CS gain is set for
       balance at 2.4 GHz.
     - the headroom bench prints the CG gm and gmbs of the devices found
       by their nets, extracted; ac.imbalance_db and noise.cg_share_pct
       at tt, extracted
   * - R5
     - Followers with body effect give 0.74 to 0.77 into the mixer,
       and the gain fell to 14.5 to 16 dB at ss_hot with low poly
       resistance, against 15 dB.
     - high
     - Followers in isolated p-wells with the body tied to the source.
     - ac.gain_db at every corner, extracted; the slow crossings with low
       passives, extracted (record "Prance LNA: Corner Crossings")
   * - R6
     - The noise budget left out the secondary winding loss, the
       primary loss coupled through M and the follower sinks, so a
       model built on it read 0.6 dB low at ss_hot.
     - high
     - All three terms are in the budget and must be in the model.
     - noise per-device contributions at every corner, extracted;
       model.nf_error_db at every corner, whose model carries all three
       terms (row model_nf, 0.025 dB at worst)
   * - R7
     - LP = 8 nH resonated the input near 1.7 GHz, and S11 at 2.8 GHz
       was -8.6 dB at ss_hot. A replica resistor sized for that LP set
       the CG current 11% high.
     - medium
     - LP is chosen from the real input capacitance, and the replica
       resistor follows the chosen LP.
     - sparams.s11_max_db at every corner, extracted; ac.icg_ma (own row
       cg_current), extracted
   * - R8
     - Finding the CG device by its source on rfin misses about half of
       the fingers after extraction, so a true 14% share reads 7%.
     - medium
     - Every device with its gate on the CG gate net and rfin on either
       diffusion is taken, and the total width must equal the
       schematic's.
     - pytest on a netlist with split and swapped fingers; cg_share on
       the extracted netlist at tt, whose width check passes against the
       schematic
   * - R9
     - An attenuator's noise figure equals its loss only at 290 K, so a
       routine that takes the source noise at the simulation
       temperature passes a 290 K test and reads ss_hot 0.5 dB low.
     - medium
     - The noise-figure code is tested on an attenuator at 233 K,
       300 K and 358 K.
     - pytest, simulated in ngspice at each temperature
   * - C1
     - The outputs rest 0.2 V to 0.3 V apart in DC. A mixer connected
       directly would chop that offset, and a purely capacitive bench
       load hides it.
     - medium
     - The mixer must be AC-coupled at both outputs. The bench's mixer
       model carries that coupling and its own bias, and the DC level
       of each output is printed at every corner.
     - ac.outp_dc_v and ac.outn_dc_v (own row output_dc), extracted
   * - C2
     - The aux tap leaves the core through a pad too, but only rfin had
       pad capacitance. 150 fF at aux lowers the leakage resonance,
       raises the step-up and moves the match.
     - medium
     - A 150 fF pad is placed at aux in every bench, and LP and the CS
       gain were chosen with it in place.
     - sparams.s11_max_db, ac.aux_gain and ac.imbalance_db at every
       corner, extracted

2. Review of the First Circuit
==============================

The first circuit on transistors was reviewed once more, by reading its
netlists, benches and run data and by short runs at one corner each.
Its fixes belong to the drawn core, and every run named below is on the
extracted core unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The ac bench read the CG device's gm and gmbs by instance name.
       Extraction renumbers devices, so that line voided the ac run and
       with it three rows.
     - high
     - No bench that carries a row probes a device by name. The
       headroom bench finds its devices by their nets.
     - the ac bench at every corner, extracted
   * - F2
     - The planted circuit fault patched the top netlist only, which the
       benches stop simulating once the core is drawn.
     - high
     - The slip (the CS input on rfin) is carried into the top netlist
       and the layout script alike.
     - fault cs_input_on_rfin, caught by cg_share at tt (10.9%),
       extracted; its patched copy still passes LVS
   * - F3
     - With no wire between the autotransformer and the core, 1 nH in
       each tap raised the imbalance at ss_hot to 1.8 dB in one sample.
     - high
     - The transformer is placed on the die, and 0.15 nH of tap wiring
       is in the bench model. The CS padding was set with it in place.
     - ac.imbalance_db with 10 samples at every corner; one run with
       1 nH taps (record "Prance LNA: Off-Die Transformer Taps")
   * - F4
     - Supply rejection comes from the two sides cancelling, but the
       supply-gain row ran without mismatch.
     - medium
     - Own row supply_gain_mismatch with 10 samples at every corner.
     - that row, extracted
   * - F5
     - The bias PMOS XMP2 was in triode at ss_hot and had 39 mV at
       ss_cold, and no bench checked operating regions.
     - medium
     - RC shortened to L = 4 um (design note "Bias PMOS in Triode at
       ss_hot"), and own row saturation on the least vds - vdsat of
       every biased transistor. The extraction is capacitance only, so
       its operating point is the layout's devices at DC.
     - that row at every corner and at the crossings, extracted
   * - F6
     - The stretch noise figure had 0.01 dB of margin at ff_hot on the
       schematic.
     - medium
     - Not recovered. The figure is recorded at every corner on the
       extraction, and the attempt is in the design note "Stretch Noise
       Figure at ff_hot".
     - noise.nf_db at every corner, extracted
   * - F7
     - The outputs are several degrees from antiphase, and no document
       gave the phase error.
     - low
     - The README gives the phase error at every corner. The padding set
       on the extraction brought it from 6 to 9 degrees down to about
       4 degrees at the worst corner.
     - ac.phase_error_deg at every corner, extracted

3. Review of the Drawn Core and the Model
=========================================

The drawn core, its extraction and the model were reviewed by reading
the layout script, the extracted netlist, the benches and the data of one
sign-off run, and by short runs on the extracted netlist (a compression
sweep at tt and two-tone transients at tt and ss_hot). F10 to F13 are
repaired with the gain step, and F8 and F9 with the model of both
states.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F8
     - The model's IIP3 was held to the transistors at tt only, where it
       was 3.4 dB optimistic. At ss_hot it gave +1.6 dBm against
       -4.4 dBm from a two-tone transient on the extracted core.
     - high
     - Each stage's current is taken against both its input and its
       output voltage from DC sweeps of the core alone, the CG and CS
       output nodes' charge against their voltage, and the square terms
       of every stage are carried to third order through the composed
       amplifier. The model's IIP3 agrees with two-tone transients
       within 1 dB at tt and ss_hot in both states (record "Prance LNA:
       Model Check").
     - make model-check (two-tone transients at tt and ss_hot in both
       states)
   * - F9
     - The model forms the noise figure from the whole amplifier's
       injection transfers, which is what .noise itself does, so its
       agreement shows bookkeeping rather than block parameters.
     - medium
     - The model is composed from block simulations: the input network
       alone as a two-port, and the core alone with rfin and aux held,
       which gives each stage's transconductance, steering, output
       impedance and input admittance. The whole amplifier's gain,
       loaded step-up and canceling ratio are printed beside the
       model's as a cross-check and never enter it.
     - model_nf at every corner and lg_model_nf at every corner,
       extracted
   * - F10
     - No figure gave the compression point. At tt the input 1 dB point
       was about -11 dBm of available power, below the -10 dBm maximum
       input of common 2.4 GHz standards.
     - high
     - A compression bench (a tone stepped from -24 dBm to -2 dBm in
       2 dB steps) in both states, and the low-gain state. The HG point
       is a printed stretch row at -10 dBm and the LG point a row at
       -8 dBm.
     - own rows lg_compression and hg_compression at every corner,
       extracted
   * - F11
     - Under mismatch the supply gain at ss_hot had a 3 sigma point of
       -20.6 dB against -20 dB. Its systematic part comes from the
       followers working at different points (outcg at 1.22 V, outcs at
       1.46 V at tt).
     - medium
     - Own rows with 30 samples and the 3 sigma statistic on the supply
       gain and the imbalance. Longer sinks were tried on the schematic
       and gained 0.4 dB at the 3 sigma point at ss_hot, but were not
       taken (design note "Difference Between the Output Branches"). The
       branches' DC levels are unchanged in HG.
     - own rows supply_gain_3sigma and imbalance_3sigma at every corner,
       extracted
   * - F12
     - The sign-off's DRC runs no antenna rules, and the bias lines run
       about 100 um in metal2 and metal3 to small cascode and replica
       gates.
     - medium
     - Magic's own antenna check of the drawn core stands in (make
       antenna, run by make test), and fails on any violation or on a
       log it cannot read. The pending row antenna_rules starts with
       'tool:'. A planted 300 um wire on a minimum gate fails it.
     - make antenna in CI; tests/test_antenna.py
   * - F13
     - The layout script carried three sets of via and placement
       helpers and many bare coordinates.
     - low
     - One set of drawing primitives at the top of the script, and
       per-block floorplan tables. The refactor left the GDS identical
       (KLayout XOR, 181 272 shapes, no difference) before the gain step
       was drawn.
     - make layout; DRC and LVS in prance_core

4. Review of the Gain-Step Plan
===============================

The low-gain state was reviewed before any design work by one reviewer
who had the requirements, the plan, the earlier findings and the
design's records, working by hand. The plan was fixed, and no
requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Transmission gates between the switched cascode gates and their
       decoupling carry the gates' RF current. Near threshold they leave
       the gates floating at RF, and the step fell to about 5.4 dB at the
       slow corners.
     - high
     - No switch between a cascode gate and its RF ground. The
       always-on, switched-load and dump units each have one gate line
       shared by both paths, with a MIM at the gates in each stage and
       its own copy of the vbcas diode, switched at the mirror output
       and pulled down when off.
     - own row gain_step at every corner; the HG rows; own rows
       saturation and lg_saturation
   * - G2
     - Steering after the input devices keeps HG's third-order term,
       which the CS device sets, so LG compressed no better than
       -7.3 dBm at tt and -8.0 dBm at ss_hot.
     - high
     - In LG two of the five CS device units carry all of the CS current
       from a replica line of their own, selected at the far end of the
       gate resistor, and the CS cascode steering is set for an equal
       step. No rfin shunt is used (design note "Gain Step Without the
       Input Shunt").
     - own row lg_compression at every corner, extracted
   * - G3
     - The dump units send three quarters of each path's signal current
       into vdd, which cost 0.64 dB of LG imbalance on the built core's
       supply impedance.
     - high
     - The dump drains are on a rail of their own, fed from vdd through
       30 ohm and decoupled on the die by 6.8 pF, so the dumped current
       closes locally.
     - own row lg_imbalance with 10 samples at every corner, extracted
   * - G4
     - The plan's LG noise figure left out the split cascodes' partition
       noise (3/4 of one unit's channel noise in the load current).
     - medium
     - The LG noise row is judged on .noise, which carries the partition
       noise. The model carries it as each cascode line's noise through
       (sigma - 1) for load units and sigma for dump units, with sigma
       the measured steering, which gives k(N - k)/N.
     - own rows lg_nf and lg_model_nf at every corner, extracted

5. Review of the Gain-Step Core and the Model of Both States
============================================================

The gain-step core, its extraction and the model of both states were
reviewed by reading the schematics, the benches, the model and the data
of one sign-off run, and by short ngspice runs on the extracted
netlists. The second pass of the gain core answers F14, F15, F16 and
F18. F17 and F19 belong to the integration views and the release, and
are not covered in this revision.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F14
     - The release run failed on the own row cancel_error (0.88 dB at
       tt against 0.5 dB), and with it the fault rcs_unit_short showed
       no catch. The HG swing at outcg returns to rfin through the CG
       device's and the cascodes' output conductance, so canceling and
       balance sat 0.9 dB apart. S11 reached -9.4 dB at 2.8 GHz.
     - high
     - CG device of 30 fingers at the same current, LP of 2.4 nH, RCS
       of 11 units, and the CS current set for balance (design note
       "Match and Canceling Brought Together"). The ratio reads 0.18 dB
       at tt, and S11 -10.7 dB at worst. The every-corner ratio and the
       -12 dB target are not reached, and stand in signoff/pending.
     - own row cancel_error; fault rcs_unit_short; stretch rows
       cancel_stretch and lg_cancel_stretch; s11 and lg_s11
   * - F15
     - The CS gate groups took their bias through transmission gates at
       a mid-rail level, which both halves pass in weak inversion at
       ss_cold, and the change into HG took 195 ns against 200 ns.
     - medium
     - Each CS gate group has its own replica line, switched at the
       PMOS mirror output, and group B's is pulled down in LG (design
       note "CS Gate Lines on Their Own Replicas"). The change into HG
       takes 99 ns at worst (ss_cold).
     - mode_amplitude and mode_dc at every corner in both directions,
       and at the four crossings (record "Prance LNA: Corner
       Crossings")
   * - F16
     - A clean clone's CI run took 25 min on 8 cores, about 80 CPU
       minutes of it in ten mode-change runs.
     - medium
     - The mode-change tone records end 232 ns after the edge, the
       steady run lasts 20 ns, and both step at most 20 ps, about 14 000
       steps a run. CI prints its own elapsed time.
     - the time that .ci/run prints
   * - F17
     - The model's IIP3, IIP2 at f1 + f2 and band sweep missed the
       transistors, and the model held its equations and block decks
       in one file.
     - medium
     - Not in this revision. It belongs to the model's mending with the
       integration views.
     - not yet covered
   * - F18
     - The HG phase error was 4.0 to 5.9 degrees and the gain step's HG
       noise cost 0.17 dB to 0.18 dB, through a slower CG output node.
     - low
     - CS padding set again for equal output time constants, output
       buses trimmed and moved off the dump bus. The phase error is 0.1
       to 1.2 degrees, and the HG noise figure 3.34 dB at tt and
       4.17 dB at ff_hot. Lifting the CG riser to metal5 did not lower
       outcg's capacitance and was not kept.
     - ac.phase_error_deg at every corner (printed); nf
   * - F19
     - The datasheet's plots and figures came from three different runs.
     - low
     - The datasheet and the README's results come from one release
       run of the landed revision, and the datasheet names its ground.
     - make datasheet on that run

6. Review of the Second Pass and the Power-Down Plan
====================================================

The plan of the second pass and of the power-down state was reviewed
before any design work, by reading and hand calculation. P1 to P4
concern the power-down state (design note "Power-Down and Wake-Up").

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Each filtered line carries every MIM and gate on it, about 3.7 pF
       on vbcg behind 110 kohm to 126 kohm, so its time constant is
       415 ns to 525 ns, and a plain wake-up leaves the mixer gates
       outside 10 mV for 2.65 us to 3.15 us.
     - high
     - A bypass across RF1, RF2 and RF4, held on by a timer of kit
       devices for about 250 ns after enable rises, with low-threshold
       pairs that conduct near 0.9 V at ss_cold. The lines settle
       within 1 mV in under 0.3 us at every corner (schematic runs).
     - own row wake_dc at every corner in both states
   * - P2
     - In LG the gain follows the always-on load unit on the slow vbcas,
       and 0.5 dB needs vbcas within 13 mV to 21 mV, which a plain line
       reaches only after 1.6 us to 2.2 us. HG waits on vbsf.
     - high
     - vbcas and vbsf are in the bypass with vbcg.
     - own rows wake_amplitude and lg_wake_amplitude, with their stretch
       rows at 0.5 us
   * - P3
     - A wake-up tone record costs 8 to 14 minutes on the extracted core,
       and ten of them exceed CI's time.
     - medium
     - CI runs the tone at tt and at the slowest corner of each state,
       with the record ending 50 ns after the 1 us limit. make wakeup
       runs all ten cases and writes doc/wakeup.rst, which names the
       slowest corners.
     - the elapsed time of .ci/run; make wakeup
   * - P4
     - A line left without its pull-down sits at its diode's leakage
       level, and only vbsf biases a stage that nothing else cuts off,
       so the power-down current rows see no fault on any other line.
     - medium
     - The planted fault removes vbsf's pull-down from the schematic and
       the layout alike, and a row holds every bias line within 50 mV
       of vss at the end of the power-down transient.
     - fault vbsf_pull_down_missing, caught by the turn_off row; own
       row pd_bias_lines
   * - P5
     - The supply gain's mean + 3 sigma point at ss_hot was -20.7 dB,
       and with no systematic part at all it would still have been
       about -23.0 dB at that mismatch.
     - medium
     - The mismatch part was traced device by device (design note
       "Supply Gain Under Mismatch"). The followers were widened to 12
       fingers, the CG replica grew from four fingers to five with the
       CG device, and the branches' rest levels came closer (outp and
       outn 0.56 V and 0.70 V at tt). The point reads -23.3 dB.
     - own row supply_gain_3sigma at every corner
