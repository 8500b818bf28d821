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

Recovered in the second pass of the gain core. The wider CG device,
the CS current set again for balance, the wider followers and the
shorter output buses bring the HG noise figure to 3.34 dB at tt and
4.17 dB at ff_hot (`signoff run signoff/prance.toml` on the revision
"CS current ten percent up in both states"), within the gain step's
0.15 dB of the figures before it. The CG output node's time constant
is 48.6 ps at tt, where the wider followers added about 2.5 ps, and
the CS padding was set again to match it (design note "Match and
Canceling Brought Together").
