=====================================
Saturation Bench and the Gain State
=====================================

1. Seen
=======

With the gain step in place the headroom bench read -1041 mV of
saturation margin at tt, and it read the same in both states.

2. Cause
========

The bench judged every transistor that is not a diode, a capacitor or a
dummy. The gain step's inverters and transmission gates work in triode
by design, and the cascode units and mirror that a state turns off have
no current to be saturated with. The bench is a command bench, which
signoff gives a row's `at` parameters only as environment variables, so
its own deck always ran in the harness's default state (HG).

3. Fix
======

Transistors whose gates are on gain_low or on its two phases (gl and glb,
labelled in the layout) are left out, and so is every transistor that
carries less than 1 uA at the operating point. The command benches
write SIGNOFF_GAIN_LOW back into their decks as `.param gain_low`, and a
value other than 0 or 1 fails. Both rules have tests.
