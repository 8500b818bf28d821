======================================
Bias Network Held a Zero-Current State
======================================

1. Seen
=======

In the first bias network the NMOS branch that feeds the PMOS reference
diode had a cascode whose gate was the cascode-gate line vbcas, and that
line was itself fed by a PMOS mirror of the same diode. At typical the
operating point was correct, but at ss_hot and ff_hot ngspice settled
with vbcas at 0.67 V, iref pulled up to 6 V by the ideal reference and
the CG current at 0.26 mA instead of 2 mA. The gain was -8.8 dB.

2. Cause
========

The cascode gate, the PMOS diode current and the NMOS branch formed a
loop that also holds with almost no current in it, which is a
self-biased loop with a second state.

3. Fix
======

The bias is feed-forward from iref. The reference diode XMN0 and the
mirror XMN3 into the PMOS diode have no cascode, and every branch that
uses vbcas (the CS and CG replicas) hangs below a PMOS mirror output.
With no loop left the network has one operating point, which all five
corners reach.
