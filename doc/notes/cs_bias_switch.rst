====================================
CS Gate Bias Switch Slow at ss_cold
====================================

1. Design
=========

Each CS gate group takes its bias at the far end of its gate resistor
from a transmission gate in the gain switch. In HG both groups take
vbcs, group A through MN8 and MP8 and group B through MN10 and MP10. In
LG group A takes vbcslg and group B is pulled to vss. The switches sit
on DC lines, so a gate should settle with its resistor and coupling
capacitor (about 17 ns for group B).

2. Seen
=======

On the extracted core the change into HG at ss_cold took 650 ns to bring
the differential amplitude within 0.5 dB of the steady HG amplitude, and
the xmixn gate took 1363 ns to return within 10 mV of its rest level
(the mode-change deck with a 1.2 us tone record, a scratch run not
kept). The mode-change bench itself refuses that run, because its
300 ns record ends 1.1 dB short of the steady amplitude. Every other corner and state
settled within 162 ns and 932 ns.

A scratch DC transient of the same change showed group B's gate at
0.81 V 200 ns after the edge and at 0.92 V after 1.5 us, against 0.94 V
of vbcs, and group A's gate 40 mV short of vbcs at 200 ns. The vbcs line
itself was back within 3 mV after 200 ns.

3. Cause
========

At ss_cold the supply is 1.71 V and vbcs is 0.94 V. The NMOS of each
switch has 0.77 V of gate drive against a threshold raised by 0.94 V of
source-body bias, and the PMOS has 0.94 V against a threshold raised by
0.77 V of well bias, so both work in weak inversion. Their current then
saturates within a few tens of millivolts, and the last 150 mV of group
B's swing is a slew of 1.1 pF at that current. The table gives the
small-signal resistance of the 2 um switch pair with both ends at
0.94 V (a scratch DC sweep of the two kit devices, not kept).

======== ================
Corner   Resistance (kohm)
======== ================
tt       12
ss_cold  352
ss_hot   14
ff_cold  5.3
ff_hot   3.0
======== ================

4. Fix
======

MP8 and MP10 are 200 um wide (40 fingers of 5 um), against 2 um. The
PMOS carries the switch at ss_cold, and its weak-inversion current grows
with its width. The next table gives the change into HG at ss_cold on
the schematic for several widths (the mode-change deck with a 700 ns
tone record, scratch runs not kept). A 300 um pair does not fit the
gain switch's row.

=========== ===========================
PMOS width  Amplitude settling (ns)
=========== ===========================
2 um        475
100 um      207
200 um      174
300 um      163
=========== ===========================

On the extracted core the rows are met at every corner. The next table
gives `signoff sim signoff/prance.toml modechange --corner C --at
gain_low=G` for each corner and state of this revision.

======== =========== =========== =========== ===========
Corner   Amplitude,  Amplitude,  Gate DC,    Gate DC,
         into HG     into LG     into HG     into LG
======== =========== =========== =========== ===========
tt       108 ns      52 ns       871 ns      884 ns
ss_cold  195 ns      57 ns       887 ns      911 ns
ss_hot   128 ns      58 ns       908 ns      932 ns
ff_cold  89 ns       42 ns       811 ns      827 ns
ff_hot   83 ns       42 ns       835 ns      849 ns
======== =========== =========== =========== ===========

The wider PMOS costs nothing measurable elsewhere. The HG noise figure
is 3.389 dB at tt and 4.284 dB at ff_hot, against 3.389 dB and 4.281 dB
before, and the tt gain is 18.83 dB in both (`signoff sim
signoff/prance.toml noise ac --corner tt`, and noise at ff_hot). The
core area is unchanged at 80 208 um2, since the switch row had room, and
DRC, LVS and the antenna check pass. The 0.6 pF of gate added to gl
delays the switched load line by about 1.5 ns at ss_cold on the
schematic, and the kick at rfin stays at 1.1 mV.

5. Margin
=========

The change into HG at ss_cold meets the 200 ns limit by 5 ns, and the
crossings were not run. The low-threshold PMOS of the kit
(pfet_01v8_lvt, 2 um by 0.35 um) in MP8 and MP10 settled in 154 ns on
the schematic against 174 ns for the 200 um device, with 0.01 dB of
noise figure at tt on the schematic, and is the next step where more
margin is needed.
It changes the device type and the layout's implant, so it was not
made. Behind the switch, the switched cascode line takes about 80 ns to come
within 2 mV of its level at ss_cold on the schematic, so it is the next
element to look at.

6. Replaced
===========

The transmission gates are gone. Each CS gate group now has its own
replica line, switched at the PMOS mirror outputs and pulled down at
vss, so no switch passes a mid-rail level. Design note "CS Gate Lines
on Their Own Replicas" gives the lines and their mode-change figures.
