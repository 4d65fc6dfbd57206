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

Figures from `signoff run signoff/furlock.toml` on the schematic with
estimated wire loads (kind models), on the corners of the specification.
No figure comes from an extracted layout or from the model yet.

RESULTS_TABLE

## Commands

On a fresh machine with the kit tools, from the project folder:

| command | what it does |
|---|---|
| `make` | netlists every schematic and runs the hold bench at typical, printing the held-output figures |
| `make test` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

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

COST_TEXT

## Layout

| path | contents |
|---|---|
| `design/` | hand-written SPICE source of each block, with the reason for each size |
| `xschem/` | schematics and symbols typed out from `design/` by `tools/spice2sch.py` |
| `spice/sha.spice` | hand-written top level, instances only |
| `benches/` | ngspice decks and the scripts of the command benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, planted faults and test cases |
| `doc/` | datasheet, design review and design notes |
