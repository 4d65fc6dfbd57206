# Furlock

Furlock is a 20 MS/s fully differential sample-and-hold for IHP SG13G2. It is
the front end of a monitor ADC on a die whose supplies carry the noise of a
switching serializer core. Bootstrapped NMOS switches sample the input onto
2 pF cap_cmim capacitors with bottom-plate timing. In hold each capacitor is
flipped across a gain-boosted folded-cascode OTA, so the feedback factor stays
near one and no capacitor ratio sets the gain. The OTA has an NMOS-cascode and
a PMOS-cascode booster, each with its own common-mode loop, and a
switched-capacitor CMFB. A cascode bias network fed by a reference current and a
non-overlapping clock generator of sg13g2 standard cells complete the block.
Every device is an sg13_lv MOS, a cap_cmim, an rppd resistor or a kit cell, on
1.2 V.

Full scale is 0.8 Vpp differential at 0.6 V common mode in and out, so half an
LSB at 10 bits is 0.39 mV. The error budget follows the gain-boosting analysis
of Operational Transconductance Amplifier Design for a 16-bit Pipelined ADC
(Proceedings of EnCon2008), section II.

```
  iref --[bias]-- vcmi, vbp vbn vcp vcn       vcm (0.6 V reference)
                                                |
 vinp --[bootstrap p1]-- bp --+       +--[ota]--+-- voutp --+--[bootstrap p2]-- bp
 vinn --[bootstrap p1]-- bn --+       |  folded cascode     |--[bootstrap p2]-- bn
                              |       |  two boosters       |
                        [sampler]-- xp, xn   SC CMFB        +-- voutn
                        Cs, top-plate and reset switches        1 pF each
 clk, run --[clkgen]-- p1e p1 p2 and complements, on dvdd
```

## Results

Figures at the corners of the specification: typical (tt, 1.2 V, 27 C), slow
(ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).
Every figure comes from the `.ci/run` of 2026-12-25 at 11:41 in a fresh clone
(`signoff run signoff/furlock.toml`, verdict SIGNOFF OPEN, and
`signoff run signoff/ota.toml`, verdict SIGNOFF OPEN). In the column source,
"extracted OTA" means that the bench ran the drawn `ota` as extracted by Magic
(capacitance only) with every other block on its schematic. signoff's own table
labels such mixed runs "on the schematic". The model's rows come instead from
`signoff sim signoff/furlock.toml model --corner CORNER` of 2026-12-25 at
12:52, one run at each corner, whose transistor hold run has the extracted OTA.

| row of the specification | limit | worst | where | source | status |
|---|---|---|---|---|---|
| settling, full-scale step against a tenfold hold, typical | at most 0.39 mV | 0.021 mV | typical | extracted OTA | met |
| settling, every corner | at most 0.39 mV | 0.023 mV | fast | extracted OTA | met |
| held output against the sampled input, both polarities (own row) | at most 0.39 mV | 0.041 mV | fast | extracted OTA | met |
| held output common mode against vcm (own row) | at most 10 mV | 3.0 mV | fast | extracted OTA | met |
| power at 20 MS/s | at most 2.5 mW | 0.939 mW | typical | extracted OTA | met |
| OTA DC gain at mid-swing | at least 74 dB | 83.0 dB | fast | extracted OTA | met |
| OTA DC gain, 1.08 V at -40 C and 85 C on ss and ff (own row) | at least 74 dB | 78.5 dB | ss, 1.08 V, 85 C | extracted OTA | met |
| OTA DC gain, 5 mismatch samples a corner (own row) | at least 74 dB | 81.5 dB | slow, sample 4 | extracted OTA | met |
| hold-loop phase margin | at least 60 deg | 83.3 deg | fast | extracted OTA | met |
| hold-loop phase margin, 5 mismatch samples a corner (own row) | at least 60 deg | 83.3 deg | fast, sample 1 | extracted OTA | met |
| OTA common-mode loop margin | at least 45 deg | 93.2 deg | slow | extracted OTA | met |
| NMOS-cascode booster, differential / common mode | at least 45 deg | 75.4 / 75.7 deg | fast | extracted OTA | met |
| NMOS-cascode booster common mode, ff and ss at 1.32 V, -40 C (own row) | at least 45 deg | 69.3 deg | ff, 1.32 V, -40 C | extracted OTA | met |
| PMOS-cascode booster, differential / common mode | at least 45 deg | 61.7 / 60.4 deg | slow / fast | extracted OTA | met |
| booster margins, 5 mismatch samples a corner (own rows) | at least 45 deg | 59.3 deg | slow, sample 1 (PMOS booster) | extracted OTA | met |
| held output 40 cycles after the supplies are in range | at most 0.39 mV | 0.0001 mV | typical | extracted OTA | met |
| ripple, 30 mVpp at 1 MHz, 5 mismatch samples | at most 0.2 mV | 0.025 mV | slow, sample 2 | extracted OTA | met |
| offset, untrimmed, 5 mismatch samples (stretch) | none | -3.0 to 3.6 mV | typical, slow, fast | extracted OTA | measured |
| output noise, .noise plus kT/C estimate | at most 200 uV | 170 uV | fast | extracted OTA | met |
| bootstrapped-switch device stress, input steps in hold and in track | at most 1.4 V | 1.386 V | fast | extracted OTA | met |
| PMOS well forward bias, sampling | at most 0.1 V | 0.090 V | fast | extracted OTA | met |
| PMOS well forward bias, supply ramp (own rows) | at most 0.1 V | 0.049 V | fast | schematic, extracted OTA | met |
| switch on-resistances against their budgets (own rows) | 100 ohm to 50 kohm | within each | slow | schematic | met |
| clock phases, gaps and edges (own rows) | | within each | every corner | schematic | met |
| model's settled error against the transistors' | at most 0.1 mV | 0.032 mV | fast | model, extracted OTA | met |
| model against the transistors 8 ns after the flip switch turns on (own row) | within 20 % | 248 % | typical | model, extracted OTA | not met, pending |
| model SNDR at 9.7 MHz (stretch) | at least 59 dB | 66.7 dB | slow | model | met |
| sequencer bench, reset test, slack and routing | | | | | sequencer not built |

The noise figure is an estimate, because ngspice has no periodic noise
analysis: the hold term is integrated from `.noise` and the sampled term is
2kT/(beta Cs). The full table with every own row (switch on-resistances, phase
gaps, operating points) is written by each run to
`build/signoff/furlock/spec/table.md`.

`make crossings` runs the shortest bench of each block at the sixteen crossings
of ss and ff, 1.08 V and 1.32 V, -40 C and 85 C, and the corner's own and the
opposite passives, on the schematic. Its table is `doc/crossings.rst`, and in
the run of 2026-12-25 every row was met at every crossing.

![Held output](doc/plots/held_output.png)

![OTA open-loop gain](doc/plots/ota_open_loop.png)

The curves are drawn by `make plots` (`tools/plots.py`) from the hold bench at
typical and the open-loop bench at the three corners, with the extracted OTA.

## Layout

The OTA is drawn by `layout/ota.py`, a KLayout script that reads every device
and size from `design/ota.cir` and places the kit's PCells in ten rows mirrored
about the vertical centre line. The input pair is a two-row common-centroid
array of twelve 10 um fingers with dummies at both ends. Each row has its own
substrate or well ties, and the routing gives every net its own Metal3 track
in each channel, with Metal2 risers and Metal4 between channels. The block is
40.6 um by 138.9 um (5638 um2) with 649 fF of extracted wiring. `make layout`
writes `build/layout/ota.gds`.

| check (`signoff run signoff/ota.toml`) | result |
|---|---|
| DRC, the kit's KLayout deck | no errors |
| LVS, Magic and netgen | match |
| open-loop gain, extracted, typical / slow / fast | 83.4 / 83.1 / 83.0 dB |
| LU.b, N+ to substrate tie, `tools/rule_lub.py` | 18.44 um, at most 20 um |
| wide-line spacing margin, `tools/rule_widespace.py` | +0.905 um, M1.e closest |
| planted fault, dummies' sources on the tail node | caught by LVS |

signoff voids the two rule rows, because a command bench must read the
netlist and these read the GDS. They stand in `signoff/pending` with a reason
that starts with `tool:`, and `tests/test_ota_rules.py` holds the built GDS to
both limits in their place.

![OTA layout](doc/plots/ota_layout.png)

## Model

`model/` holds a Python model of the held output. It combines the static
error 1/(1 + beta A0), a two-pole loop with the booster's doublet, slewing at
I_t/C_L,eff, the sampled noise 2kT/(beta Cs) and the hold noise, the tracking
of the input through 50 ohm and the bootstrapped switch, and supply ripple. The `model`
bench runs the block benches at its corner, each in its own folder, and takes
every parameter from them. It then runs the whole circuit through two normal
holds of opposite full scale and compares the settled error, which is the held
output at the end of the hold less the input as the clock falls.

| parameter | block run |
|---|---|
| open-loop gain A0, non-dominant pole | `ota_ac`, gain at 10 Hz and phase at the unity-gain frequency |
| tail current I_t, input-pair gm | the open-loop configuration with a 0 V probe in the tail and the outputs shorted at 1 MHz |
| beta f_u, doublet frequency and spacing | `loops`, hold-loop crossing and mid-band gain, NMOS-cascode booster crossing |
| beta, Cs, hold noise | `noise` |
| on-resistance against level, top-plate and reset switches | `switches` |
| p2 delay after the clock, reset time | `clkgen` |
| flip-switch turn-on after p2 | `bootstrap_block` |
| supply coupling at 1 MHz | the hold configuration of `loops` with ac on avdd |

The effective load is gm/(2 pi f_u), 2.81 pF at typical. The model's start of
settling (p2 delay plus turn-on) lies within 0.14 ns of the transistors' at
every corner.

| corner | settled error, transistors / model | 8 ns after turn-on, transistors / model | SNDR |
|---|---|---|---|
| typical | -0.055 / -0.029 mV | +2.57 / -3.69 mV | 65.4 dB |
| slow | -0.049 / -0.029 mV | +10.04 / -14.17 mV | 66.7 dB |
| fast | -0.062 / -0.030 mV | +0.76 / -0.46 mV | 64.3 dB |

The errors are those of the +0.4 V sample; the -0.4 V sample mirrors them
within 0.22 mV. The transistors overshoot after slewing while the
NMOS-cascode booster recovers from its windup, and the model, built from
small-signal parameters, approaches from below. Three attempts at that row are
in `doc/design_notes.rst`. The SNDR is set by the noise (131 uV at slow,
an estimate from .noise plus kT/C). The differential supply coupling is
-98 dB in these runs, which have no mismatch.

## Open items

`signoff/pending` lists what is open. The start-up bench still drives `run`
from a bench source four cycles after the supplies are up and takes `ready` as
16 cycles later, because the sequencer's flow netlist is not in it yet. The
model's shortened-hold row was not met in three attempts. The two layout rule
rows stand there because signoff cannot judge them.

## Commands

On a fresh machine with the kit tools, from the project folder:

| command | what it does |
|---|---|
| `make` | netlists every schematic, draws the OTA into `build/layout/ota.gds` and runs the hold bench at typical, printing the held-output figures |
| `make test` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `python3 tools/rule_lub.py GDS --top CELL` | prints `lub_distance_um`, the largest distance from N+ active outside NWell to a substrate tie (LU.b, at most 20 um) |
| `python3 tools/rule_widespace.py GDS --top CELL` | prints `widespace_margin_um`, the smallest space beside a wide metal line less its rule (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), negative when violated |

`make bench BENCH=noise CORNER=fast` runs one bench at one corner,
`make plots` redraws the curves in `doc/plots` and `make crossings` rewrites
`doc/crossings.rst`. `make spectrum` runs the model bench at slow and writes
the model's spectrum of a full-scale 9.7 MHz input, 16384 samples, to
`build/model/spectrum_slow.txt` in two columns (frequency, and power in dB of
full scale). Its second step, `python3 -m model.spectrum PARAMETERS OUTPUT`,
reads the `parameters.json` that the bench leaves in its run folder.
`.ci/run` installs what the
tests import and calls `make test`.

`signoff` is a tool that the project needs: it is the project's sign-off
command, installed on the machine and not part of this repository. Only its
last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every failed
item stands in `signoff/pending` with its reason.

## Ports

| port | direction | function |
|---|---|---|
| vinp, vinn | in | differential input, 0.6 V common mode, 0.4 to 0.8 V per side |
| voutp, voutn | out | held output, reset to the common mode in track, 1 pF load per side |
| clk | in | 20 MHz clock on dvdd, high for track |
| run | in | p1e stays high (top plates at vcmi, outputs shorted) while run is low |
| iref | in | 20 uA reference current into the pin |
| vcm | in | 0.6 V output common-mode reference |
| avdd | supply | analog supply, 1.08 to 1.32 V |
| dvdd | supply | clock generator supply, equal to avdd in range |
| vss | supply | ground |

## Simulation cost

One simulated microsecond of the whole circuit at typical costs 65 s on one
core: the hold bench (700 ns, one transient) took 46 s in `signoff sim` at
typical. The start-up bench is stiffer, 142 s a microsecond (355 s for its
2.3 us ramp run and its 0.2 us reference run, `signoff sim` at typical). These
two were timed on the schematic before the OTA was drawn. A whole `signoff run`
simulates about 34 us of the whole circuit (hold 3 x 0.7 us, start-up
3 x 2.5 us, ripple 15 x 1.55 us, bootstrap 0.33 us and again with its planted
fault).

The model bench took 149, 126 and 108 CPU seconds at typical, slow and fast
(`signoff sim` of 2026-12-25, one core a run). Besides its block runs it
simulates 0.25 us of the whole circuit.

`.ci/run` in a fresh clone of 2026-12-25 at 11:41 took 18 min 41 s of wall time
on 8 cores and 133 CPU minutes, with the extracted OTA in every whole-circuit
and small-signal bench, the mismatch samples of the gain and margin rows, and
the OTA's DRC, LVS, extraction and planted fault. That is over the
architecture's budget of 110 CPU minutes, and that run had no model bench,
which adds about 6.4 CPU minutes over its three corners, and no sequencer
benches or flow. On a 2-core machine the present run would take more
than an hour, inside the 120-minute limit but past the 30 minutes that CI aims
at. A whole run on 2 cores has not been timed.

## Repository

| path | contents |
|---|---|
| `design/` | hand-written SPICE source of each block, with the reason for each size |
| `xschem/` | schematics and symbols typed out from `design/` by `tools/spice2sch.py` |
| `spice/sha.spice` | hand-written top level, instances only |
| `layout/` | the script that draws the OTA from the kit's PCells |
| `logic/` | the start-up sequencer in SystemVerilog, its testbench and reset test, and its OpenROAD flow configuration in `logic/flow/` |
| `benches/` | ngspice decks and the scripts of the command benches |
| `model/` | the Python model of errors and noise |
| `tools/` | netlisting, schematic and plot scripts, and the layout measurements `rule_lub.py` (LU.b) and `rule_widespace.py` (wide-line spacing) |
| `tools/verilog2spice.py` | types the sequencer's routed netlist out as a SPICE subcircuit of the kit's standard cells |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, planted faults and test cases |
| `doc/` | design review, design notes, crossings table and plots |
