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

The row is listed in signoff/pending with its figure. Moving the CS
gain by 0.9 dB to cancel would unbalance the outputs by as much, and
the imbalance at ss_hot (0.74 dB nominal, 1.13 dB at 3 sigma) leaves
no room for it. Bringing canceling and balance together needs the
match itself set again: a CG device sized for 20 mS at 2.4 GHz with
its output conductance counted, and LP chosen again on the extracted
input capacitance. That is not done in this revision.

The planted fault rcs_unit_short (one RCS unit shorted) moves the
ratio to about -1.6 dB, so the row still fails under it, but while the
row misses without the fault the faults check cannot show that it
catches the slip.
