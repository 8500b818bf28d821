* ----------------------------------------------------------------------
* pwell.spice  --  follower p-well junction to the deep n-well
* ----------------------------------------------------------------------
* Each follower sits in its own p-well, tied to its source (the output),
* over a deep n-well on vdd. Magic extracts that junction only as a
* small overlap capacitance, so a junction model is placed here from
* each output to vdd, for the drawn p-well (8.16 um by 12.8 um inside
* the n-well ring, with 12 follower fingers: 104.4 um2, 41.9 um).
*
* The kit's own junction (parasitic diode_pw2dn at that area and
* perimeter) carries a series resistance near 1e-11 ohm, and in a
* transient whose outputs move slowly its rounding error read as tens
* of uA on each output: 31.7 uA into vdd with the outputs held at vdd,
* where the junction has no bias, and nothing once its area was made
* negligible. This plain junction stands in for it, fitted to the kit
* junction's capacitance at tt in an AC run at four reverse biases
* (55.6 fF, 48.8 fF, 44.6 fF and 38.6 fF at 0 V, 0.3 V, 0.6 V and
* 1.3 V; the fit gives 55.6 fF, 48.9 fF, 44.7 fF and 38.6 fF). The
* capacitance follows the kit's corner of the p-well to deep n-well
* junction (sw_pw_dnw_cj, 3.824e-4 at tt). The saturation current is
* the kit's js at the drawn area, so the reverse leakage (fA) stays
* far below any current that a bench reads.

.model pwell_junction d (cjo = {55.6e-15*sw_pw_dnw_cj/3.824e-4}
+ vj = 0.6 m = 0.3165 is = 1.5e-15 n = 1.08)

.subckt follower_pwell out vdd
djunction out vdd pwell_junction
.ends follower_pwell
