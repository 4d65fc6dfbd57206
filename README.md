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

Figures on the schematic with estimated wire loads (configuration of kind
models), at the corners of the specification: typical (tt, 1.2 V, 27 C), slow
(ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).
No figure comes from an extracted layout or from the model yet.

| row of the specification | limit | worst | where | status |
|---|---|---|---|---|
| settling, full-scale step against a tenfold hold, typical | at most 0.39 mV | 0.020 mV | typical | met |
| settling, every corner | at most 0.39 mV | 0.025 mV | fast | met |
| held output against the sampled input, both polarities (own row) | at most 0.39 mV | 0.066 mV | slow | met |
| power at 20 MS/s | at most 2.5 mW | 0.874 mW | typical | met |
| OTA DC gain at mid-swing | at least 74 dB | 76.6 dB | slow | met |
| hold-loop phase margin | at least 60 deg | 85.3 deg | fast | met |
| OTA common-mode loop margin | at least 45 deg | 92.3 deg | slow | met |
| NMOS-cascode booster, differential / common mode | at least 45 deg | 61.4 / 49.3 deg | fast | met |
| PMOS-cascode booster, differential / common mode | at least 45 deg | 69.0 / 85.6 deg | slow / fast | met |
| held output 40 cycles after the supplies are in range | at most 0.39 mV | 0.0003 mV | typical | met |
| ripple, 30 mVpp at 1 MHz, 5 mismatch samples | at most 0.2 mV | 0.066 mV | slow, sample 5 | met |
| offset, untrimmed, 5 mismatch samples (stretch) | none | -5.6 to 2.5 mV | typical, slow, fast | measured |
| output noise, .noise plus kT/C estimate | at most 200 uV | 180 uV | fast | met |
| bootstrapped-switch device stress, input steps in hold and in track | at most 1.4 V | 1.385 V | fast | met |
| PMOS well forward bias, sampling | at most 0.1 V | 0.090 V | fast | met |
| PMOS well forward bias, supply ramp (own rows) | at most 0.1 V | 0.067 V | fast | met |
| model against the transistors | at most 0.1 mV | | | model not built |
| model SNDR at 9.7 MHz (stretch) | at least 59 dB | | | model not built |
| sequencer bench, reset test, slack and routing | | | | sequencer not built |

Every figure comes from the `.ci/run` of 2026-12-25 in a fresh clone (its
`signoff run signoff/furlock.toml`, verdict SIGNOFF OPEN) and is a schematic
figure, except the two bootstrapped-switch sampling rows and the noise. The
switch was resized for stress after that run, and those three come from
`signoff sim` runs of the resized circuit, in which the hold, start-up,
supply-ramp and on-resistance rows that were rerun are still met. The noise
figure is an estimate, because ngspice has no periodic noise analysis: the
hold term is integrated from `.noise` and the sampled term is 2kT/(beta Cs).
The full table with every own row (switch on-resistances, phase gaps,
operating points) is written by each run to
`build/signoff/furlock/spec/table.md`.

![Held output](doc/plots/held_output.png)

![OTA open-loop gain](doc/plots/ota_open_loop.png)

The curves are drawn by `make plots` (`tools/plots.py`) from the hold bench at
typical and the open-loop bench at the three corners, on the schematic.

## Open items

`signoff/pending` lists what is not built yet: the behavioural model and its
agreement row, the start-up sequencer with its logic bench, reset test and
flow, the drawn `ota` with the configuration of kind analog that reruns hold,
open-loop gain and the hold-loop margin on the extracted netlist, and the three
planted faults that wait for those parts. Until the sequencer exists, the
start-up bench drives `run` from a bench source four cycles after the supplies
are up and takes `ready` as 16 cycles later.

## Commands

On a fresh machine with the kit tools, from the project folder:

| command | what it does |
|---|---|
| `make` | netlists every schematic and runs the hold bench at typical, printing the held-output figures |
| `make test` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `python3 tools/rule_lub.py GDS --top CELL` | prints `lub_distance_um`, the largest distance from N+ active outside NWell to a substrate tie (LU.b, at most 20 um) |
| `python3 tools/rule_widespace.py GDS --top CELL` | prints `widespace_margin_um`, the smallest space beside a wide metal line less its rule (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), negative when violated |

`make bench BENCH=noise CORNER=fast` runs one bench at one corner and
`make plots` redraws the curves in `doc/plots`. `.ci/run` installs what the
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
2.3 us ramp run and its 0.2 us reference run, `signoff sim` at typical). A whole
`signoff run` simulates about 34 us of the whole circuit (hold 3 x 0.7 us,
start-up 3 x 2.5 us, ripple 15 x 1.55 us, bootstrap 3 x 0.33 us with its
planted fault). The bootstrap bench took 35 s in `signoff sim` at fast.

`.ci/run` in a fresh clone took 8 min 19 s of wall time on 8 cores and 58 CPU
minutes, most of it in the ripple samples and the start-up runs. That is inside
the architecture's budget of 110 CPU minutes. The model, the sequencer and its
flow, the drawn `ota` with its extracted reruns and three more planted faults
are still to come. An estimate of 30 to 40 CPU minutes for them puts the
finished project near 90 to 100 CPU minutes, close to the budget. On a 2-core
machine the present run would take about 30 minutes, the time that CI aims at,
and the finished one about an hour, inside the 120-minute limit. A whole run on
2 cores has not been timed.

## Repository

| path | contents |
|---|---|
| `design/` | hand-written SPICE source of each block, with the reason for each size |
| `xschem/` | schematics and symbols typed out from `design/` by `tools/spice2sch.py` |
| `spice/sha.spice` | hand-written top level, instances only |
| `benches/` | ngspice decks and the scripts of the command benches |
| `tools/` | netlisting, schematic and plot scripts, and the layout measurements `rule_lub.py` (LU.b) and `rule_widespace.py` (wide-line spacing) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, planted faults and test cases |
| `doc/` | datasheet, design review and design notes |
