==================================================
Prance: 2.4 GHz Noise-Canceling LNA, SKY130, 1.8 V
==================================================

1. Description
==============

Prance is a balun-free low-noise amplifier for the 2.4 GHz receive path
of a radio SoC. It takes a single-ended 50 ohm antenna input and drives
a voltage-mode mixer differentially.

A cascoded common-gate (CG) stage matches the antenna at rfin. An
autotransformer tapped at rfin returns the CG bias current to ground
through its primary and steps the input up into a cascoded
common-source (CS) stage through its secondary. The CG output is in
phase with the input and the CS output is inverted. The CG channel
noise appears with opposite signs at the CG source and drain, and the
CS path copies the source voltage with inversion, so that noise cancels
at the differential output while the signal adds. This is the
noise-canceling principle of "A Wideband Noise-Canceling CMOS LNA
Exploiting a Transformer" (Blaakmeer, Klumperink, Leenaerts and Nauta,
IEEE RFIC Symposium 2006), Section II. Two source followers in isolated
p-wells, with their bodies tied to their sources, drive the mixer. A
mirror network biases every stage from a 100 uA reference, with an RC
filter on every bias line.

A static input, gain_low, selects between two gain states. The
high-gain state (HG, gain_low low) is the amplifier described above.
Each cascode is split into identical units, and in the low-gain state
(LG, gain_low high) three of every four CG units and half of the CS
cascode's current are steered to a dump rail of their own instead of
the loads. Two of the five CS device units then carry all of the CS
current at a higher overdrive. The gain falls by a ratio of units
(12 dB), the input stays matched, the outputs stay balanced and the
input compression point rises by about 6 dB.

.. code-block:: text

    antenna -- 50 ohm -- 100 pF --+-- rfin ---- CG stage -- outcg -- follower -- outp --+
                                  |   LP to vss                                          +-- mixer
                                  +-- LS -- aux -- CS stage -- outcs -- follower -- outn -+
                                    (autotransformer, outside the core)
              iref -- bias -- vbcg, vbcas, vbsf (RC-filtered)
          gain_low -- gain switch -- switched cascode lines, CS gate lines

2. Ports
========

The top cell prance_lna has the ports below. The DC levels are the range
over the five sign-off corners, on the extracted core, in the run of
section 4.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rfin
     - input
     - Antenna input, CG source and autotransformer tap, at ground in DC
       through LP
   * - aux
     - input
     - Autotransformer secondary, into the CS coupling capacitor
   * - outp
     - output
     - Non-inverting output (CG path), rests at 0.34 V to 0.80 V in HG
       and 0.79 V to 1.14 V in LG
   * - outn
     - output
     - Inverting output (CS path), rests at 0.52 V to 0.92 V in HG and
       0.76 V to 1.11 V in LG
   * - iref
     - input
     - Reference current of 100 uA, sunk by the bias network
   * - gain_low
     - input
     - Gain state, static 1.8 V CMOS, high for LG, held low (HG) inside
       when undriven
   * - enable
     - input
     - Power state, static 1.8 V CMOS, high to amplify, low for
       power-down, held low inside when undriven
   * - vdd
     - supply
     - 1.8 V nominal
   * - vss
     - ground
     - Substrate and ground

3. Operating Conditions
=======================

The IP is specified over the conditions below. Every figure of sections
4 and 5 is taken at the five corners that the table's ranges span.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply vdd
     - 1.71 V to 1.89 V
   * - Temperature
     - -40 C to 85 C
   * - Process
     - SKY130 ss, tt and ff, poly resistance and capacitance high at ss
       and low at ff
   * - Reference current into iref
     - 100 uA
   * - gain_low
     - 0 V (HG) or vdd (LG), held between changes of state
   * - Source
     - 50 ohm, AC-coupled by 100 pF
   * - Load at each output
     - The mixer input: 10 pF of coupling into 20 kohm of bias, 150 fF,
       and 1 kohm in series with 2 pF
   * - Supply feed
     - 1.5 nH and 0.2 ohm of bond wire, 0.5 pF at the pad
   * - Ground
     - vss is the return of the antenna source and of the supply, with
       no inductance between them

The corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot
(1.71 V, 85 C), ff_cold (1.89 V, -40 C) and ff_hot (1.89 V, 85 C).

4. Electrical Characteristics
=============================

Every figure and curve of sections 2 and 4 to 8 is from one run,
``signoff run signoff/prance.toml --release`` on the revision "README
repository table names the power-down files" (run folder
build/signoff/prance), whose circuit, layout and benches are those of
"CS input fault patch follows the top cell's follower lines". The
curves are drawn from it by ``make datasheet``. A record that a section
cites by its title is a run of its own. "Extracted" figures are the
transistors of the extracted layout, and "model" figures are the model
of section 6, built from block simulations of the extracted layout at
the same corner. The source column names the sign-off row of each
figure, or its bench where no row judges it. Figures are at 2.4 GHz
unless stated, and the noise figure always takes the source at 290 K.

The table gives each figure in HG and in LG as its least value over the
five corners (min), its value at tt (typ) and its greatest value (max).
A blank LG cell is a figure that the run does not hold in LG.

.. list-table::
   :header-rows: 2

   * - Parameter
     - HG
     -
     -
     - LG
     -
     -
     - Unit
     - Source
     - Limit
   * -
     - Min
     - Typ
     - Max
     - Min
     - Typ
     - Max
     -
     -
     -
   * - S11, worst from 2.0 to 2.8 GHz
     - -11.6
     - -11.2
     - -10.7
     - -11.7
     - -11.4
     - -10.7
     - dB
     - extracted (s11, lg_s11)
     - at most -8
   * - Voltage gain, rfin to outp - outn
     - 18.0
     - 19.7
     - 21.0
     - 6.1
     - 7.6
     - 9.0
     - dB
     - extracted (gain, LG as gain less gain_step)
     - HG at least 15
   * - Transient tone gain, -30 dBm
     - 18.0
     - 19.7
     - 21.0
     -
     - 7.6
     -
     - dB
     - extracted (function, LG at tt only)
     - HG at least 15
   * - Noise figure
     - 2.57
     - 3.35
     - 4.18
     - 10.74
     - 12.26
     - 13.65
     - dB
     - extracted (nf, lg_nf)
     - HG at most 5.0 (stretch 4.0), LG at most 15
   * - Noise figure, worst from 2.0 to 2.8 GHz
     - 2.60
     - 3.40
     - 4.25
     - 10.85
     - 12.38
     - 13.77
     - dB
     - extracted (noise bench)
     -
   * - CG transistor share of output noise
     - 0.08
     - 0.08
     - 0.28
     - 0.00
     - 0.01
     - 0.13
     - %
     - extracted (cg_share, noise bench)
     - HG at most 10, at tt
   * - Output imbalance, nominal
     - 0.02
     - 0.15
     - 0.42
     -
     -
     -
     - dB
     - extracted (ac bench)
     -
   * - Output imbalance, worst of 10 mismatch samples
     - 0.26
     - 0.39
     - 0.54
     - 0.39
     - 0.46
     - 0.86
     - dB
     - extracted (imbalance, lg_imbalance)
     - at most 1.5
   * - Output imbalance, mean + 3 sigma of 30 samples
     - 0.47
     - 0.62
     - 0.74
     -
     -
     -
     - dB
     - extracted (imbalance_3sigma)
     - at most 1.5
   * - Phase error from antiphase, nominal
     - 0.08
     - 0.08
     - 1.14
     -
     -
     -
     - degrees
     - extracted (ac bench)
     -
   * - Supply to outp - outn, worst from 1 MHz to 1 GHz
     - -28.0
     - -25.4
     - -23.4
     - -34.5
     - -32.5
     - -27.6
     - dB
     - extracted (supply_gain, lg_supply_gain)
     - at most -20
   * - The same, worst of 10 mismatch samples
     - -27.5
     - -24.8
     - -22.2
     -
     -
     -
     - dB
     - extracted (supply_gain_mismatch)
     - at most -20
   * - The same, mean + 3 sigma of 30 samples
     - -27.1
     - -24.5
     - -21.9
     -
     -
     -
     - dB
     - extracted (supply_gain_3sigma)
     - at most -20
   * - Power from vdd, no signal
     - 18.8
     - 20.8
     - 22.6
     -
     - 19.5
     -
     - mW
     - extracted (power, lg_power, function bench)
     - at most 22, at tt
   * - Rollett K, least from 0.1 to 10 GHz
     - 206
     - 225
     - 256
     - 726
     - 812
     - 942
     -
     - extracted (stability, lg_stability)
     - at least 1
   * - Edwards-Sinsky mu, least from 0.1 to 10 GHz
     - 1.68
     - 1.88
     - 2.13
     - 1.72
     - 1.91
     - 2.14
     -
     - extracted (sparams bench)
     -
   * - Input 1 dB compression point, available power
     - -13.26
     - -10.79
     - -9.08
     - -5.46
     - -4.91
     - -3.91
     - dBm
     - extracted (hg_compression, lg_compression)
     - LG at least -8, HG stretch at least -10
   * - CG bias current
     - 1.98
     - 2.04
     - 2.09
     -
     -
     -
     - mA
     - extracted (cg_current)
     - 1.7 to 2.3
   * - Loaded step-up to aux
     - 2.25
     - 2.25
     - 2.25
     -
     -
     -
     -
     - extracted (aux_step_up)
     - 2.0 to 2.5
   * - Least vds - vdsat, conducting biased transistors
     - 94
     - 177
     - 177
     - 94
     - 178
     - 186
     - mV
     - extracted (saturation, lg_saturation)
     - at least 50
   * - IIP3, per tone of available power
     - -2.50
     - -0.43
     - 1.54
     - 4.91
     - 5.62
     - 5.89
     - dBm
     - model (iip3)
     - at least -10 (stretch)
   * - IIP2, differential, at f2 - f1
     - 23.7
     - 34.5
     - 34.5
     - 6.7
     - 8.7
     - 11.6
     - dBm
     - model
     -
   * - IIP2, differential, at f1 + f2
     - 13.2
     - 17.3
     - 18.1
     - 12.2
     - 13.5
     - 14.4
     - dBm
     - model
     -
   * - Input 1 dB compression point, third order
     - -11.9
     - -9.6
     - -7.6
     - -4.7
     - -3.9
     - -3.6
     - dBm
     - model
     -
   * - Model noise figure against the transistors
     - 0.013
     - 0.015
     - 0.020
     - 0.216
     - 0.220
     - 0.263
     - dB
     - model (model_nf, lg_model_nf)
     - at most 0.5
   * - CS path over the canceling gain
     - -0.58
     - +0.14
     - +1.32
     - -0.48
     - +0.79
     - +2.47
     - dB
     - model (cancel_error)
     - magnitude at most 0.5, HG at tt
   * - Core area
     -
     - 102 459
     -
     -
     -
     -
     - um2
     - extracted (area)
     - reported only

The stretch noise figure of 4.0 dB is met in HG at every corner except
ff_hot, where it is 4.18 dB. Design note "Stretch Noise Figure at
ff_hot" gives the analysis and the attempt to recover it. The phase
error is nominal, without mismatch. Power is bounded at tt only, and
the 22.2 mW at ff_cold and 22.6 mW at ff_hot are recorded only.

The LG gain has no row of its own. It is the gain row less the gain
step at each corner, and the LG sparams runs, read from the antenna
side, agree within 0.01 dB. The LG transient tone gain is from the one
LG run of the function bench, at tt, which is there for the power row.
It reads 0.01 dB below the LG gain of the ac analysis, and the HG tone
gain reads at most 0.02 dB below the HG ac gain.

The run holds no nominal ac run in LG, so the LG nominal imbalance,
phase error, CG bias current and step-up are not given. The CG device
and its current are the same in both states by design. The supply gain
under mismatch is run in HG only.

The canceling ratio meets its own row in HG at tt, where the CS path is
0.14 dB stronger than canceling needs and the whole amplifier's own
transfers, in the same model run, give -0.03 dB. Over the corners it
reaches 1.32 dB in HG and 2.47 dB in LG, both at ff_cold, and LG reads
0.79 dB at tt. The stretch rows cancel_stretch and lg_cancel_stretch
print these as missed, and design note "Match and Canceling Brought
Together" gives the cause. The CG channel takes 0.08 % of the output
noise at tt.

5. Gain Step
============

5.1 Compression
---------------

The compression bench runs one transient at each corner and state, in
which the tone's available power steps from -24 dBm to -2 dBm in 2 dB
steps. The gain is fitted at the end of each step, and the 1 dB point is
interpolated between the two steps around it, with the first step's gain
as the small-signal reference. The gain here is taken from the source
EMF to outp - outn, so it lies about 7.2 dB below the gain from rfin.
The input compression points of both states are in section 4. The
table gives the gain step and the other compression figures over the
five corners, in the same form.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Limit
   * - Gain step, HG less LG, rfin to outp - outn
     - 11.88
     - 12.07
     - 12.07
     - dB
     - extracted (gain_step)
     - 10.5 to 13.5
   * - HG differential output at the 1 dB point
     - 0.52
     - 0.68
     - 0.77
     - V peak
     - extracted (compression bench)
     -
   * - LG differential output at the 1 dB point
     - 0.29
     - 0.34
     - 0.38
     - V peak
     - extracted (compression bench)
     -
   * - HG gain from the EMF at -24 dBm
     - 11.11
     - 12.47
     - 13.36
     - dB
     - extracted (compression bench)
     -
   * - LG gain from the EMF at -24 dBm
     - -0.90
     - 0.41
     - 1.38
     - dB
     - extracted (compression bench)
     -
   * - HG gain drop at -2 dBm, from the first step
     - 5.3
     - 7.0
     - 9.1
     - dB
     - extracted (compression bench)
     -
   * - LG gain drop at -2 dBm, from the first step
     - 1.5
     - 1.8
     - 2.0
     - dB
     - extracted (compression bench)
     -

The HG compression point is printed against the -10 dBm maximum input
of common 2.4 GHz standards and misses it at tt and at both ss corners.
In HG the output side clips first, and LG is the state for such
signals. The curves
below are the gain at every step, solid for HG and dashed for LG, with
each curve's 1 dB point circled.

.. image:: img/compression.png

5.2 Mode Change
---------------

The mode-change bench drives gain_low through 1 kohm with a 200 ps edge
and changes the state once per run, 20 ns into the record, at every
corner and in both directions. A steady run of the target state gives
the final amplitude of a -20 dBm tone. A first transient carries the
same tone and runs 232 ns past the edge in steps of up to 20 ps, and
the differential amplitude is fitted over four periods at every period.
A second transient without the tone
runs for 2 us and records each mixer gate (the node behind the mixer's
10 pF coupling capacitor). The table gives the settling figures over
the five corners, by the state that is entered.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Limit
   * - Into HG, amplitude within 0.5 dB of the steady HG amplitude
     - 60.8
     - 78.5
     - 98.7
     - ns
     - extracted (mode_amplitude)
     - at most 200
   * - Into LG, the same for LG
     - 42.0
     - 51.7
     - 61.0
     - ns
     - extracted (mode_amplitude)
     - at most 200
   * - Into HG, both mixer gates within 10 mV of their rest level
     - 806
     - 862
     - 907
     - ns
     - extracted (mode_dc)
     - at most 1500
   * - Into LG, the same
     - 812
     - 871
     - 918
     - ns
     - extracted (mode_dc)
     - at most 1500
   * - Into HG, largest departure of the xmixp gate
     - 227
     - 276
     - 320
     - mV
     - extracted (modechange bench)
     -
   * - Into HG, largest departure of the xmixn gate
     - 112
     - 127
     - 139
     - mV
     - extracted (modechange bench)
     -
   * - Into LG, largest departure of the xmixp gate
     - 230
     - 276
     - 318
     - mV
     - extracted (modechange bench)
     -
   * - Into LG, largest departure of the xmixn gate
     - 132
     - 155
     - 178
     - mV
     - extracted (modechange bench)
     -

The amplitude is judged against a steady run of the target state in
the same deck, and each mixer gate against its rest level before the
edge, since the mixer is AC-coupled. The change into HG at ss_cold is
the slowest, at 99 ns against 200 ns.

The step that the mixer sees comes from the outputs' DC levels, which
differ between the states. The table gives them at the operating point
of the compression bench in each state, with the step from HG to LG.

.. list-table::
   :header-rows: 1

   * - Corner
     - outp, HG
     - outn, HG
     - outp, LG
     - outn, LG
     - Step at outp
     - Step at outn
   * - tt
     - 0.562 V
     - 0.708 V
     - 0.958 V
     - 0.930 V
     - +0.396 V
     - +0.222 V
   * - ss_cold
     - 0.356 V
     - 0.519 V
     - 0.787 V
     - 0.758 V
     - +0.430 V
     - +0.239 V
   * - ss_hot
     - 0.339 V
     - 0.518 V
     - 0.806 V
     - 0.776 V
     - +0.467 V
     - +0.258 V
   * - ff_cold
     - 0.799 V
     - 0.910 V
     - 1.119 V
     - 1.095 V
     - +0.320 V
     - +0.185 V
   * - ff_hot
     - 0.794 V
     - 0.917 V
     - 1.140 V
     - 1.115 V
     - +0.345 V
     - +0.197 V

In LG RCG carries a quarter of its DC current and RCS half of its own,
so outp rises further than outn. Each step reaches the mixer gate
through the coupling capacitor and decays there with the coupling's
time constant of about 243 ns (the 2 pF hold capacitor adds to the
gate's capacitance). The largest gate departures of the settling table
are what reaches the gate of this step.

The curves below show both settlings against the time from the edge,
solid for a change into HG and dashed for a change into LG. The upper
panel gives the amplitude's departure from its value at the end of the
record and the lower panel the larger of the two gates' departures
from their DC at 2 us, both on a log scale, so a curve falls away
where it meets its reference.

.. image:: img/mode_change.png

5.3 Power States
----------------

enable selects the power state. With enable high the amplifier works as
in sections 4 to 5.2, in either gain state. With enable low every mirror
and bias line is off, the bias lines sit at vss, the outputs are held at
vdd by a small PMOS each, and the core draws only leakage from vdd. The
reference diode keeps sinking iref in power-down, so the SoC's
reference sees the same load in both states, and its current is not
part of the vdd-pin current. A pull-down holds enable low when the pin
is undriven.

The power-down bench lowers enable at 20 ns from the on state and runs
for 5 us with no tone. The power-down current is the vdd-pin current
averaged over the last 0.5 us of that transient. The wake-up benches
start from the power-down state's own operating point and raise enable
at 20 ns: a tone-free run of 3.5 us gives the mixer gates' DC, and a
-30 dBm tone at 2.4 GHz gives the differential amplitude against a
steady run of the same state. A timer holds the long bias filters
bypassed for about 250 ns after enable rises. The table gives the
figures over the corners and both gain states.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Limit
   * - Power-down current into the vdd pin
     - 0.0006
     - 0.0025
     - 0.138
     - uA
     - extracted (pd_current, pd_current_corners)
     - at most 1 at tt, 10 at every corner
   * - Turn-off, vdd-pin current below 10 uA from the falling edge
     - 441
     - 557
     - 596
     - ns
     - extracted (turn_off)
     - at most 1000
   * - Bias line farthest from vss in power-down
     - 0.00003
     - 0.00022
     - 0.00047
     - mV
     - extracted (pd_bias_lines)
     - at most 50
   * - Wake-up, amplitude within 0.5 dB, HG
     -
     - 111
     - 132
     - ns
     - extracted (wake_amplitude)
     - at most 1000, goal 500
   * - Wake-up, amplitude within 0.5 dB, LG
     -
     - 160
     - 192
     - ns
     - extracted (lg_wake_amplitude)
     - at most 1000, goal 500
   * - Wake-up, both mixer gates within 10 mV of their rest level
     - 1071
     - 1171
     - 1199
     - ns
     - extracted (wake_dc)
     - at most 2500
   * - enable current, pin driven high
     - 0.30
     - 0.48
     - 0.85
     - uA
     - extracted (enable_pin_current)
     - at most 1

The amplitude rows run at tt and at the slowest corner of each state
(ss_hot in HG, ss_cold in LG), which the wake-up record of every corner
and state shows (doc/wakeup.rst), so they give no minimum here. That
record gives 96 ns at the fastest corner in HG and 127 ns in LG. The mixer gates settle last, because
each output moves from vdd to its rest level and the step reaches the
gate through the mixer's coupling, with its time constant of about
243 ns. The gain state may change in power-down, and the wake-up then
enters the state that gain_low names.

6. Model
========

prance/model.py composes the amplifier in both states from block
simulations that it makes at each corner. The input network is
simulated alone as a two-port. The core is simulated alone with rfin
and aux held by ideal sources, which gives each stage's
transconductance, its output impedance (RCG or RCS with an output
conductance and Cp or Cn), the steering fraction of each state, the
input admittances, the followers' gain into the mixer load and each
device's drain noise. The gain, loaded step-up, imbalance and
canceling ratio follow from the equations of the design, and the noise
figure from every term of the noise budget. DC sweeps of each stage
with its input and output held give its second- and third-order
terms, and the charge of outcg and outcs against their voltage is
taken as well, so IIP3, IIP2 and the compression point come from a
third-order solution of the composed amplifier. The record "Prance
LNA: Model Check" holds the model against two-tone transients.

The steering fraction is the share of the cascode source node's
current that reaches the load. The model reads 0.92 at tt in HG, where
the cascode source node's capacitance takes the rest, and 0.231 in LG
for the CG path, against the 1/4 of the unit ratio. The CS path reads
0.464 in LG, since its step is shared with the CS device.

The table gives each source's share of F - 1 at 2.4 GHz in both states
at the typical corner and at ff_hot, the corner of the highest noise
figure, from the same run.

.. list-table::
   :header-rows: 1

   * - Source
     - HG, tt
     - HG, ff_hot
     - LG, tt
     - LG, ff_hot
   * - CS channel
     - 33.1 %
     - 29.2 %
     - 5.0 %
     - 4.4 %
   * - RCG
     - 15.5 %
     - 16.2 %
     - 18.1 %
     - 18.4 %
   * - Followers
     - 14.3 %
     - 17.9 %
     - 16.7 %
     - 20.3 %
   * - Follower current sinks
     - 9.8 %
     - 11.9 %
     - 11.7 %
     - 13.9 %
   * - RCS
     - 6.9 %
     - 7.3 %
     - 8.0 %
     - 8.3 %
   * - Secondary winding loss
     - 7.0 %
     - 5.7 %
     - 0.5 %
     - 0.4 %
   * - Primary winding loss
     - 5.5 %
     - 4.7 %
     - 0.5 %
     - 0.4 %
   * - Cascodes, with the LG partition noise
     - 5.6 %
     - 4.7 %
     - 39.1 %
     - 33.4 %
   * - CS gate bias resistors
     - 2.1 %
     - 2.0 %
     - 0.2 %
     - 0.2 %
   * - CG channel, after canceling
     - 0.0 %
     - 0.1 %
     - 0.0 %
     - 0.0 %
   * - Mixer load and bias lines
     - 0.2 %
     - 0.3 %
     - 0.3 %
     - 0.3 %

In LG the output-side sources stay while the signal falls by 12 dB,
and the split cascodes' partition noise becomes the largest term.

The canceling depends on the CS gain. The next table gives the model's
noise figure and imbalance with the CS gain moved by 10 % either way,
in both states, from the same run.

.. list-table::
   :header-rows: 1

   * - State, corner
     - NF, CS gain -10 %
     - NF, CS gain +10 %
     - Imbalance, -10 %
     - Imbalance, +10 %
   * - HG, tt
     - 3.45 dB
     - 3.24 dB
     - 0.75 dB
     - 0.99 dB
   * - HG, ss_cold
     - 2.63 dB
     - 2.50 dB
     - 0.91 dB
     - 0.83 dB
   * - HG, ss_hot
     - 4.10 dB
     - 3.82 dB
     - 0.51 dB
     - 1.23 dB
   * - HG, ff_cold
     - 2.78 dB
     - 2.64 dB
     - 0.68 dB
     - 1.07 dB
   * - HG, ff_hot
     - 4.33 dB
     - 4.03 dB
     - 0.97 dB
     - 0.77 dB
   * - LG, tt
     - 12.4 dB
     - 11.7 dB
     - 0.57 dB
     - 1.18 dB
   * - LG, ss_cold
     - 10.9 dB
     - 10.2 dB
     - 0.77 dB
     - 0.97 dB
   * - LG, ss_hot
     - 13.5 dB
     - 12.7 dB
     - 0.86 dB
     - 0.88 dB
   * - LG, ff_cold
     - 11.3 dB
     - 10.5 dB
     - 0.00 dB
     - 1.75 dB
   * - LG, ff_hot
     - 13.8 dB
     - 13.0 dB
     - 0.57 dB
     - 1.18 dB

A stronger CS path lowers the noise figure in the model, because it
adds signal gain ahead of the followers and RCG. The balance sets the
CS gain, so the imbalance rows bound how far it can move.

7. Typical Performance Curves
=============================

The curves below are from the same run, at the five corners, made by
``make datasheet`` (prance/datasheet.py). HG is drawn solid and LG
dashed. The gain is taken from the antenna side of the 100 pF coupling,
so away from the band it includes that capacitor's resonance with LP.

.. image:: img/s11_gain.png

The noise figure is drawn with the model's (dotted) in both states, and
LG has a panel of its own because its noise figure lies about 9 dB
higher.

.. image:: img/noise_figure.png

.. image:: img/stability.png

.. image:: img/supply_gain.png

8. Application Information
==========================

8.1 Autotransformer
-------------------

The autotransformer is not part of the core. The benches model it with
the values below, and the CG bias replica assumes the primary's DC
resistance.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Primary LP, rfin to vss
     - 2.4 nH
   * - Secondary LS, aux to rfin
     - 1.5625 LP (3.75 nH)
   * - Coupling k
     - 0.8
   * - Q of each winding at 2.4 GHz
     - 10, as series resistance
   * - Primary DC resistance
     - 3.62 ohm
   * - Tap wiring, each of rfin and aux
     - 0.15 nH

LP was chosen with the real input capacitance (the pad, the CG device
and the CS input reflected through the step-up) to resonate near
2.4 GHz. The transformer must be placed on the die beside the core's
south edge, where rfin and aux leave, so that each tap sees about
0.15 nH of wire. With 1 nH of bond wire in each tap instead (an off-die
transformer), every row is still met, but S11 keeps only 0.7 dB of
margin and the imbalance under mismatch reaches 1.07 dB at ss_hot
(record "Prance LNA: Off-Die Transformer Taps"). Such a transformer
needs LP lowered by the bond-wire inductance and the CS gain set again.

8.2 Interfaces
--------------

A capacitance of 150 fF is assumed at rfin (the antenna pad and its ESD)
and at aux (the transformer terminal and its wire). In HG the outputs
rest 0.11 V to 0.18 V apart and in LG 24 mV to 30 mV apart, and
both move at a change of state, so the mixer must be AC-coupled at both
outputs. The reference current must be 100 uA from a supply above the
iref level, sunk by the IP.

8.3 Gain Control
----------------

gain_low is a static 1.8 V CMOS input, high for LG, which the SoC's gain
register drives. The core holds no clock and no logic beyond one
inverter pair that makes gain_low and its complement. A pull-down of
seven long NMOS in series holds the pin low (HG) when it is undriven,
and draws at most 1 uA from the driver while it holds LG (own row
gain_low_pin_current at every corner). The benches drive the pin through
1 kohm with a 200 ps edge.

A change of state disturbs the mixer input for up to 1.5 us, the limit
of the mode_dc row (section 5.2). The amplitude settles first, and the
mixer gates then return to their bias as the output DC step decays
through the coupling. The gain register should therefore be written
only when the receiver can discard that interval.

8.4 What the Core Does Not Contain
----------------------------------

The core contains no autotransformer, no ESD devices and no pads. It
contains 113 pF of damped supply decoupling. In HG the worst supply gain
falls at the bond-wire resonance, 0.38 GHz to 0.39 GHz over the
corners. In LG it falls near there (0.40 GHz to 0.42 GHz) at tt and at
the ff corners, and near the low end of the range (1.4 MHz) at the ss
corners.

The ripple current that the decoupling draws returns through vss. Any
inductance between vss and the ground of the antenna source turns part
of that current into a voltage across the single-ended input, which
the amplifier then amplifies, so the supply gain rises above the
figures of section 4. The package and board must therefore join vss to
the antenna's ground with as little inductance as they can.

The followers' p-well junctions to the deep n-well are modelled in the
benches, because Magic does not extract them as devices.

9. Layout
=========

The core is drawn by layout/prance_lna.tcl with the kit's device
generators and measures 560.5 um by 182.8 um. The decoupling bank fills
the west side. The gain stages sit on the south edge with rfin and aux,
the follower pair above them with outp and outn on the north edge, and
the bias network on the east side with iref. RCG and RCS are one
interleaved row of 18 equal res_high_po units with a dummy at each end,
each bias replica stands beside the device that it copies, and the two
followers are mirror images with equal output wiring. The kit's
generator contacts each gate finger at one end, alternating top and
bottom, so the wide CG, CS and follower devices carry a gate strap along
each end, joined at both sides, and each poly finger is fed from one
end. Each cascode row holds its always-on, switched and dump units as
halves placed symmetrically about the row's centre, with a dummy at each
end, and the CS device row holds its two groups as B A B A B. The dump
rail runs beside the cascode rows with its 30 ohm feed and 6.8 pF of
decoupling, and the gain switch stands above the bias network with
gain_low on the east edge beside iref. The power control cell stands
above the gain switch with the wake-up timer, the bias network's
power-down devices and the bypass pairs, and enable enters on the east
edge above gain_low, on metal4. DRC is clean, LVS matches and the LEF
abstract passes the sign-off's lef check (signoff/prance_core.toml).

.. image:: img/prance_lna_layout.png
