=================================================
Prance: 2.4 GHz Noise-Canceling LNA, SKY130, 1.8 V
=================================================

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

.. code-block:: text

    antenna -- 50 ohm -- 100 pF --+-- rfin ---- CG stage -- outcg -- follower -- outp --+
                                  |   LP to vss                                          +-- mixer
                                  +-- LS -- aux -- CS stage -- outcs -- follower -- outn -+
                                    (autotransformer, outside the core)
              iref -- bias -- vbcg, vbcas, vbcs, vbsf (RC-filtered)

2. Ports
========

The top cell prance_lna has the ports below. The DC levels are the range
over the five sign-off corners, on the extracted core.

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
     - Non-inverting output (CG path), rests at 0.32 V to 0.78 V
   * - outn
     - output
     - Inverting output (CS path), rests at 0.59 V to 0.97 V
   * - iref
     - input
     - Reference current of 100 uA, sunk by the bias network
   * - vdd
     - supply
     - 1.8 V nominal
   * - vss
     - ground
     - Substrate and ground

3. Operating Conditions
=======================

The IP is specified over the conditions below. Every figure of section 4
is taken at the five corners that the table's ranges span.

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
   * - Source
     - 50 ohm, AC-coupled by 100 pF
   * - Load at each output
     - The mixer input: 10 pF of coupling with its own bias, 150 fF,
       and 1 kohm in series with 2 pF
   * - Supply feed
     - 1.5 nH and 0.2 ohm of bond wire, 0.5 pF at the pad

The corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot
(1.71 V, 85 C), ff_cold (1.89 V, -40 C) and ff_hot (1.89 V, 85 C).

4. Electrical Characteristics
=============================

The table gives each figure at the five corners as its least (min), its
typical value at tt (typ) and its greatest (max). Every figure is from
``signoff run signoff/prance.toml`` on the revision that carries this
datasheet. "Extracted" figures are the transistors of the extracted
layout, and "model" figures are the model of section 5, built from block
simulations of the extracted layout at the same corner. Figures at
2.4 GHz unless stated. The noise figure always takes the source at 290 K.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Limit
   * - S11, worst from 2.0 to 2.8 GHz
     - -9.7
     - -9.5
     - -9.4
     - dB
     - extracted
     - at most -8
   * - Voltage gain, rfin to outp - outn
     - 17.2
     - 18.8
     - 20.2
     - dB
     - extracted
     - at least 15
   * - Transient tone gain, -30 dBm
     - 17.2
     - 18.8
     - 20.2
     - dB
     - extracted
     - at least 15
   * - Noise figure
     - 2.56
     - 3.39
     - 4.28
     - dB
     - extracted
     - at most 5.0 (stretch 4.0)
   * - CG transistor share of output noise
     -
     - 0.59
     -
     - %
     - extracted
     - at most 10, at tt
   * - Output imbalance, nominal
     - 0.08
     - 0.10
     - 0.74
     - dB
     - extracted
     -
   * - Output imbalance, worst of 10 mismatch samples
     - 0.28
     - 0.36
     - 0.95
     - dB
     - extracted
     - at most 1.5
   * - Phase error from antiphase
     - 4.0
     - 4.4
     - 5.8
     - degrees
     - extracted
     -
   * - Supply to outp - outn, worst from 1 MHz to 1 GHz
     - -37.9
     - -33.8
     - -25.8
     - dB
     - extracted
     - at most -20
   * - The same, worst of 10 mismatch samples
     - -36.2
     - -32.6
     - -24.7
     - dB
     - extracted
     - at most -20
   * - Power from vdd, no signal
     - 18.7
     - 20.6
     - 22.4
     - mW
     - extracted
     - at most 22, at tt
   * - Rollett K, least from 0.1 to 10 GHz
     - 242
     - 252
     - 270
     -
     - extracted
     - at least 1
   * - Edwards-Sinsky mu, least from 0.1 to 10 GHz
     - 1.71
     - 1.94
     - 2.19
     -
     - extracted
     -
   * - CG bias current
     - 2.01
     - 2.07
     - 2.12
     - mA
     - extracted
     -
   * - Loaded step-up to aux
     - 2.31
     - 2.31
     - 2.31
     -
     - extracted
     -
   * - Least vds - vdsat, biased transistors
     - 87
     - 142
     - 148
     - mV
     - extracted
     -
   * - IIP3, per tone of available power
     - 1.8
     - 2.4
     - 3.4
     - dBm
     - model
     - at least -10 (stretch)
   * - Model noise figure against the transistors
     - 0.004
     - 0.009
     - 0.015
     - dB
     - model
     - at most 0.5
   * - CS path over the canceling gain
     - -0.76
     - +0.01
     - +1.17
     - dB
     - model
     - magnitude at most 0.5, at tt
   * - Core area
     -
     - 80 208
     -
     - um2
     - extracted
     - reported only

These figures are for HG. The stretch noise figure of 4.0 dB is met at
every corner except ff_hot, where it is 4.28 dB. Design note "Stretch
Noise Figure at ff_hot" gives the analysis and the attempt to recover it,
and design note "Noise Cost of the Gain Step" the 0.17 dB that the gain
step's layout added. The phase error is nominal, without mismatch. Power
is bounded at tt only, and the 22.4 mW at ff_hot is recorded only.

4.1 Low-Gain State
------------------

The table gives the LG figures on the extracted core from the same run,
with the gain step and the mode-change figures. The LG figures are the
project's own rows, with the plan's budgets as limits.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Gain step, HG less LG, from rfin
     - 11.81
     - 11.98
     - 11.98
     - dB
     - 10.5 to 13.5
   * - LG S11, worst from 2.0 to 2.8 GHz
     - -11.7
     - -11.6
     - -11.3
     - dB
     - at most -8
   * - LG noise figure
     - 10.87
     - 12.46
     - 13.91
     - dB
     - at most 15
   * - LG imbalance, worst of 10 mismatch samples
     - 0.56
     - 0.76
     - 1.06
     - dB
     - at most 1.5
   * - LG supply to outp - outn, worst from 1 MHz to 1 GHz
     - -31.9
     - -31.9
     - -26.4
     - dB
     - at most -20
   * - LG Rollett K, least from 0.1 to 10 GHz
     - 890
     - 932
     - 1020
     -
     - at least 1
   * - LG power from vdd, no signal
     -
     - 20.2
     -
     - mW
     - at most 22, at tt
   * - LG input 1 dB compression, available power
     - -6.71
     - -5.46
     - -4.15
     - dBm
     - at least -8
   * - HG input 1 dB compression, available power
     - -13.10
     - -10.57
     - -8.88
     - dBm
     - stretch, at least -10
   * - Change into LG, amplitude within 0.5 dB
     - 41.6
     - 51.8
     - 59.4
     - ns
     - at most 200
   * - Change into HG, amplitude within 0.5 dB
     - 80.3
     - 113.9
     - 179.2
     - ns
     - at most 200
   * - Mixer gates within 10 mV of their final DC
     - 807
     - 867
     - 952
     - ns
     - at most 1500

The HG compression point is printed against the -10 dBm maximum input of
common 2.4 GHz standards. In HG the output side clips first, and LG is
the state for such signals.

5. Model
========

The model covers HG only. prance/model.py computes the amplifier from block parameters that its
own block simulations give at each corner: the signal transfers of the
CG and CS paths and of the followers, the node impedances, the
transfers into the output from every noise source's node, the drain
noise current of each device alone at its operating point, and each
stage's third-order coefficient from a DC sweep. The noise factor is
the sum of every source's output noise over the source's own, and IIP3
combines each stage's cubic current through its path to the output.
The CG device's cubic current takes the path of its noise, so it
cancels with it.

The table gives each source's share of F - 1 at 2.4 GHz at the typical
corner and at ff_hot, the corner of the highest noise figure, from the
same run.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ff_hot
   * - CS channel
     - 28.0 %
     - 23.7 %
   * - RCG
     - 17.5 %
     - 18.2 %
   * - Followers
     - 15.4 %
     - 19.2 %
   * - Follower current sinks
     - 11.6 %
     - 14.0 %
   * - RCS
     - 7.2 %
     - 7.4 %
   * - Secondary winding loss
     - 6.8 %
     - 5.4 %
   * - Primary winding loss
     - 4.6 %
     - 3.8 %
   * - Cascodes
     - 5.6 %
     - 4.6 %
   * - CS gate bias resistor
     - 2.0 %
     - 1.9 %
   * - CG channel, after canceling
     - 1.1 %
     - 1.6 %
   * - Mixer load and bias lines
     - 0.3 %
     - 0.3 %

The canceling depends on the CS gain. The next table gives the model's
noise figure and imbalance with the CS gain moved by 10% either way at
each corner, from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - NF, CS gain -10%
     - NF, CS gain +10%
     - Imbalance, -10%
     - Imbalance, +10%
   * - tt
     - 3.59 dB
     - 3.21 dB
     - 0.81 dB
     - 0.93 dB
   * - ss_cold
     - 2.71 dB
     - 2.43 dB
     - 0.80 dB
     - 0.95 dB
   * - ss_hot
     - 4.26 dB
     - 3.81 dB
     - 0.18 dB
     - 1.57 dB
   * - ff_cold
     - 2.87 dB
     - 2.58 dB
     - 0.99 dB
     - 0.75 dB
   * - ff_hot
     - 4.52 dB
     - 4.05 dB
     - 1.23 dB
     - 0.51 dB

A stronger CS path lowers the noise figure in the model, because it adds
signal gain ahead of the followers and RCG. The balance sets the CS
gain, so the imbalance row bounds how far it can move.

The model was compared once outside CI with the transistors over the
whole band and for IIP3 (record "Prance LNA: Model Check").

6. Typical Performance Curves
=============================

The curves below are from the same run, at the five corners, made by
``make datasheet`` (prance/datasheet.py). The gain is taken from the
antenna side of the 100 pF coupling, so away from the band it includes
that capacitor's resonance with LP.

.. image:: img/s11_gain.png

.. image:: img/noise_figure.png

.. image:: img/stability.png

.. image:: img/supply_gain.png

7. Application Information
==========================

7.1 Autotransformer
-------------------

The autotransformer is not part of the core. The benches model it with
the values below, and the CG bias replica assumes the primary's DC
resistance.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Primary LP, rfin to vss
     - 2.75 nH
   * - Secondary LS, aux to rfin
     - 1.5625 LP (4.30 nH)
   * - Coupling k
     - 0.8
   * - Q of each winding at 2.4 GHz
     - 10, as series resistance
   * - Primary DC resistance
     - 4.15 ohm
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

7.2 Interfaces
--------------

A capacitance of 150 fF is assumed at rfin (the antenna pad and its ESD)
and at aux (the transformer terminal and its wire). The outputs rest
0.2 V to 0.3 V apart, so the mixer must be AC-coupled at both outputs.
The reference current must be 100 uA from a supply above the iref
level, sunk by the IP.

7.3 Gain State
--------------

gain_low is a static 1.8 V CMOS input, high for LG. An NMOS of about
8 uA holds it low (HG) when undriven. A change of state moves the
outputs' DC: in LG outp rests 0.33 V to 0.48 V higher and outn 0.15 V to
0.20 V higher than in HG over the corners (ac bench, LG from its first
mismatch sample), and the AC-coupled mixer of the benches (10 pF
into 20 kohm with its 2 pF hold capacitor) sees that step decay within
10 mV in under 1 us. The amplitude settles within 0.5 dB of its final
value within 180 ns of the edge at every corner.

7.4 What the Core Does Not Contain
----------------------------------

The core contains no autotransformer, no ESD devices and no pads. It
contains 113 pF of damped supply decoupling. The worst supply gain falls
at the bond-wire resonance, 0.36 GHz to 0.39 GHz over the corners. The followers' p-well junctions
to the deep n-well are modelled in the benches, because Magic does not
extract them as devices.

8. Layout
=========

The core is drawn by layout/prance_lna.tcl with the kit's device
generators and measures 560.5 um by 143.1 um. The decoupling bank fills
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
gain_low on the east edge beside iref. DRC is clean and LVS matches
(signoff/prance_core.toml).

.. image:: img/prance_lna_layout.png
