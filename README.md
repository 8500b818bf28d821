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

```
 antenna ── 50 Ω ── 100 pF ──┬── rfin ──── cg_stage ── outcg ── sf_buffer ── outp ──┐
                             │   LP to vss                                            ├── mixer
                             └── LS ── aux ── cs_stage ── outcs ── sf_buffer ── outn ─┘
                                     (autotransformer, bench model)
          iref ── bias ── vbcg, vbcas, vbcs, vbsf (RC-filtered)
```

## 1. Status

The whole amplifier works on transistors at every corner, as schematics
with estimated wire loads. The core is not drawn yet, and the model and
the datasheet are not written yet. What is not built or not met is listed
in `signoff/pending`, which CI prints.

The amplifier has no feedback loop and the bias network is fed forward
from iref with no self-biased loop, so there is no loop stability or
start-up state to show. The stability factor K covers the whole
amplifier from 0.1 to 10 GHz.

## 2. Results at typical

The figures below are from `signoff run signoff/prance.toml` on this
revision, at tt (1.80 V, 27 °C), on the schematic netlists with estimated
wire loads. None is extracted yet. The imbalance is the worst of 10
fixed-seed mismatch samples.

| Row | Figure at tt | Limit | Source |
|---|---|---|---|
| S11, worst from 2.0 to 2.8 GHz | -12.1 dB | at most -8 dB | schematic |
| Gain, rfin to differential output, 2.4 GHz | 19.6 dB | at least 15 dB | schematic |
| Noise figure at 2.4 GHz, source at 290 K | 3.13 dB | at most 5.0 dB | schematic |
| CG transistor share of output noise | 0.25 % | at most 10 % | schematic |
| Output imbalance, 10 mismatch samples | 0.36 dB | at most 1.5 dB | schematic |
| Supply to differential output, 1 MHz to 1 GHz | -33.9 dB | at most -20 dB | schematic |
| Power from 1.8 V, no signal | 20.0 mW | at most 22 mW | schematic |
| Rollett K, least from 0.1 to 10 GHz | 272 | at least 1 | schematic |
| Transient tone gain, -30 dBm at 2.4 GHz | 19.6 dB | at least 15 dB | schematic |
| Noise figure, stretch | 3.13 dB | at most 4.0 dB | schematic |

The worst corners in the same run are S11 -11.8 dB (ss_cold), gain 17.7 dB
(ff_hot), noise figure 3.99 dB (ff_hot), imbalance 0.75 dB (ff_hot) and
supply gain -24.8 dB (ss_hot), so every binding row and the stretch noise
figure are met on the schematic at every corner.

## 3. Ports

The top cell `prance_lna` (netlist/prance_lna.spice) has these ports. The
DC levels are the range over the five corners in the same run.

| Port | Direction | Description |
|---|---|---|
| rfin | input | Antenna input, CG source and autotransformer tap, at ground in DC through LP |
| aux | input | Autotransformer secondary, into the CS coupling capacitor |
| outp | output | Non-inverting output (CG path), rests at 0.31 V to 0.78 V |
| outn | output | Inverting output (CS path), rests at 0.59 V to 0.97 V |
| iref | input | Reference current of 100 µA, sunk by the bias network |
| vdd | supply | 1.8 V (1.71 V to 1.89 V) |
| vss | ground | Substrate and ground |

The outputs rest 0.2 V to 0.3 V apart, so the mixer must be AC-coupled at
both outputs. The bench's mixer model carries 10 pF of coupling and its own
bias.

The autotransformer is a bench model with LP = 2.75 nH, LS = 1.5625 LP,
k = 0.8 and Q = 10 at 2.4 GHz in each winding. The CG bias replica assumes
the primary's DC resistance of 4.15 ohm. A pad of 150 fF is assumed at both
rfin and aux.

## 4. Use

The project needs `signoff`, the sign-off command installed on the design
machines, with ngspice, xschem and the SKY130 kit under `$PDK_ROOT`. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that fails is on the pending list.

Two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make bench` | Netlists the schematics and runs every bench at typical (`signoff sim ... --corner tt`) |
| `make test` | Netlists the schematics, runs the pytest suite, prints `signoff/pending` and runs `signoff run signoff/prance.toml` |

`.ci/run` installs the Debian and Python packages that the project uses
(make, patch, numpy, scipy, scikit-rf, pytest, matplotlib) and then runs
`make test`. Every package named by the specification is served by the
registries here, so none was replaced.

## 5. Repository

The repository is laid out as below.

| Path | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols (cg_stage, cs_stage, sf_buffer, bias), xschemrc |
| netlist/prance_lna.spice | Top cell with supply decoupling and estimated wire loads |
| benches/ | ngspice decks, benches/harness.spice, and benches/models/ for the bench-only models |
| prance/ | Measurements in Python (noise figure, S-parameters, balance, tone fit) |
| signoff/ | prance.limits.toml (the locked limits), prance.toml, pending |
| runs/ | crossings.toml, the corner crossings run outside CI by `make crossings` |
| tests/ | pytest, tests/cases/, tests/faults/ (planted faults) |
| doc/ | design_review.rst, crossings.rst (the record of the crossing runs) and the design notes in doc/notes/ |
