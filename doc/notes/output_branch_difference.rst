======================================
Difference Between the Output Branches
======================================

1. Seen
=======

Under mismatch the supply gain at ss_hot spreads with a sigma of about
1.4 dB, and its mean + 3 sigma over 30 samples was -20.40 dB on the
schematic of the gain-step design (`signoff sim signoff/prance.toml psrr
--corner ss_hot --schematic --samples 30`), against -20 dB.

2. Cause
========

The systematic part sits at the bond-wire resonance (355 MHz at ss_hot).
A scratch .ac run of the ss_hot psrr deck at that frequency (not kept)
showed both load nodes follow the supply almost one to one (outcg 1.60 V
and outcs 1.62 V for 1.64 V at vdd), but the followers pass them on
differently: 0.912 on the outp side and 0.935 on the outn side. The
outp follower works from outcg at 1.03 V and its sink has 0.31 V across
it, while the outn side works from outcs at 1.33 V with 0.60 V across
its sink, so the two sinks' output conductances differ.

3. Attempt
==========

Sinks of twice the length (L = 1 um, W = 400 um, with the sink replica
scaled alike) raise their output resistance. On the schematic at ss_hot
the nominal supply gain went from -24.7 dB to -25.7 dB and the mean +
3 sigma from -20.40 dB to -20.77 dB, while the outp sink lost 15 mV of
saturation margin and the sinks doubled in area. In a scratch run of
the same deck, more damping in the decoupling sections (36 ohm each)
lowered the resonance peak, but the worst point then moved to about
4 MHz, where the bias lines set it.

The longer sinks were not taken in this revision, because they change
the follower pair's layout for 0.4 dB at the 3 sigma point. The own
rows supply_gain_3sigma and imbalance_3sigma hold the figures on the
extracted core at every corner.
