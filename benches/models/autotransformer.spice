* ----------------------------------------------------------------------
* autotransformer.spice  --  input autotransformer, lumped
* ----------------------------------------------------------------------
* LP runs from rfin to ground and carries the CG bias current, LS from
* the tap (rfin) up to aux. Each winding has Q = 10 at 2.4 GHz as a
* series resistance. vprobe is a DC ammeter for the CG current. vprobe
* and vwinding sit in series with each winding's resistance, and the
* model injects its AC noise test voltages there.
*
* The transformer is placed on the die beside the core's south edge, and
* each tap reaches the core's rfin or aux pin through about 150 um of
* wire, taken as 0.15 nH. An off-die transformer behind bond wires is
* run with tap_henry = 1n.

.param lp_henry   = 2.4n
.param ls_ratio   = 1.5625
.param at_k       = 0.8
.param at_q       = 10
.param at_freq    = 2.4g
.param two_pi     = 6.283185307
.param rp_ohm     = {two_pi*at_freq*lp_henry/at_q}
.param rs_ohm     = {two_pi*at_freq*ls_ratio*lp_henry/at_q}
.param tap_henry  = 0.15n

.subckt autotransformer rfin aux
lwire_tap  rfin    tap       {tap_henry}
lwire_aux  aux     end       {tap_henry}
lprimary   tap     primary   {lp_henry}
vprobe     primary primary_r 0
rprimary   primary_r 0       {rp_ohm}
lsecondary end     secondary {ls_ratio*lp_henry}
vwinding   secondary secondary_r 0
rsecondary secondary_r tap   {rs_ohm}
kcoupling  lprimary lsecondary {at_k}
.ends autotransformer
