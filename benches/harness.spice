* ----------------------------------------------------------------------
* harness.spice  --  the amplifier in its bench environment
* ----------------------------------------------------------------------
* Every deck includes this and adds its own external supply source vext
* and its own drive at ant. The core prance_lna comes from signoff, as
* its extracted netlist or, with --schematic, build/netlist/prance_lna.spice.

.include benches/models/source.spice
.include benches/models/pad.spice
.include benches/models/autotransformer.spice
.include benches/models/mixer.spice
.include benches/models/supply.spice
.include benches/models/reference.spice
.include benches/models/pwell.spice
.include benches/models/gain_drive.spice
.include benches/models/enable_drive.spice

xsupply   vext vdd  supply_feed
xref      vext iref reference
xcouple   ant  rfin source_coupling
xpadin    rfin      pad
xpadaux   aux       pad
xat       rfin aux  autotransformer
xgain     gain_low  gain_drive
xenable   enable    enable_drive
xdut      rfin aux outp outn iref gain_low enable vdd 0 prance_lna
xmixp     outp      mixer_input
xmixn     outn      mixer_input
xwellp    outp vdd  follower_pwell
xwelln    outn vdd  follower_pwell
