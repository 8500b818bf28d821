======================================
Follower P-Well Junction in the Layout
======================================

1. Seen
=======

The first follower schematic carried the p-well to deep n-well junction
as an explicit diode (diode_pw2nd, area 300) from each output to vdd.
Magic draws no such device. It extracts the isolated p-well as a net of
its own and gives the junction only an overlap capacitance, so the
explicit diode failed LVS, and without it the extracted netlist would
lose most of the junction's capacitance on outp and outn.

2. Cause
========

The junction belongs to the well structure, not to a drawn device, and
the kit's Magic extraction has no device for it.

3. Fix
======

The diode left the schematic, so LVS compares drawn devices only. Every
bench places the kit's junction model (parasitic diode_pw2dn) from each
output to vdd, with the area and perimeter of the drawn p-well, in
benches/models/pwell.spice. The junction is then in the simulated
netlist on the schematic and on the extraction alike. On the extraction
Magic's overlap capacitance comes on top of it, which is on the safe
side. At 1.3 V of reverse bias the kit model gives about 0.32 fF per
um2 of p-well, where the diode_pw2nd stand-in gave 0.87 fF per um2.
