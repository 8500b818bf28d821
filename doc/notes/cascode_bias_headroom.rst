=============================
Bias PMOS in Triode at ss_hot
=============================

1. Seen
=======

The headroom bench (least vds - vdsat over every biased transistor, at
the operating point) read -5.6 mV at ss_hot and 39 mV at ss_cold, both
in XMP2, the PMOS that feeds the cascode-gate diode (signoff sim of the
headroom bench at each corner, schematic netlist, RC at L = 5.5 um).
Every cascoded device had 250 mV or more to spare at the same corners.

2. Cause
========

XMP2's drain sits at vbcas, which is the diode MN6's gate-source
voltage plus the drop on RC. With RC at L = 5.5 um the cascode gates sat
higher than the CG and CS devices need, and the high poly resistance of
the slow corners raised them further, so XMP2 ran out of drain voltage.

3. Fix
======

RC was shortened to L = 4 um, which lowers vbcas by about 0.1 V. In
the same bench the least margin is then 93 mV (the outp sink at ss_hot)
and 108 mV or more for every other device at every corner. The own row
saturation holds the least margin above 50 mV at every corner.
