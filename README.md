# Furlock

Furlock is a 20 MS/s fully differential sample-and-hold for IHP SG13G2. It is
the front end of a monitor ADC on a die whose supplies carry the noise of a
switching serializer core. Bootstrapped NMOS switches sample the input onto
2 pF cap_cmim capacitors with bottom-plate timing. In hold each capacitor is
flipped across a gain-boosted folded-cascode OTA, so the feedback factor stays
near one and no capacitor ratio sets the gain. The OTA has an NMOS-cascode and
a PMOS-cascode booster, each with its own common-mode loop, and a
switched-capacitor CMFB, beside which a small continuous-time keeper holds the
output common mode while the clock rests. A cascode bias network fed by a reference current and a
non-overlapping clock generator of sg13g2 standard cells and a start-up
sequencer built by the kit's OpenROAD flow complete the block.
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
 voutp, voutn, vcm --[cmkeep]-- cmc of the ota, its level at rest
 clk, run --[clkgen]-- p1e p1 p2 and complements, on dvdd
 clk, rst_n --[sequencer]-- run, ready
```

The datasheet, `doc/datasheet.rst`, has the ports, operating conditions,
timing, the results at each corner, the error budget with model and
transistors side by side, the curves and the layout.

## Results

Figures at the corners of the specification: typical (tt, 1.2 V, 27 C), slow
(ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).
Every figure comes from the `.ci/run` of 2026-12-27 at 10:07 in a fresh clone
(commit 6ad5334, `signoff run` of each configuration in `signoff/`). The drawn
`ota`, `bootstrap`, `sampler` and `cmkeep` ran as extracted by Magic
(capacitance only) in every bench, with `bias` and `clkgen` on their schematics, which signoff's
own table labels "on the schematic". The datasheet gives every row at each
corner.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| settling, full-scale step against a tenfold hold, typical | at most 0.39 mV | 0.017 mV | typical | extracted blocks | met |
| settling, every corner | at most 0.39 mV | 0.017 mV | typical | extracted blocks | met |
| power at 20 MS/s | at most 2.5 mW | 1.122 mW | typical | extracted blocks | met |
| OTA DC gain at mid-swing | at least 74 dB | 80.8 dB | slow | extracted OTA | met |
| OTA gain at 1.08 V, -40 C and 85 C | at least 74 dB | 76.3 dB | slow, 1.08 V, 85 C | extracted OTA | met |
| hold-loop phase margin | at least 60 deg | 84.7 deg | fast | extracted blocks | met |
| OTA common-mode loop margin | at least 45 deg | 92.6 deg | slow | extracted blocks | met |
| booster margins, nominal and 5 mismatch samples | at least 45 deg | 66.7 deg | slow, PMOS booster, sample 5 | extracted blocks | met |
| held output 40 cycles after the supplies are in range | at most 0.39 mV | 0.0001 mV | typical | extracted blocks, sequencer in Icarus | met |
| ripple, 30 mVpp at 1 MHz, 5 mismatch samples | at most 0.2 mV | 0.029 mV | slow, sample 2 | extracted blocks | met |
| offset, untrimmed, 5 mismatch samples (stretch) | none | -1.1 to 4.5 mV | fast, sample 1 | extracted blocks | measured |
| output noise, .noise plus kT/C with Cs measured | at most 200 uV | 181.5 uV | fast | extracted blocks | met |
| bootstrapped-switch device stress | at most 1.4 V | 1.374 V | fast | extracted blocks | met |
| PMOS well forward bias | at most 0.1 V | 0.046 V | fast | extracted blocks | met |
| switch stress, clock started from rest low on settled supplies (own row) | at most 1.4 V | 1.363 V | fast | extracted blocks | met |
| switch stress, clock started from rest high on settled supplies (own row) | at most 1.4 V | 1.360 V | fast | extracted blocks | met |
| switch stress, rest low with the CMFB node at its rest-high level (own row) | at most 1.4 V | 1.363 V | fast | extracted blocks | met |
| first held output after a rest in track, against the settled one (own row) | at most 0.39 mV | 0.0076 mV | fast | extracted blocks | met |
| switch stress, clock started 3 us after a 1 us supply ramp, rest low / high (own rows) | at most 1.4 V | 1.360 / 1.360 V | fast | extracted blocks | met |
| switch stress, supplies up in 20 ns with the clock running (own row) | at most 1.4 V | 1.362 V | fast | extracted blocks | met |
| model against the transistors, settled error | at most 0.1 mV | 0.028 mV | typical | model and extracted blocks | met |
| model SNDR, 9.7 MHz full scale, slow (stretch) | at least 59 dB | 66.2 dB | slow | model | met |
| held-output HD3, 9.375 MHz full scale, no noise (own row) | at most -70 dBc | -85.7 dBc | slow | extracted blocks | met |
| tracking HD3, 9.6875 MHz, clock stopped in track (own row) | at most -76 dBc | -100.2 dBc | slow | extracted blocks | met |
| model SNDR against the transistors' for that sine (own row) | within 3 dB | 0.19 dB | slow | model and extracted blocks | met |
| switch stress against the plan's budget (own row) | at most 1.35 V | 1.374 V | fast | extracted blocks | unmet |
| folding-node excursion in full-scale holds (own row) | at most 50 mV | 116.6 mV | typical | extracted blocks | unmet |
| NMOS-cascode current in the slew, share (own row) | at least 0.25 | -0.001 | slow | extracted blocks | unmet |
| model against the transistors 8 ns after turn-on (own row) | at most 20 % | 51.8 % | typical | model and extracted blocks | out of reach |
| input switch gate drive in the init cycles (own row) | at least 0.9 avdd | 0.9006 avdd | fast | extracted blocks | met |
| sequencer self-checking bench, failures | 0 | 0 | | Icarus | met |
| sequencer outputs unknown after reset | 0 | 0 | | Icarus | met |
| flow slack, slow / fast corner, 5 % derate | at least 0 ns | 0.385 / 0.097 ns | | routed sequencer | met |
| flow routing violations | 0 | 0 | | routed sequencer | met |

The four planted faults were caught in that run: the bootstrap's transfer PMOS
with its well on avdd, the sampling capacitors at a quarter of their area
(both built with `make netlist layout`, so their block is redrawn), `ready`
one cycle early, and the OTA's input-pair dummies with their sources on the
tail node.

The own rows (crossings kept with `at`, mismatch samples of every loop, switch
on-resistances, clock phases, start-up reference) are in the datasheet. The
noise figure is an estimate, because ngspice has no periodic noise analysis:
the hold term is integrated from `.noise` of the hold configuration from 1 kHz
to 100 GHz, and the sampled term is 2kT/(beta Cs), with beta and Cs measured in
the same run.

`make crossings` runs the shortest bench of each block at the sixteen crossings
of ss and ff, 1.08 V and 1.32 V, -40 C and 85 C, and the corner's own and the
opposite passives, the tracking deck at ss, 1.08 V, 85 C with wcs passives,
where the input switch's on-resistance is highest, and the three switch-stress
benches at the four crossings of ff and 1.32 V. Its table is
`doc/crossings.rst`, rerun on 2026-12-27 with `Mprecharge` in the bootstrap.
Every row is met at each crossing except two listed misses of
`signoff/pending`: the folding node (104.1 to 121.8 mV) and the stress budget
(1.3744 to 1.3938 V against 1.35 V). The steady switch stress reads at most
1.3938 V and the six start-up cases 1.3599 to 1.3827 V at the four stress
crossings, the first hold after a rest in track is within 0.0128 mV, and the
tracking HD3 reads -100.6 dBc at its crossing.

![Held output](doc/plots/held_output.png)

![OTA open-loop gain](doc/plots/ota_open_loop.png)

The curves were drawn by `tools/plots.py` from the run folders of the
`.ci/run` of 2026-12-26 at 02:26: the hold bench at typical, the open-loop
and noise benches at the three corners, the `model_sine` bench at slow and the
model's spectrum from the model bench's parameters at slow, all with the
extracted blocks. `make plots` runs those benches first and then draws them.
`make tables RUN="..."` writes the datasheet's results table and error budget
from the last `make test`.

## Layout

The OTA is drawn by `layout/ota.py`, a KLayout script that reads every device
and size from `design/ota.cir` and places the kit's PCells in ten rows mirrored
about the vertical centre line. The input pair is a two-row common-centroid
array of twelve 10 um fingers with dummies at both ends. Each row has its own
substrate or well ties, and the routing gives every net its own Metal3 track
in each channel, with Metal2 risers and Metal4 between channels. The block is
40.4 um by 165.6 um (6691 um2) with 714 fF of extracted wiring. `make layout`
writes `build/layout/ota.gds`.

| check (`signoff run signoff/ota.toml`, `.ci/run` of 2026-12-26 at 15:43) | result |
|---|---|
| DRC, the kit's KLayout deck | no errors |
| LVS, Magic and netgen | match |
| open-loop gain, extracted, worst corner | 80.8 dB (slow) |
| LU.b, N+ to substrate tie, `tools/rule_lub.py` | 13.81 um, at most 20 um |
| wide-line spacing margin, `tools/rule_widespace.py` | +0.905 um, M1.e closest |
| planted fault, dummies' sources on the tail node | caught by LVS |

signoff voids the two rule rows, because a command bench must read the
netlist and these read the GDS. They stand in `signoff/pending` with a reason
that starts with `tool:`, and `tests/test_ota_rules.py` holds the built GDS to
both limits in their place.

![OTA layout](doc/plots/ota_layout.png)

The sampler and the bootstrapped switch are drawn the same way, by
`layout/sampler.py` and `layout/bootstrap.py`, with the row placer of
`layout/rows.py`. Each script takes every device's size and terminals, body
included, from its source and stops on a device that it does not place. The
sampler holds each Cs as eight 0.25 pF units in a four by four common centroid
inside a ring of dummy units on vss, with the top-plate switches next to the
array and the reset switch and the noise-bandwidth and decoupling capacitors
below them. The bootstrap is drawn once and placed four times; the boost
capacitor, the gate-transfer PMOS in its own well tied to `top`, and the switch
row are stacked, so the gate and top-plate wires each cross one channel.

| check (`signoff run` of the block's configuration, `.ci/run` of 2026-12-27 at 10:07) | sampler | bootstrap |
|---|---|---|
| size | 111.5 um by 219.0 um | 76.2 um by 82.6 um |
| DRC, the kit's KLayout deck | no errors | no errors |
| LVS, Magic and netgen | match | match |
| extracted wiring | 360 fF, of it about 85 fF on each summing node | 191.6 fF, of it 20.6 fF on the gate and 27.4 fF on the top plate, every coupling counted |
| on-resistance, extracted, worst corner | top-plate switch 68 ohm, at most 300 | 60.3 ohm (slow, 85 C), at most 100 |
| LU.b, `tools/rule_lub.py` | 4.64 um | 8.35 um |
| wide-line spacing margin, `tools/rule_widespace.py` | +0.905 um | +0.905 um |

![sampler layout](doc/plots/sampler_layout.png)
![bootstrap layout](doc/plots/bootstrap_layout.png)

The keeper is drawn by `layout/cmkeep.py` in five rows: the two tails, the
two pairs side by side with their vcm devices inside, and the three mirrors,
each output device between the halves of its diode. The NMOS mirror lies
between the two PMOS rows, so each has a well of its own. The block is
27.0 um by 17.0 um with 56 fF of extracted wiring; `signoff run
signoff/cmkeep.toml` of 2026-12-27 passes DRC and LVS, and
`tools/rule_lub.py` reads LU.b at 10.00 um and `tools/rule_widespace.py` a margin of
+10.0 um.

![keeper layout](doc/plots/cmkeep_layout.png)

## Model

`model/` holds a Python model of the held output. It combines the static
error 1/(1 + beta A0), a two-pole loop with the booster's doublet, slewing at
I_t/C_L,eff, the sampled noise 2kT/(beta Cs) and the hold noise, the tracking
of the input through 50 ohm and the bootstrapped switch, and supply ripple.
The `model` bench runs the block benches at its corner, each in its own
folder, and takes every parameter from them. It then runs the whole circuit
through two normal holds of opposite full scale and compares the settled
error, which is the held output at the end of the hold less the input as the
clock falls.

| parameter | block run |
|---|---|
| open-loop gain A0, non-dominant pole | `ota_ac`, gain at 10 Hz and phase at the unity-gain frequency |
| tail current I_t, input-pair gm | the open-loop configuration with a 0 V probe in the tail and the outputs shorted at 1 MHz |
| beta f_u, doublet frequency and spacing | `loops`, hold-loop crossing and mid-band gain, NMOS-cascode booster crossing |
| beta, Cs, hold noise | `noise` |
| on-resistance against level, top-plate and reset switches | `switches`, `sampler_switches` |
| tracking delay against level and slope | the tracking deck (`benches/tracking.sp`), the whole circuit tracking a full-scale 9.6875 MHz sine with the clock stopped in track |
| p2 delay after the clock, reset time | `clkgen` |
| flip-switch turn-on after p2 | `bootstrap_block` |
| supply coupling at 1 MHz | the hold configuration of `loops` with ac on avdd |

The settled errors agree within 0.028 mV at every corner (`.ci/run` of
2026-12-27 at 10:07). Read 8 ns after the flip switch turns on, model and
transistors both approach from below, since the cascodes carry 180 uA and no
longer overshoot after the amplifier slews. The model starts at the flip
switch's conduction onset and meets the shortened-hold row at slow (13.9 %)
but not at typical (51.8 %) or fast (44.1 %), because the transistors lead
the model's settling by about 0.75 ns at typical. Three attempts on the
repaired amplifier are recorded in `doc/attempts/` (the last gave the input
stage the tail node's charge and the cascode's current limit from block runs,
which moved the model further away), and the row stands as out of reach. The
SNDR with noise (66.2 dB at slow) is set by the noise.

The model's tracking term follows the tracking run within 1.6 dB of HD3, and
its top-plate term, fitted to a clocked sampling run, carries the harmonic
that the top-plate switches leave while vcmi moves from sample to sample. For
the 9.375 MHz sine its SNDR without noise is 82.03 dB against the
transistors' 82.23 dB at slow (same `.ci/run`).

The `model_sine` bench runs at slow in CI. It builds the model from the same
block runs, the tracking deck and the sampling deck (a full-scale 8.75 MHz
sine with the clock running for 0.58 us), then runs a coherent full-scale
9.375 MHz sine (15 cycles in 32 samples at 20 MS/s) through the whole circuit
and prints the held output's HD3, SFDR and SNDR, the tracking run's HD3, and
the model's SNDR for the same record, all without noise. It took 1649 CPU
seconds of simulation at slow in the `.ci/run` of 2026-12-27 at 10:07 (692 s
in the `.ci/run` of 2026-12-26 at 15:43; benches have taken about twice as
long on this machine since the evening of 2026-12-26), of which the sampling
deck was about 130 s in that earlier run. The tracking deck costs the model
bench about a minute of CPU at slow. `python3 tools/sines.py` runs
the bench at typical and fast and writes `doc/sines.rst`.

## Sequencer

`logic/sequencer.sv` releases its reset through a two-stage synchroniser,
raises `run` on the fourth rising clock edge after `rst_n` rises and `ready`
sixteen edges later, and drops both at once when `rst_n` is asserted. The
`logic` bench runs a self-checking testbench against a cycle model (1153
checks, with reset mid-count, in hold, back to back and a long run) and a
reset test that counts unknown outputs, both in Icarus. The `flow` bench takes
it through the kit's stock OpenROAD flow with slow and fast Liberty corners
and a 5 % derate in 45 s (`signoff sim` of 2026-12-25), and `make sequencer`
types the routed netlist out as kit cells (`build/sequencer.spice`).

The start-up bench runs that routed netlist in Icarus through d_cosim, on the
kit's cell models, with kit inverters as its pin loads and drivers and 100 ps
bridges, with reset released as the supplies enter their range. The held
outputs are judged from the simulated `ready` on. The routed netlist at
transistor level made the start-up deck cost 282 CPU seconds a simulated
microsecond at typical, against 113 s with a bench source for `run`, so the
d_cosim form was chosen (168 s a microsecond). The three were timed in
`signoff sim` at typical on 2026-12-25 while other simulations shared the
machine. `benches/sequencer_cells.sp` still runs the transistor-level netlist
alone and is kept as a design aid.

## Open items

`signoff/pending` lists what is open, each row with its best figure and its
cause:

- the folding-node excursion in the full-scale holds and the NMOS-cascode
  current in a full-scale slew, which two rounds of amplifier trials did not
  bring within their limits without losing the gain at 1.08 V, the noise or
  the held common mode (design notes);
- the switch stress against the plan's 1.35 V budget (1.3744 V at fast),
  whose repair was taken back out after the clean-clone run (design notes);
- the model's shortened-hold row at typical and fast, out of reach after
  attempts 4, 5 and 6 on the repaired amplifier (`doc/attempts/`);
- the eight layout rule rows that signoff cannot judge, which
  `tests/test_ota_rules.py` holds to their limits on all four drawn blocks.

## Commands

On a fresh machine with the kit tools, from the project folder, `make` runs the main job and `.ci/run` passes the tests:

| command | what it does |
|---|---|
| `make` | netlists every schematic, draws the OTA, the sampler, the bootstrap and the keeper into `build/layout/` and runs the hold bench at typical, printing the held-output figures |
| `.ci/run` | checks the tools, installs the Python packages in `requirements.txt` and runs `make test` |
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
`make sequencer` runs the flow into `build/flow` and writes the
sequencer's netlist of kit cells and its Icarus build for the start-up bench.

`signoff` is a tool that the project needs: it is the project's sign-off
command, installed on the machine and not part of this repository. Only its
last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every failed
item stands in `signoff/pending` with its reason.

## Simulation cost

A `.ci/run` held to two cores (`taskset -c 6,7`), in a fresh clone of commit
b6b3e5e on 2026-12-25 at 23:28, exited 0 after 1 h 28 min of wall time and
159.6 CPU minutes (user and system time of the whole run, 9508 s and 67 s),
with every configuration SIGNOFF OPEN. That commit had the ripple deck
shortened by 200 ns but still at a 50 ps step limit; the 100 ps limit came
after it (design notes, "Clean-clone CI over its CPU budget").

The `.ci/run` whose figures this README gives, in a fresh clone of commit
6ad5334 on 2026-12-27 at 10:07 on 8 cores, exited 0 after 79 min 42 s of wall
time, with every configuration SIGNOFF OPEN and only the rows of
`signoff/pending` open; its CPU time was not taken. That is well over the
30-minute aim. The `.ci/run` of 3a1ca5e at 05:03 the same day took 82 min
31 s. Benches have taken about twice as long on this machine since the
evening of 2026-12-26 (the `model_sine` simulation at slow 1633 CPU seconds
in the run of 05:03 against 692 s at 15:43 that day), and the runs add the
drawn `cmkeep` and the `clock_late` bench, whose two cases took 168 s and
131 s of wall time in a `signoff sim` at fast. A `.ci/run` of 8079ca2, which
changed documents alone after 6ad5334, started at 11:35 and failed when the
`model_sine` bench at slow passed its 30-minute time-out (its sine deck
started 16.5 minutes after the bench, while the other benches shared the
cores); `signoff/furlock.toml` sets `patience = 2` since, which doubles every
tool's time-out, and no whole `.ci/run` has been made with it. The `.ci/run` of 97e41e0,
started at 03:12 the same day while `make crossings` ran six jobs on the same
8 cores, failed on time-outs of the start-up bench at typical, the model
bench at typical and the `model_sine` bench at slow.

The `.ci/run` of commit fb2c8e3 on 2026-12-26 at 15:43 on 8 cores, whose
figures this README gave before, exited 0 after 31 min 9 s of wall
time and 138.7 CPU minutes (8259 s user and 65 s system time), within the
architecture's budget of 160 CPU minutes, with every configuration SIGNOFF
OPEN and only the rows of `signoff/pending` open. It added the `clock_start`
bench (about 140 s at fast) and ran the start-up bench at a 100 ps step limit,
which saves about 250 s a corner (design notes). A confirming `.ci/run` of
commit d729edb, which changed documents alone, started at 16:19 and gave the
same figures, but every bench ran 10 to 25 % slower on the same machine, so it
took 36 min 14 s and 165.9 CPU minutes (9875 s user and 76 s system), over the
budget. The `.ci/run` of commit 1d800b8 on 2026-12-26 at 02:26 took 30 min
21 s and 137.4 CPU minutes. The run before that, on commit 46729e3 with the
stress repair of the bootstrapped switch, failed on the hold bench at slow and
on one ripple sample at slow (design notes, "Stress repair taken back out
after the clean-clone run"), and took 159.6 CPU minutes.

The longest parts are the `furlock` rows: the ripple bench with its 15
mismatch samples, the start-up bench with the sequencer through d_cosim, the
model bench at each corner and the `model_sine` bench at slow (its block runs,
the tracking run, the 0.58 us sampling run and the 1.8 us sine).

## Repository

| path | contents |
|---|---|
| `design/` | hand-written SPICE source of each block, with the reason for each size |
| `xschem/` | schematics and symbols typed out from `design/` by `tools/spice2sch.py` |
| `spice/sha.spice` | hand-written top level, instances only |
| `layout/` | the scripts that draw the OTA, the sampler, the bootstrap and the keeper from the kit's PCells, with their shared row placer `rows.py` |
| `logic/` | the start-up sequencer in SystemVerilog, its testbench and reset test, and its OpenROAD flow configuration in `logic/flow/` |
| `benches/` | ngspice decks and the scripts of the command benches |
| `model/` | the Python model of errors and noise |
| `tools/` | netlisting, schematic and plot scripts, and the layout measurements `rule_lub.py` (LU.b) and `rule_widespace.py` (wide-line spacing) |
| `tools/verilog2spice.py` | types the sequencer's routed netlist out as a SPICE subcircuit of the kit's standard cells |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, planted faults and test cases |
| `doc/` | datasheet, design review, design notes, attempts of the unmet row, crossings table and plots |
