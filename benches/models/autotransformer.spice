* ----------------------------------------------------------------------
* autotransformer.spice  --  input autotransformer, lumped
* ----------------------------------------------------------------------
* LP runs from rfin to ground and carries the CG bias current, LS from
* the tap (rfin) up to aux. Each winding has Q = 10 at 2.4 GHz as a
* series resistance. vprobe is a DC ammeter for the CG current.

.param lp_henry   = 2.75n
.param ls_ratio   = 1.5625
.param at_k       = 0.8
.param at_q       = 10
.param at_freq    = 2.4g
.param two_pi     = 6.283185307
.param rp_ohm     = {two_pi*at_freq*lp_henry/at_q}
.param rs_ohm     = {two_pi*at_freq*ls_ratio*lp_henry/at_q}

.subckt autotransformer rfin aux
lprimary   rfin    primary   {lp_henry}
vprobe     primary primary_r 0
rprimary   primary_r 0       {rp_ohm}
lsecondary aux     secondary {ls_ratio*lp_henry}
rsecondary secondary rfin    {rs_ohm}
kcoupling  lprimary lsecondary {at_k}
.ends autotransformer
