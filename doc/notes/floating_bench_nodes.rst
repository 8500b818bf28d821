===========================
Bench Nodes with No DC Path
===========================

1. Seen
=======

The first operating points ran through gmin and source stepping and
ended in a transient operating point, with "singular matrix" at the
mixer model's input and, in the sparams bench, at ant.

2. Cause
========

Both nodes were reached only through capacitors: the mixer input
behind its coupling capacitor, and the sparams port behind the 100 pF
source coupling once the 50 ohm source is taken away.

3. Fix
======

The mixer model biases its input through 20 kohm, as a passive mixer
biases its switches, and the sparams bench returns its input port to
ground through 1 Mohm. Neither is visible at 2.4 GHz.
