* ----------------------------------------------------------------------
* source.spice  --  50 ohm antenna source and its coupling
* ----------------------------------------------------------------------
* The resistor is named rsource because the noise post script reads its
* contribution by that name.

.subckt source50 emf ant
rsource emf ant 50
.ends source50

.subckt source_coupling ant rfin
ccouple ant rfin 100p
.ends source_coupling
