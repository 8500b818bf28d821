===================================
Open Body Pin on an Added Load Unit
===================================

1. Seen
=======

After a thirteenth RCS unit was added to the CS schematic, every run of
the ac, noise and sparams benches reported a singular matrix at
xdut.xcs.net1, fell through gmin and source stepping to a transient
operating point and did not finish within ten minutes.

2. Cause
========

The new unit's body label was placed without the short wire that joins
it to the resistor's body pin in this schematic, so the body pin became
a net of its own with no DC path.

3. Fix
======

The wire was added, and the netlist was compared unit by unit with the
other twelve. A netlist line with a net named netN on a body pin is the
sign of this slip.
