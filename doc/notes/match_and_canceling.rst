=====================================
Match and Canceling Brought Together
=====================================

1. Seen
=======

On the gain-step core the model's canceling ratio read -0.88 dB at tt
in HG against the own row's 0.5 dB, and 0.11 dB (ss_cold) to 1.66 dB
(ff_hot) over the corners, with the CS gain set for balance. S11 rose
to -9.4 dB at the 2.8 GHz band edge. A CG channel current between ncg
and rfin needs a CS path about 0.9 dB larger than the one that
balances the outputs, because the HG swing at outcg returns to rfin
through the output conductance of the CG device and its cascodes.

2. Runs that decided it
=======================

The levers were first tried on copies of the extracted netlist of the
gain-step core, edited by device nets (scratch runs, not kept), with a
scratch ac deck that injects a current between ncg and rfin and takes
the ratio v(outn)/v(outp) under that injection against the same ratio
for the signal. Their difference in dB is the canceling ratio with the
CS gain set for balance. It read -1.20 dB on the unedited netlist,
where the model read -0.98 dB once corrected for its imbalance, so the
scratch figure runs about 0.22 dB low. The table gives the scratch
figure at tt in HG with LP at 2.75 nH.

.. list-table::
   :header-rows: 1

   * - Change
     - CG current
     - Canceling, scratch
   * - none
     - 2.07 mA
     - -1.20 dB
   * - cascode units at L = 0.25 um
     - 1.98 mA
     - -1.54 dB
   * - cascode units at L = 0.35 um
     - 1.95 mA
     - -1.76 dB
   * - CG device and replica x 1.25 (30 fingers)
     - 2.04 mA
     - -0.31 dB
   * - CG device and replica x 1.33
     - 2.03 mA
     - -0.09 dB
   * - CG device and replica x 1.5 (36 fingers)
     - 2.02 mA
     - +0.29 dB

Longer cascode units make it worse, because their lower gm and larger
capacitance raise the impedance at ncg. A wider CG device at the same
current raises gm/Id, and 30 fingers (the replica keeping its ratio of
six with five fingers) lands near 0 dB once LP is set again. The model
bench on the edited netlists agreed: -0.09 dB at x 1.25 and +0.52 dB
at x 1.5, corrected for imbalance.

The wider device adds about 60 fF at rfin. LP was then swept on the
sparams bench. The effective shunt capacitance at rfin is about 2 pF,
most of it the aux pad and the CS input reflected by the square of
the step-up, and the HG and LG input reactances differ by about 4 ohm
at 2.4 GHz, so no LP brings both states to -12 dB across the band.
LP = 2.4 nH gave the best worst case (-11.2 dB HG at 2.8 GHz and
-11.3 dB LG at 2.0 GHz at tt), where 2.3 nH left LG at -10.6 dB and
2.6 nH left HG at -10.1 dB. The noise figure moved by under 0.01 dB
over that range. The CG replica resistor follows the primary's DC
resistance, 3.62 ohm at 2.4 nH.

The smaller LP lowers the loaded step-up from 2.31 to 2.25, so the CS
path fell short of balance by about 0.5 dB. RCS went from 13 units to
11, and the padding was set again for equal output time constants.
Then the phase error is least: with RCS of 12 units, padding of 5, 7,
9 and 11 um squares gave 7.8, 3.8, 1.0 and 6.3 degrees at tt.

The CG output node was also looked at. Its extracted wiring is about
79 fF of its 158 fF, but lifting its 78 um riser from metal3 to metal5
moved that by +0.4 fF, so the riser is not what loads it. The node
carries the load row's poly bodies, the cascode row (16 fF from outcg
to ncg) and 8 fF of coupling to outcs from the interleaved load row.
The riser was left on metal3. The output buses along the cascode rows
were trimmed to their outermost drains and moved 0.8 um further from
the dump bus, which took 2.2 fF off outcg (tau_cg 46.6 ps to 46.1 ps at tt).

The CS gain was last set with the CS current. Ten percent more current
in every CS mirror leg (the two HG legs and the LG leg alike, so the
step is kept) brought the CS path up to balance and took 0.04 dB off
the HG noise figure at tt, for about 0.3 mA. With RCS of 12 units
instead, the scratch runs put balance at about a third more CS current.

3. Result
=========

The revision "CS current ten percent up in both states" was run whole
(`signoff run signoff/prance.toml`). The table gives S11 from
2.0 GHz to 2.8 GHz and the model's canceling ratio, as a magnitude, at
each corner in both states.

.. list-table::
   :header-rows: 1

   * - Corner
     - S11, HG
     - S11, LG
     - Canceling, HG
     - Canceling, LG
   * - tt
     - -11.23 dB
     - -11.36 dB
     - 0.18 dB
     - 0.83 dB
   * - ss_cold
     - -10.72 dB
     - -11.00 dB
     - 0.78 dB
     - 1.42 dB
   * - ss_hot
     - -11.49 dB
     - -11.66 dB
     - 0.54 dB
     - 0.46 dB
   * - ff_cold
     - -10.82 dB
     - -10.69 dB
     - 1.39 dB
     - 2.56 dB
   * - ff_hot
     - -11.60 dB
     - -11.47 dB
     - 0.48 dB
     - 0.34 dB

In the same run the HG noise figure is 3.34 dB at tt and 4.17 dB at
ff_hot (3.39 dB and 4.28 dB before), the CG transistor share of the
output noise is 0.07 % at tt (0.59 %), the HG phase error is 0.1 to 1.2
degrees over the corners (4.0 to 5.9 degrees), and the gain from the
input node is 18.1 dB at ff_hot (17.2 dB). The typical power is
20.84 mW.

4. Status
=========

The own row cancel_error is met at tt, and the fault rcs_unit_short is
caught again. The S11 target of -12 dB at every corner in both states
is not reached: the worst is -10.7 dB (ss_cold in HG, ff_cold in LG),
against the row's -8 dB. A wider match would need less capacitance on
the aux side, which the CS device and the aux pad set.

The canceling ratio stays within 0.5 dB at tt only. It follows the CG
device's gm, which moves with temperature at the constant current of
the replica, while Rs and the primary's loss do not, so the cold
corners cancel too strongly and the hot ones too weakly in both states.
A bias that holds gm against a resistor would flatten it, and is not
in this revision. The stretch rows cancel_stretch and lg_cancel_stretch
print it at every corner.
