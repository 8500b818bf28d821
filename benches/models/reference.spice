* ----------------------------------------------------------------------
* reference.spice  --  100 uA bias reference
* ----------------------------------------------------------------------
* Ideal, from the external supply into iref, as the receiver's central
* reference would deliver it.

.subckt reference vext iref
iref vext iref 100u
.ends reference
