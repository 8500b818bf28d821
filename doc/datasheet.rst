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
     - -11.5
     - -11.3
     - -11.1
     - dB
     - extracted
     - at most -8
   * - Voltage gain, rfin to outp - outn
     - 17.5
     - 19.2
     - 20.7
     - dB
     - extracted
     - at least 15
   * - Transient tone gain, -30 dBm
     - 17.5
     - 19.2
     - 20.7
     - dB
     - extracted
     - at least 15
   * - Noise figure
     - 2.42
     - 3.22
     - 4.10
     - dB
     - extracted
     - at most 5.0 (stretch 4.0)
   * - CG transistor share of output noise
     -
     - 0.37
     -
     - %
     - extracted
     - at most 10, at tt
   * - Output imbalance, nominal
     - 0.23
     - 0.23
     - 0.56
     - dB
     - extracted
     -
   * - Output imbalance, worst of 10 mismatch samples
     - 0.39
     - 0.46
     - 0.81
     - dB
     - extracted
     - at most 1.5
   * - Phase error from antiphase
     - 2.2
     - 2.6
     - 4.1
     - degrees
     - extracted
     -
   * - Supply to outp - outn, worst from 1 MHz to 1 GHz
     - -36.8
     - -32.3
     - -25.6
     - dB
     - extracted
     - at most -20
   * - The same, worst of 10 mismatch samples
     - -35.2
     - -31.0
     - -22.1
     - dB
     - extracted
     - at most -20
   * - Power from vdd, no signal
     - 18.1
     - 20.0
     - 21.8
     - mW
     - extracted
     - at most 22, at tt
   * - Rollett K, least from 0.1 to 10 GHz
     - 260
     - 288
     - 310
     -
     - extracted
     - at least 1
   * - Edwards-Sinsky mu, least from 0.1 to 10 GHz
     - 1.71
     - 1.95
     - 2.25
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
     - 2.27
     - 2.27
     - 2.27
     -
     - extracted
     -
   * - Least vds - vdsat, biased transistors
     - 100
     - 185
     - 185
     - mV
     - extracted
     -
   * - IIP3, per tone of available power
     - 1.6
     - 2.3
     - 3.3
     - dBm
     - model
     - at least -10 (stretch)
   * - Model noise figure against the transistors
     - 0.014
     - 0.020
     - 0.025
     - dB
     - model
     - at most 0.5
   * - CS path over the canceling gain
     - -0.68
     - +0.06
     - +1.27
     - dB
     - model
     - magnitude at most 0.5, at tt
   * - Core area
     -
     - 59 771
     -
     - um2
     - extracted
     - reported only

The stretch noise figure of 4.0 dB is met at every corner except ff_hot,
where it is 4.10 dB. Design note "Stretch Noise Figure at ff_hot" gives
the analysis and the attempt to recover it. The phase error is nominal,
without mismatch. Power is bounded at tt only, and the 21.8 mW at ff_hot
is recorded only.

5. Model
========

prance/model.py computes the amplifier from block parameters that its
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
     - 29.9 %
     - 25.3 %
   * - RCG
     - 18.8 %
     - 19.3 %
   * - Followers
     - 14.6 %
     - 18.5 %
   * - Follower current sinks
     - 11.0 %
     - 13.4 %
   * - RCS
     - 7.3 %
     - 7.5 %
   * - Secondary winding loss
     - 7.0 %
     - 5.6 %
   * - Primary winding loss
     - 5.2 %
     - 4.2 %
   * - Cascodes
     - 3.2 %
     - 2.6 %
   * - CS gate bias resistor
     - 2.1 %
     - 1.9 %
   * - CG channel, after canceling
     - 0.7 %
     - 1.3 %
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
     - 3.39 dB
     - 3.04 dB
     - 1.14 dB
     - 0.60 dB
   * - ss_cold
     - 2.55 dB
     - 2.30 dB
     - 1.20 dB
     - 0.55 dB
   * - ss_hot
     - 3.99 dB
     - 3.57 dB
     - 0.63 dB
     - 1.12 dB
   * - ff_cold
     - 2.75 dB
     - 2.47 dB
     - 1.21 dB
     - 0.53 dB
   * - ff_hot
     - 4.31 dB
     - 3.87 dB
     - 1.48 dB
     - 0.27 dB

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

7.3 What the Core Does Not Contain
----------------------------------

The core contains no autotransformer, no ESD devices and no pads. It
contains 113 pF of damped supply decoupling. The worst supply gain falls
at the bond-wire resonance, 0.36 GHz to 0.39 GHz over the corners. The followers' p-well junctions
to the deep n-well are modelled in the benches, because Magic does not
extract them as devices.

8. Layout
=========

The core is drawn by layout/prance_lna.tcl with the kit's device
generators and measures 453.5 um by 131.8 um. The decoupling bank fills
the west side. The gain stages sit on the south edge with rfin and aux,
the follower pair above them with outp and outn on the north edge, and
the bias network on the east side with iref. RCG and RCS are one
interleaved row of 18 equal res_high_po units with a dummy at each end,
each bias replica stands beside the device that it copies, and the two
followers are mirror images with equal output wiring. The kit's
generator contacts each gate finger at one end, alternating top and
bottom, so the wide CG, CS and follower devices carry a gate strap along
each end, joined at both sides, and each poly finger is fed from one
end. DRC is clean and LVS matches (signoff/prance_core.toml).

.. image:: img/prance_lna_layout.png
