================================
Mismatch Part of the Supply Gain
================================

1. Seen
=======

On the extracted core at ss_hot the supply gain read -25.77 dB
nominally, and 30 mismatch samples gave a mean of -25.51 dB, a sigma of
1.59 dB and a mean + 3 sigma of -20.74 dB against -20 dB (`signoff sim
signoff/prance.toml psrr --corner ss_hot --samples 30`). Every sample
peaked at the bond-wire resonance, 347 MHz to 355 MHz.

Sinks of twice the length at the same current, the first remedy tried
for the mismatch part, made it worse on the extracted core. With
25 fingers of 12 um at L = 1 um the nominal point rose to -24.63 dB and
the mismatch part at 347 MHz grew by a factor of 1.49.

2. Cause
========

The mismatch part was traced in scratch copies of the ss_hot psrr deck
on the extracted netlist, kept only under build/. Each group of fingers
in turn had a 1 mV source put in series with its gates, and each
resistor group was made 1 % longer. Each change of the complex
differential response at 347 MHz was scaled by the kit's mismatch sigma
for that group's area, including the nfet_01v8 length and width
factors. Summed in quadrature the groups give 1.76 dB, and 1.59 dB was
seen over the 30 samples.

The largest contributors at one sigma, ahead of the change, are listed
in the table below.

====================================================  ==========
Group (block, device)                                 dB at 1 σ
====================================================  ==========
CG replica, bias MN8 (4 × 3/0.15)                     -1.50
CG device, cg_stage (24 × 3/0.15)                     +0.58
Reference mirror into the PMOS diode, bias MN3        +0.37
Reference diode, bias MN0                             -0.36
PMOS reference diode, bias MP0                        +0.32
Sink replica, bias MN9 (8/0.5)                        -0.18
CS replica, bias MN1                                  +0.16
CG replica current, bias MP1                          -0.16
Cascode-gate resistor, bias RC                        -0.11
outp follower, sf_buffer M1                           -0.09
outp sink, sf_buffer M2                               +0.03
outn sink and outn follower                           +0.01 each
====================================================  ==========

The followers and sinks carry almost none of it on their own. The bias
errors move outcg, and outp moves with it. At ss_hot outp rests at
0.32 V, and its sink (vdsat 0.21 V) is near the triode edge, where its
output conductance is 0.94 mS against 0.33 mS on the outn side and
rises steeply as outp falls. The follower gain on the outp side then
changes by about 0.25 per volt of outp, and that is where each bias
error reaches the differential output. A longer sink at the same
current has a higher vdsat, so it sits nearer triode and makes the
slope steeper.

3. Fix
======

The followers have 12 fingers of 10 um instead of 10 (W = 120 um).
Their higher gm lowers the slope, and their lower vgs lifts outp by
15 mV at ss_hot. The sinks keep their replica's L = 0.5 um. Each
follower's p-well grows east by 0.96 um, and the bench's junction model
follows its area and perimeter.

The supply gain at ss_hot after the change, from the same command, is
compared below.

=======================  ==========  ==========
Figure                   Before      After
=======================  ==========  ==========
Nominal                  -25.77 dB   -26.89 dB
Mean of 30 samples       -25.51 dB   -26.89 dB
Sigma                    1.59 dB     1.30 dB
Mean + 3 sigma           -20.74 dB   -22.98 dB
=======================  ==========  ==========

In the sensitivity run on the new extraction the mismatch part at 347
MHz falls to 0.81 of its former size. After the change 8 of the 30
samples peak near 6.5 MHz instead of at the resonance, where the bias
lines set the response. The other four corners peak there already, and
their mean + 3 sigma points moved by 0.2 dB to 0.6 dB towards the limit
(ss_cold from -23.99 dB to -23.35 dB). Fourteen fingers gave a sigma of
1.05 dB and -24.18 dB at the 3 sigma point, but they raised tau_cg_ps
at tt from 46.7 ps to 51.9 ps, against 49.2 ps with twelve, and twelve
were kept.
