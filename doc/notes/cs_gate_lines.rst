=====================================
CS Gate Lines on Their Own Replicas
=====================================

1. Design
=========

Each CS gate group has a bias line of its own, which reaches the group
at the far end of its gate resistor (R14 for group A, R15 for group B).
No switch sits on a line. Each line is made by a replica diode, and the
gain state only chooses which PMOS mirror leg feeds that diode. The
switches are PMOS devices at the mirror outputs with their gates on gl
or glb, so each one has the whole of its source voltage as gate drive
(at least 1.05 V at ss_cold) and never works near threshold. The
following table lists the devices of the two lines.

=========== ======================== ====== ==================================
Device      Size                     Cell   Role
=========== ======================== ====== ==================================
XMP10       13 x 3.75 um, L 1 um     switch group A HG leg, 122 uA
XMP11       4 x 5 um, L 0.15 um      switch its switch, on in HG (gate gl)
XMP5        21 x 5 um, L 1 um        bias   group A LG leg, 263 uA
XMP9        8 x 5 um, L 0.15 um      switch its switch, on in LG (gate glb)
XMN10/11    2 x 4 um over 1 x 4 um   bias   group A replica and its cascode
XRF5, XCF5  0.35 x 1.5 um, 30 x 30 um bias  group A filter, output biasa
XMP4        39 x 5 um, L 1 um        bias   group B leg, 488 uA
XMP8        16 x 5 um, L 0.15 um     switch its switch, on in HG (gate gl)
XMN2/1      4 x 4 um over 4 x 4 um   bias   group B replica, beside the CS device
XMN8        1 um, L 0.15 um          switch pulls nbcs to vss in LG (gate gl)
XRF3, XCF3  0.35 x 1.5 um, 30 x 30 um bias  group B filter, output biasb
=========== ======================== ====== ==================================

Group A takes the HG density of the CS device (122 uA for each 4 um
finger) from its HG leg and the LG density (263 uA) from its LG leg, so
one replica serves both states. The HG leg's 3.75 um fingers give that
current from a whole number of fingers (13 fingers of 9.375 uA). Group
B keeps the four-finger replica that stands beside the CS device in the
gain core. The lines' mirror legs that leave the bias cell (nmb, nml)
cross the channel to the gain switch, and the diode nodes (nbcs, nbcsa)
cross back to the filters.

The old vbcs and vbcslg lines, their transmission gates (MP8, MN8, MP9,
MN9, MP10, MN10 and MN11 of the earlier gain switch) and the 22 kohm
filter of vbcslg are gone. The bias currents total 488 uA in HG and
263 uA in LG against 750 uA in both before.

2. Levels
=========

The gate levels stay within 2.2 mV of the old lines at tt and ss_cold
in both states. At ff_hot group A's HG level is 4.8 mV low, because its
one-finger replica and two-finger cascode do not track the CS device
exactly there. The table gives the DC levels on the schematic (scratch
operating points of the harness at each corner, not kept), against
vbcs and vbcslg of the revision before.

======== ============= ============= ============= ============= =============
Corner   vbcs before   biasa, HG     biasb, HG     vbcslg before biasa, LG
======== ============= ============= ============= ============= =============
tt       887.7 mV      887.1 mV      887.0 mV      1002.4 mV     1001.6 mV
ss_cold  936.3 mV      938.5 mV      935.1 mV      1043.8 mV     1042.2 mV
ff_hot   849.9 mV      845.0 mV      849.5 mV      970.3 mV      969.8 mV
======== ============= ============= ============= ============= =============

The switch widths were set by these levels. With switches of half the
width (40 um, 10 um and 20 um) the drop across XMP8 was 0.24 V at tt,
which took the mirror leg's drain voltage down with it, and the HG
levels were 1.0 mV low at tt and 1.7 mV low at ss_cold. The cascode of
the group A replica was tried at one finger (HG level 4.1 mV high at tt,
LG level 14 mV high) and at two fingers of 3 um (LG level 10.8 mV high
at ff_hot). Two fingers of 4 um, as in the old LG replica, were kept.

3. Filters
==========

The gate of each group settles with its gate resistor and coupling
capacitor, so each line's filter is set well below those. The next
table gives each node's time constant at tt, counted from every
capacitor on it: the MIM, the extracted wiring of the line, and on the
gate side the coupling MIM, the gate capacitance of the group and its
wiring. The line resistance is the filter resistor plus the diode's
1/gm.

======== ========================= ============ =======
Node     Resistance                Capacitance  tau
======== ========================= ============ =======
biasa    RF5 2.5 kohm + 0.6 kohm   1.93 pF      6 ns
nga      R14 25.9 kohm             0.85 pF      22 ns
biasb    RF3 2.5 kohm + 0.1 kohm   1.92 pF      5 ns
ngb      R15 17.9 kohm             1.25 pF      22 ns
======== ========================= ============ =======

The resistances are the kit model's nominal head and body values, and
the diodes' 1/gm is an estimate at their currents. The capacitances
are the MIMs' drawn values and the extracted wiring of this revision
(114 fF on biasa, 106 fF on biasb, 55 fF on nga and 73 fF on ngb),
with the gate capacitance of each group.

The filter length was chosen from a tone-free transient of each state
change on the schematic (scratch runs, not kept). The table gives the
time from the gain_low edge until each gate stays within 5 mV of its
final level, into HG, for three lengths of RF3 and RF5.

========= ========== ========== ========== ==========
RF length nga, tt    ngb, tt    nga,       ngb,
                                ss_hot     ss_hot
========= ========== ========== ========== ==========
1.5 um    81 ns      134 ns     105 ns     170 ns
3.5 um    93 ns      156 ns     121 ns     199 ns
7 um      117 ns     201 ns     152 ns     253 ns
========= ========== ========== ========== ==========

Group A's gate, which moves by about 110 mV, comes within 5 mV in
68 ns to 105 ns over the corners with the 1.5 um filters. Group B's
gate swings the whole 0.9 V from vss into HG and needs five of its own
22 ns time constants to come within 5 mV (108 ns at ff_hot to 170 ns at
ss_hot). That tail is set by R15 and C2 in the gain core, and this change
does not touch them. The amplitude reaches 0.5 dB of its final value
well before that. When it does, group B's gate is still about 40 mV
short of its level, and group A's gate, which falls into HG, is still
a few millivolts above its own, which makes up part of the shortfall
(the same scratch transients at tt and ss_cold). The
filters' corner near 30 MHz still puts each line's MIM at about 37 ohm
at 2.4 GHz, against the 16 kohm to 24 kohm of the gate resistors.

4. Mode change
==============

The next table gives `signoff sim signoff/prance.toml modechange
--corner C --samples 0 --at gain_low=G` on the extracted core of this
revision, with the figures of the revision before in parentheses.

======== ================= ================= ================= =================
Corner   Amplitude,        Amplitude,        Gate DC,          Gate DC,
         into HG           into LG           into HG           into LG
======== ================= ================= ================= =================
tt       81 ns (108 ns)    52 ns (52 ns)     867 ns (871 ns)   880 ns (884 ns)
ss_cold  102 ns (195 ns)   61 ns (57 ns)     883 ns (887 ns)   907 ns (911 ns)
ss_hot   99 ns (128 ns)    59 ns (58 ns)     905 ns (908 ns)   928 ns (932 ns)
ff_cold  64 ns (89 ns)     42 ns (42 ns)     809 ns (811 ns)   822 ns (827 ns)
ff_hot   none (83 ns)      42 ns (42 ns)     none (835 ns)     845 ns (849 ns)
======== ================= ================= ================= =================

The change into HG at ff_hot gave no figure. The post script found
xmixp moving by 1.17 mV before the edge, against its 1 mV rest band, in
the first 5 ns of the coarse DC record, where both mixer gates swing
together by about 1.3 mV as the run starts. Read by hand with a 2 mV
rest band, that run's records give 63 ns for the amplitude and 831 ns
for the gate DC. The row itself stays unmeasured at ff_hot.

The figures at tt that the change could move are in the next table, from
`signoff sim signoff/prance.toml ac step noise model function psrr
--corner tt --samples 0 --at gain_low=0,1` on the extracted core (the
revision before from the same benches, except power and supply gain,
which are the release run's).

=========================== ============ ============ ============ ============
Figure at tt                HG before    HG now       LG before    LG now
=========================== ============ ============ ============ ============
Gain                        18.833 dB    18.825 dB    6.853 dB     6.850 dB
Imbalance                   0.100 dB     0.083 dB     0.344 dB     0.343 dB
Phase error                 4.42 deg     4.39 deg     1.55 deg     1.49 deg
Gain step                   11.980 dB    11.975 dB
Noise figure                3.389 dB     3.393 dB     12.461 dB    12.463 dB
Model noise figure error    0.022 dB     0.023 dB     0.208 dB     0.208 dB
Canceling ratio, model      -0.876 dB    -0.895 dB    0.102 dB     0.095 dB
Power                       20.6 mW      20.30 mW     20.2 mW      19.31 mW
Supply gain, worst          -33.8 dB     -32.1 dB     -31.9 dB     -32.0 dB
=========================== ============ ============ ============ ============

The HG noise figure rose by 0.004 dB at tt and by 0.007 dB at ff_hot
(4.291 dB against 4.284 dB). About half of the rise at tt follows the
lower group A level: on the schematic, 1.3% more current in XMP10
lowered the noise figure by 0.002 dB. The LG imbalance over 10
mismatch samples at tt is 0.66 dB at worst.

5. Layout
=========

XMP10, XMP11, XMP9, XMP8 and XMN8 stand in the gain switch's row in
place of the transmission gates, and the group A replica stays there.
XMP4 and XMP5 keep their split halves about XMP0 in the bias row, with
their drains on two tracks of their own. The channel between the gain
and bias cells now carries 16 lines at a 1.4 um pitch, which fills it
up to the vss strap. A first draw put the pull-down stack's vdd bus
across the top ends of XR1 and XR2 and shorted vbsw and vbdump to vdd,
which LVS caught. The band above the row now clears them.

6. gain_low pull-down
=====================

The pull-down that holds HG on an undriven pin sank 12.1 uA at ff_cold
and 7.0 uA at tt with the pin driven high (one NMOS of 0.42 um by 8 um,
pin bench on the schematic). It is now seven such devices of 17 um in
series, gates on vdd, in a band above the gain switch's row with a
substrate tap of its own. Design note "Pull-Down Stack Without an
Operating Point" gives why the devices are not longer. The table gives
`signoff sim signoff/prance.toml pins --samples 0` on the extracted core
at each corner. The undriven level is read with the driver left at vdd
behind 1 Gohm.

======== ================= ================
Corner   Current, driven   Level, undriven
======== ================= ================
tt       0.48 uA           2.7 mV
ss_cold  0.47 uA           2.3 mV
ss_hot   0.30 uA           3.4 mV
ff_cold  0.85 uA           2.0 mV
ff_hot   0.52 uA           3.0 mV
======== ================= ================

7. Later changes
================

The figures above are from the first cut of these lines. Two changes
followed in the same pass. Every CS mirror leg carries ten percent
more, for the CS gain that balances the 30-finger CG device (design
note "Match and Canceling Brought Together"): XMP10 is 13 fingers of
4.125 um (134 uA), XMP5 is 23 fingers (288 uA) and XMP4 is 43 fingers
(538 uA). Group A's replica cascode XMN10 has four fingers instead of
two (design note "Group A Replica Near Triode in LG"). The README gives
the rows of the release run that carries both.
