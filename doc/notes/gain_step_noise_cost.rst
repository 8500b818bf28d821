============================
Noise Cost of the Gain Step
============================

1. Seen
=======

On the extracted core the HG noise figure at 2.4 GHz is 3.39 dB at tt
and 4.28 dB at ff_hot (`signoff run signoff/prance.toml` on the
revision that carries the gain step), against 3.22 dB and 4.10 dB before
it. The plan allows the gain step's devices 0.15 dB at every corner. On
the schematic the cost is 0.01 dB at tt (3.19 dB against 3.18 dB).

2. Cause
========

The cost comes with the layout. The CG output node's time constant on
the ac bench rose from 37.9 ps to 46.7 ps at tt and the CS node's from
31.7 ps to 36.1 ps, because the load units' drains are spread over a
row of 14 halves and the dump rail runs beside them. The gain from the
input node fell from 19.2 dB to 18.8 dB, which raises every term behind
the gain stages. The off dump units also load the cascode source nodes,
and the model's cascode share of F - 1 rose from 3.2 % to 5.6 % at tt.

3. Status
=========

Not recovered in this revision, and listed in signoff/pending. A
shorter strap from the load units to the followers, and the CS padding
set again for the new CG time constant, are the next steps.
