# Prance

Prance is a balun-free, noise-canceling low-noise amplifier for the 2.4 GHz
receive path of a radio SoC, in SKY130 at 1.8 V. It takes a single-ended
50 ohm antenna input and drives a voltage-mode mixer differentially.

A cascoded common-gate (CG) stage matches the antenna. An autotransformer,
outside the drawn core, is tapped at the CG source: its primary returns the
CG bias current to ground and its secondary steps the input up into a
cascoded common-source (CS) stage. The CG output is in phase with the input
and the CS output is inverted, so the pair is differential. The CG channel
noise appears with opposite signs at the CG source and drain, and the CS
path copies the source voltage with inversion, so that noise cancels at the
differential output while the signal adds. Two source followers in isolated
p-wells drive the mixer.

A static pin, gain_low, selects a low-gain state (LG) for strong signals.
Each cascode is split into identical units, and in LG three of every four
CG units, and half of the CS cascode's current, are steered to a dump rail
of their own instead of the loads. Two of the five CS device units then
carry all of the CS current at a higher overdrive. The gain falls by a
ratio of units (12 dB), the input stays matched, the outputs stay balanced
and the input compression point rises by about 6 dB. The high-gain state
(HG) is the amplifier of the specification.

A second static pin, enable, powers the core down when low. Every mirror
and bias line is then turned off, the core draws only leakage from vdd,
and the reference still sees its load. A timer of kit devices holds the
long bias filters bypassed for about 250 ns after enable rises, so the
amplifier wakes up in either gain state within its budget (design note
"Power-Down and Wake-Up").

```
 antenna ── 50 Ω ── 100 pF ──┬── rfin ──── cg_stage ── outcg ── sf_buffer ── outp ──┐
                             │   LP to vss                                            ├── mixer
                             └── LS ── aux ── cs_stage ── outcs ── sf_buffer ── outn ─┘
                                     (autotransformer, bench model)
          iref ── bias ── vbcg, vbcas, vbsf (RC-filtered)
      gain_low ── gain_switch ── vbsw, vbdump (switched cascode lines), biasa, biasb (CS gate lines)
        enable ── power_control ── ena, enb, chg (power-down and wake-up bypass)
```

## 1. Status

The whole amplifier, with the gain step, is drawn by one Magic script and
signed off on its extraction. DRC is clean, LVS matches, and every binding
row of the specification is met in HG on the extracted core at every
corner, with mismatch where the specification asks for it. Every LG row and
every own row is met at every corner as well. The second pass of the gain
core brought canceling and balance together, put the CS gate bias on
replica lines with no mid-rail switch, and set the output branches again
(design notes "Match and Canceling Brought Together", "CS Gate Lines on
Their Own Replicas" and "Mismatch Part of the Supply Gain").

The core also has a power-down state with a bounded wake-up (design note
"Power-Down and Wake-Up"). In power-down it draws 2.5 nA from vdd at tt
and 0.14 uA at worst (ff_hot), and it wakes up in either gain state with
the amplitude within 0.5 dB in 0.19 us at worst and the mixer gates
within 10 mV in 1.2 us. The drawn core has a LEF abstract, which the
sign-off checks.

`signoff/pending` lists what is not built or not met: the stretch noise
figure (4.18 dB at ff_hot), the HG compression point's stretch row, the
canceling ratio's stretch rows, the planted fault cs_input_on_rfin,
which its cg_share row no longer catches (design note "CS Input Fault
Near Its Row"), and the antenna rules that the sign-off does not run
(Magic's own check stands in and finds no violation). The release run
`signoff run signoff/prance.toml --release` therefore ends in SIGNOFF
FAIL on that fault alone, and every spec row passes in it (the run of
section 2). The datasheet, with both states, is doc/datasheet.rst.

The amplifier has no feedback loop and the bias network is fed forward
from iref with no self-biased loop, so there is no loop stability or
start-up state to show. The stability factor K covers the whole
amplifier from 0.1 to 10 GHz in both states, and the mode-change bench
shows each change of state settling.

## 2. Results

Every figure of this section is from one run, `signoff run
signoff/prance.toml --release` on the revision "README repository table
names the power-down files", whose circuit, layout and benches are those
of "CS input fault patch follows the top cell's follower lines". The
table gives each row on the extracted core at tt and at its worst
corner, in HG and in LG. Mismatch rows are the worst of their samples,
or the mean plus 3 sigma where the row says so. The canceling ratio's
row is binding at tt and a stretch row at the other corners.

| Row | HG, tt | HG, worst | LG, tt | LG, worst | Limit |
|---|---|---|---|---|---|
| S11, worst from 2.0 to 2.8 GHz | -11.2 dB | -10.7 dB (ss_cold) | -11.4 dB | -10.7 dB (ff_cold) | at most -8 dB |
| Gain, rfin to differential output, 2.4 GHz | 19.7 dB | 18.0 dB (ff_hot) | | | at least 15 dB |
| Gain step, HG less LG | 12.07 dB | 11.88 dB (ff_cold) | | | 10.5 dB to 13.5 dB |
| Noise figure at 2.4 GHz, source at 290 K | 3.35 dB | 4.18 dB (ff_hot) | 12.26 dB | 13.65 dB (ff_hot) | at most 5.0 dB (HG), 15 dB (LG) |
| CG transistor share of output noise | 0.08 % | tt only | | | at most 10 % |
| Output imbalance, 10 mismatch samples | 0.39 dB | 0.54 dB (ss_hot) | 0.46 dB | 0.86 dB (ff_cold) | at most 1.5 dB |
| Output imbalance, mean + 3 sigma of 30 samples | 0.62 dB | 0.74 dB (ss_hot) | | | at most 1.5 dB |
| Supply to differential output, 1 MHz to 1 GHz | -25.4 dB | -23.4 dB (ss_cold) | -32.5 dB | -27.6 dB (ss_cold) | at most -20 dB |
| The same, 10 mismatch samples | -24.8 dB | -22.2 dB (ss_hot) | | | at most -20 dB |
| The same, mean + 3 sigma of 30 samples | -24.5 dB | -21.9 dB (ss_hot) | | | at most -20 dB |
| Power from 1.8 V, no signal | 20.8 mW | tt only | 19.5 mW | tt only | at most 22 mW |
| Rollett K, least from 0.1 to 10 GHz | 225 | 206 (ff_cold) | 812 | 726 (ff_cold) | at least 1 |
| Transient tone gain, -30 dBm at 2.4 GHz | 19.7 dB | 18.0 dB (ff_hot) | 7.6 dB | tt only | at least 15 dB (HG) |
| Input 1 dB compression, available power | -10.8 dBm | -13.3 dBm (ss_hot) | -4.9 dBm | -5.5 dBm (ss_hot) | LG at least -8 dBm, HG stretch -10 dBm |
| Mode change, amplitude within 0.5 dB | 79 ns into HG | 99 ns (ss_cold) | 52 ns into LG | 61 ns (ss_hot) | at most 200 ns |
| Mode change, mixer gates within 10 mV | 862 ns into HG | 907 ns (ss_hot) | 871 ns into LG | 918 ns (ss_hot) | at most 1500 ns |
| gain_low current, pin driven high | 0.48 uA | 0.85 uA (ff_cold) | | | at most 1 uA |
| Least vds - vdsat, conducting biased transistors | 177 mV | 94 mV (ss_hot) | 178 mV | 94 mV (ss_hot) | at least 50 mV |
| CG bias current | 2.04 mA | 1.98 to 2.09 mA | | | 1.7 to 2.3 mA |
| Model against transistors, noise figure | 0.015 dB | 0.020 dB (ss_hot) | 0.220 dB | 0.263 dB (ff_cold) | at most 0.5 dB |
| CS path against canceling, model, magnitude | 0.14 dB | 1.32 dB (ff_cold) | 0.79 dB | 2.47 dB (ff_cold) | at most 0.5 dB (tt), stretch elsewhere |
| Noise figure, stretch | 3.35 dB | 4.18 dB (ff_hot), missed | | | at most 4.0 dB |
| IIP3, model, stretch | -0.43 dBm | -2.50 dBm (ss_hot) | | | at least -10 dBm |
| Core area | 102 459 um2 | | | | reported only |

The power-down and wake-up rows follow, in the same form. The wake-up
amplitude runs at tt and at the slowest corner of each state, which the
record of every corner and state names (doc/wakeup.rst).

| Row | HG, tt | HG, worst | LG, tt | LG, worst | Limit |
|---|---|---|---|---|---|
| Power-down current into the vdd pin, end of a 5 us transient | 2.5 nA | 0.14 uA (ff_hot) | 2.1 nA | 0.14 uA (ff_hot) | at most 1 uA at tt, 10 uA at every corner |
| Turn-off, vdd-pin current below 10 uA | 557 ns | 596 ns (ss_hot) | 477 ns | 517 ns (ss_cold) | at most 1000 ns |
| Bias line farthest from vss in power-down | 0.2 uV | 0.5 uV (ff_hot) | 0.1 uV | 0.4 uV (ff_hot) | at most 50 mV |
| Wake-up, amplitude within 0.5 dB | 111 ns | 132 ns (ss_hot) | 160 ns | 192 ns (ss_cold) | at most 1000 ns, goal 500 ns |
| Wake-up, mixer gates within 10 mV | 1171 ns | 1199 ns (ss_cold) | 1108 ns | 1149 ns (ss_cold) | at most 2500 ns |
| enable current, pin driven high | 0.48 uA | 0.85 uA (ff_cold) | | | at most 1 uA |
| Noise figure with the power-down devices | 3.350 dB | tt only | | | at most 3.40 dB, 0.05 dB over the revision before |

The HG column of the mode-change rows gives the change into HG and the LG
column the change into LG. The outputs are close to antiphase: the
nominal phase error in HG is 0.08 to 1.1 degrees over the corners, and
the two output nodes' time constants are within 2.8 ps of each other.
Before the second pass, the sign-off runs recorded for the revision
before it gave a noise figure of 3.39 dB at tt
and 4.28 dB at ff_hot, a canceling ratio of 0.88 dB at tt, S11 of
-9.4 dB and a mean + 3 sigma supply gain of -20.7 dB at ss_hot.

The corner crossings were run on the extracted core (doc/crossings.rst),
so was an off-die transformer with 1 nH in each tap before the gain step
(doc/off_die_transformer.rst), and the model of both states was checked
against the transistors over the whole band and against two-tone
transients at tt and ss_hot before the second pass (doc/model_check.rst).

## 3. Layout

The core is drawn by layout/prance_lna.tcl with the kit's device
generators, in 560.5 um by 182.8 um. The decoupling bank fills the west
side. The gain stages sit on the south edge with rfin and aux, the
follower pair above them with outp and outn on the north edge, and the
bias network on the east with iref. The gain switch stands on the bias
network and carries the switches of the cascode and CS gate lines, with
the gain_low pull-down stack above its row, and gain_low enters on the
east edge beside iref. The power control cell stands above the gain
switch in the same style, a bank of metal3 tracks under one row of small
devices, with the wake-up timer's MIM at its west end. It also carries
the bias network's power-down devices and the bypass pairs, which reach
their lines through the existing channel tracks. enable enters on the
east edge 2.6 um above gain_low, on metal4. The five RCG and eleven RCS units form one
interleaved row with a dummy at each end, each
replica stands beside the device that it copies, and the two followers
are mirror images with equal output wiring.

Each cascode is one row of half units with a dummy at each end, placed
symmetrically about the row centre so that the always-on, switched and
dump groups share one centroid. The CS device units alternate between
its two gate groups in the same way. The dump drains of both stages meet
on a wide metal3 rail, which xcdump and xmdump close to vss beside the
cascode rows. The MIMs of the switched gate lines stand above the gates
of each stage. signoff/prance_core.toml runs DRC, LVS and the ac bench
on the drawn core. The picture below is made by `make layout-png`
(layout/plot_layout.py) and shows the wells, diffusion, poly, metals and
MIM top plates.

![Core layout](doc/img/prance_lna_layout.png)

## 4. Ports

The top cell `prance_lna` (netlist/prance_lna.spice) has these ports. The
DC levels are the range over the five corners in the run of section 2,
on the extracted core.

| Port | Direction | Description |
|---|---|---|
| rfin | input | Antenna input, CG source and autotransformer tap, at ground in DC through LP |
| aux | input | Autotransformer secondary, into the CS coupling capacitor |
| outp | output | Non-inverting output (CG path), rests at 0.34 V to 0.80 V in HG and 0.79 V to 1.14 V in LG |
| outn | output | Inverting output (CS path), rests at 0.52 V to 0.92 V in HG and 0.76 V to 1.11 V in LG |
| iref | input | Reference current of 100 µA, sunk by the bias network |
| gain_low | input | Gain state, 1.8 V CMOS, high for LG, held low (HG) inside when undriven by a pull-down of at most 1 uA |
| enable | input | Power state, 1.8 V CMOS, high to amplify, low for power-down, held low inside when undriven by a pull-down of at most 1 uA |
| vdd | supply | 1.8 V (1.71 V to 1.89 V) |
| vss | ground | Substrate and ground |

The outputs rest 0.11 V to 0.18 V apart in HG, so the mixer must be AC-coupled at
both outputs. The bench's mixer model carries 10 pF of coupling and its own
bias.

The autotransformer is a bench model with LP = 2.4 nH, LS = 1.5625 LP,
k = 0.8 and Q = 10 at 2.4 GHz in each winding, placed on the die beside
the core with 0.15 nH of wiring in each tap. The CG bias replica assumes
the primary's DC resistance of 3.62 ohm. A capacitance of 150 fF is
assumed at rfin and at aux. The followers' p-well junctions to the deep
n-well are not extracted by Magic, so every bench adds a junction model
fitted to the kit's at each output (benches/models/pwell.spice). The
kit's own junction model made slow transients read tens of uA (design
note "Power-Down and Wake-Up").

## 5. Use

The project needs `signoff`, the sign-off command installed on the design
machines, with ngspice, Magic, xschem and the SKY130 kit under `$PDK_ROOT`.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that fails is on the pending list.

Three commands do the set-up and the work:

| Command | What it does |
|---|---|
| `make bench` | Netlists the schematics, draws the core and runs every bench at typical on its extraction (`signoff sim ... --corner tt`) |
| `make antenna` | Runs Magic's antenna check on the drawn core in build/antenna/ and fails on any violation or on a log that it cannot read |
| `make test` | Netlists and draws, runs `make antenna`, writes the LEF abstract (`make lef`, build/lef/prance_lna.lef, which prance_core's lef check reads), runs the pytest suite, prints `signoff/pending` and runs `signoff run` on signoff/prance_core.toml and signoff/prance.toml |

Other targets are run by hand and recorded in doc/: `make crossings`
(the corner crossings, with power-down and wake-up), `make wakeup` (the
wake-up of every corner and state, doc/wakeup.rst), `make off-die` (1 nH taps), `make model-check`
(the model against the transistors over the band and for IIP3),
`make datasheet` and `make layout-png` (the committed plots, from one
`signoff run`) and `make touchstone` (the three-port S-parameters at tt
under build/touchstone/).

`.ci/run` installs the Debian and Python packages that the project uses
(make, patch, numpy, scipy, scikit-rf, pytest, matplotlib) and then runs
`make test`. Every package named by the specification is served by the
registries here, so none was replaced.

## 6. Repository

The repository is laid out as below.

| Path | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols (cg_stage, cs_stage, sf_buffer, bias, gain_switch, power_control), xschemrc |
| netlist/prance_lna.spice | Top cell with the supply decoupling |
| layout/ | prance_lna.tcl, the Magic script of the core, plot_layout.py, antenna.tcl with antenna.py for the antenna check, and lef.tcl for the LEF abstract |
| benches/ | ngspice decks, benches/harness.spice, and benches/models/ for the bench-only models |
| prance/ | Measurements in Python (noise figure, S-parameters, balance, tone fits, saturation margin, power-down and wake-up), the model, the wake-up record, the datasheet plots and the Touchstone export |
| signoff/ | prance.limits.toml (the locked limits), prance.toml, prance_core.toml, pending |
| runs/ | crossings.toml and model_check.toml, run outside CI by `make crossings` and `make model-check` |
| tests/ | pytest, tests/cases/, tests/faults/ (planted faults) |
| doc/ | datasheet.rst, design_review.rst, crossings.rst, wakeup.rst, off_die_transformer.rst, model_check.rst, the design notes in doc/notes/ and the plots in doc/img/ |

The sign-off DRC runs no antenna rules, so `make antenna` stands in with
Magic's own check and the kit's ratios (a sidewall ratio of 400 for
every metal on a gate net without diffusion). tests/cases/antenna_plant.tcl draws a minimum nfet
with 300 um of metal1 on its gate, on which the check must fail.
