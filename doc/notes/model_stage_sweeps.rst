=========================
Stage Sweeps of the Model
=========================

1. Design
=========

The model takes each stage's weak nonlinearity from DC sweeps of the
core alone, with the stage's input and output held by sources at their
operating points. A fifth-order polynomial in the two voltages gives
the second- and third-order coefficients. Three failures were met on
the way, each on the extracted core at tt.

2. Follower Swept Over a Box
============================

Seen. The first follower sweep held outcg and outp each over +-60 mV.
The fitted third-order coefficients moved by a factor of ten and
changed sign between fits of degree 4, 5 and 6, and the model's IIP3
came out at -6.5 dBm against -1.05 dBm from the two-tone transient.

Cause. Over a box in (outcg, outp) the follower's vgs spans +-120 mV,
while in use it moves by about 13 % of outcg. The polynomial then fits
the far corners of the box, and the cubic along the follower's own path
is a small difference of large coefficients.

Fix. The follower's input is held from its output by a source of its
own, so the sweep is in (vgs, outp) with vgs over +-10 mV and outp over
+-40 mV.

3. Reverse Current of the P-Well Junction
=========================================

Seen. Each follower line of the sweep showed a staircase, the second
difference of the current alternating between -14.5 uA and +16 uA,
while the follower's and the sinks' own drain currents were smooth.

Cause. The kit's p-well to deep n-well diode model, placed at each
output by the bench harness, returns a reverse current that steps by
microamps from one DC point to the next (ngspice also warns that the
model's IKR is too small and is disabled).

Fix. The stage sweeps leave the two junctions out. They carry no DC
current of account. Their capacitance stays in every AC and noise run.

4. Single Points Off the Curve
==============================

Seen. After that, a few single points per stage still sat 8 uA off
lines that were otherwise smooth to 2e-11 A, at the same bias in op as
in dc.

Fix. Each swept line is fitted with one point left out at a time, and
the point farthest off the fit of the others is dropped while it lies
more than 1000 times their scatter, at most three times a line. A line
whose kept points are not smooth to 1e-3 of its span fails the model
run. The tests hold a line with one such point and a line with many.
