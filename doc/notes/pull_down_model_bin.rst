=============================================
Pull-Down Stack Without an Operating Point
=============================================

1. Seen
=======

The first weaker gain_low pull-down was six NMOS of 0.42 um by 20 um in
series, gates on vdd. The pin bench ran at tt, ff_cold and ff_hot, but
at ss_cold and ss_hot ngspice found no operating point: gmin stepping
and source stepping failed and the transient operating point stopped on
a time step too small (`signoff sim signoff/prance.toml pins --schematic`
at each corner). A single device of 0.42 um by 20 um from the pin to
vss failed the same way, while single devices of 8 um, 10 um and 16 um
ran at ss_cold.

2. Cause
========

The failure follows the length of 20 um at the ss corners alone. That
length is at the upper end of the kit's longest model bin for this
device (8 um to 20.2 um), and the cause inside the model was not
found.

3. Fix
======

The stack is seven devices of 17 um. It has an operating point at every
corner and sinks at most 0.84 uA (ff_cold on the schematic).
