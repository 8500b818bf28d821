===================================
Canceling Ratio Read From the Model
===================================

1. Seen
=======

The model composed from block simulations reads a canceling ratio of
-0.88 dB at tt in HG (the CS path 0.88 dB weaker than the path that
cancels the CG channel noise), where the earlier model read 0.005 dB.
The own row cancel_error holds the magnitude to 0.5 dB at tt, so it is
missed. The whole amplifier, injected at rfin and at the CG device's
drain node in the same model run, gives -0.95 dB as a cross-check
(`signoff sim signoff/prance.toml model --corner tt` on the gain-step
revision). At ss_hot the two read -1.29 dB and -1.36 dB.

2. Cause
========

The CS gain is set for balance at 2.4 GHz, and canceling coincides
with balance only when (gm + gmb) ZS = 1. On the extracted core the CG
stage's transconductance at 2.4 GHz is 22.7 mS, not 20 mS, and
through the CG device's output conductance a current into its drain
node moves rfin by about 2 V per amp, which the CS path then
amplifies. Both move the canceling point away
from balance by about 0.9 dB at tt. The earlier model took the
device's own gm + gmb at its operating point (21.9 mS) and left the
output conductance out, so its ratio came out near zero while its
noise terms, taken from the whole amplifier's own transfers, were
right.

The transistors do not contradict the new figure. The CG channel's
share of the output noise is 0.59 % at tt on the extracted core, and
the new model, at its ratio of -0.88 dB, reads 0.6 %.

3. Status
=========

Resolved in the second pass of the gain core. The CG device was widened
to 30 fingers at the same current and LP set again to 2.4 nH, so that
the CG path's gain meets the canceling gain, and the CS gain was set
for balance again. The ratio now reads 0.18 dB at tt and the planted
fault rcs_unit_short is caught (design note "Match and Canceling
Brought Together").
