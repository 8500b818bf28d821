=============================================
Gain Step Short by the Line Switch's Drop
=============================================

1. Seen
=======

The first schematic of the gain step gave a step of 11.49 dB at tt
(`signoff sim signoff/prance.toml ac --schematic --at gain_low=0,1`),
against the 12.04 dB that one unit of four should give. The dump line
sat 22 mV below vbcas in LG, and the switched load line as far below it
in HG.

2. Cause
========

Each switched line is fed by a copy of the vbcas mirror through a PMOS
switch. The first switch was 2 um wide and dropped 0.3 V at 100 uA, so
the mirror PMOS behind it had only 0.27 V across it and delivered 92 uA
against the 96 uA of the vbcas mirror. The line's diode then sat lower,
and the always-on unit took more than a quarter of the CG current in LG.

3. Fix
======

The switches are 20 um wide (four fingers). The step is 11.92 dB at tt
(the same ac bench), and the mirror PMOS
keeps 90 mV of saturation margin at ss_hot (headroom bench on the
schematic), the least of any conducting transistor there.
