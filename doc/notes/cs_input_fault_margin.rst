=====================================
CS Input Fault Near Its Row
=====================================

1. Seen
=======

The planted fault cs_input_on_rfin wires the CS input to rfin instead
of aux. On the core of the second pass it moves the CG transistor
share of output noise from 0.07 % to 9.52 % at tt, under the cg_share
row's 10 %, so the faults check shows no catch (`signoff run
signoff/prance.toml --release`, revision "CS current ten percent up in
both states"). The same slip raises the noise figure from 3.34 dB to
5.24 dB, over the nf row's 5.0 dB. On the revision before the second
pass the share under the fault was 10.17 %, so the catch was already
within 0.2 % of the row.

2. Attempts
===========

Each attempt was a noise run at tt on a copy with the fault applied,
and none was kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Share under the fault
     - Outcome
   * - The second-pass core as built
     - 9.52 %
     - not caught
   * - LP of 2.3 nH instead of 2.4 nH
     - 10.32 %
     - caught, but S11 in LG falls by about 0.7 dB at 2.0 GHz, so the
       match would be made worse for the fault's sake. Not taken.
   * - CS current back at its first cut (no 10 % trim)
     - 9.83 %
     - not caught, and the HG noise figure rises by 0.04 dB. Not taken.

A higher LP lowers the share further (8.23 % at 2.6 nH, 7.49 % at
2.75 nH).

3. Status
=========

The fault stays in with its row, and stands in signoff/pending as a
listed miss, so a release run fails on it. A second entry,
cs_input_on_rfin_nf, plants the same patch against the nf row and is
caught. The share under the fault depends on every other noise term,
and only a lower noise floor elsewhere would raise it without
weakening the design.
