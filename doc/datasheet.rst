Furlock sample-and-hold
=======================

Furlock is a 20 MS/s fully differential sample-and-hold for IHP SG13G2, the
front end of a monitor ADC on a die whose supplies carry the noise of a
switching serializer core. It settles to half an LSB at 10 bits on a 0.8 Vpp
differential full scale.

Bootstrapped NMOS switches sample the input onto 2 pF cap_cmim capacitors with
bottom-plate timing. In hold each capacitor is flipped across a gain-boosted
folded-cascode OTA by a second bootstrapped switch, so the feedback factor is
close to one (0.94 measured) and no capacitor ratio sets the gain. The OTA has
a PMOS input pair, an NMOS-cascode and a PMOS-cascode booster, each with its
own common-mode loop, and a switched-capacitor CMFB that is refreshed in track
against a replica of its reference, with a small continuous-time keeper that
holds its control node while the clock rests. A cascode bias network fed by a 20 uA
reference current, a non-overlapping clock generator of sg13g2 standard cells
and a start-up sequencer built by the kit's OpenROAD flow complete the block.
Every analog device is an sg13_lv MOS, a cap_cmim or an rppd resistor on
1.2 V.

The error budget follows the gain-boosting analysis of Operational
Transconductance Amplifier Design for a 16-bit Pipelined ADC (Proceedings of
EnCon2008), section II.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Block
     - Source
     - Contents
   * - ``sha``
     - SPICE
     - top level, instances only
   * - ``ota``
     - xschem, drawn
     - folded cascode, two boosters, switched-capacitor CMFB
   * - ``bootstrap``
     - xschem, drawn
     - constant-Vgs NMOS switch after Abo and Gray, placed four times (input
       switches on p1, flip switches on p2)
   * - ``sampler``
     - xschem, drawn
     - sampling capacitors, top-plate and output reset switches, noise-bandwidth
       capacitors, vcm and vcmi decoupling
   * - ``cmkeep``
     - xschem, drawn
     - keeper of the CMFB node ``cmc``: two NMOS pairs compare each output with
       vcm, and an eighth of the difference of their currents goes into
       ``cmc``, so the output common mode has a dc level while the clock rests
   * - ``bias``
     - xschem
     - cascode bias from iref, vcmi replica, decoupling
   * - ``clkgen``
     - xschem
     - non-overlapping phases p1e, p1, p2 and complements from sg13g2 cells
   * - ``sequencer``
     - SystemVerilog
     - reset synchroniser, init counter, run and ready

Ports
-----

The analog top level ``sha`` has the ports below. The sequencer is a block of
its own beside it, whose ``run`` drives the port of the same name and whose
``ready`` marks the held outputs as valid.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - vinp, vinn
     - in
     - differential input, 0.6 V common mode, 0.4 to 0.8 V per side
   * - voutp, voutn
     - out
     - held output, reset to the common mode in track, 1 pF load per side
   * - clk
     - in
     - 20 MHz clock on dvdd, high for track
   * - run
     - in
     - p1e stays high (top plates at vcmi, outputs shorted) while run is low
   * - iref
     - in
     - 20 uA reference current into the pin
   * - vcm
     - in
     - 0.6 V output common-mode reference
   * - avdd
     - supply
     - analog supply
   * - dvdd
     - supply
     - supply of the clock generator and the sequencer, equal to avdd in range
   * - vss
     - supply
     - ground

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Sequencer port
     - Direction
     - Function
   * - clk
     - in
     - the same clock
   * - rst_n
     - in
     - reset, active low, asserted asynchronously
   * - run
     - out
     - to ``sha``
   * - ready
     - out
     - held outputs are valid from the first rising clock edge after ready,
       and after a rest of the clock in track from the first rising edge after
       it starts again (0.0076 mV off at the first hold, ``restart_error`` at
       fast, ``.ci/run`` of 2026-12-27 at 10:07; 0.0026 to 0.0128 mV at the
       four ff, 1.32 V crossings)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Typical
     - Slow
     - Fast
   * - Process (MOS, passives)
     - tt
     - ss, wcs
     - ff, bcs
   * - Supply avdd and dvdd
     - 1.2 V
     - 1.08 V
     - 1.32 V
   * - Temperature
     - 27 C
     - -40 C
     - 85 C
   * - Clock
     - 20 MHz, 100 ps edges
     -
     -
   * - Input source
     - 50 ohm per side
     -
     -
   * - Output load
     - 1 pF per side
     -
     -

Every crossing of 1.08 V and 1.32 V, -40 C and 85 C, ss and ff, with the
corner's own and the opposite passives was run once by ``make crossings``
(``doc/crossings.rst``). The rows missed there are listed under
Verification.

Timing
------

The clock is high for track. The clock generator derives three phases on dvdd.

.. list-table::
   :header-rows: 1
   :widths: 10 14 36 40

   * - Phase
     - High in
     - Drives
     - Timing
   * - p1e
     - track
     - top-plate and output reset switches
     - falls at least 0.15 ns before p1
   * - p1
     - track
     - input switches, CMFB refresh
     - falls at least 0.3 ns before p2 rises
   * - p2
     - hold
     - flip switches, CMFB share
     - rises at most 1 ns after p1 falls, falls at least 0.3 ns before p1e
       and p1 rise

The held output is read at the rising clock edge that ends the hold. While
``run`` is low p1e stays high, so the top plates sit at vcmi and the outputs
are shorted, while p1 and p2 keep the bootstrap and CMFB capacitors refreshed.
The sequencer releases its reset through a two-stage synchroniser and raises
``run`` on the fourth rising clock edge after ``rst_n`` rises, the
synchroniser's two included, and ``ready`` sixteen edges after ``run``, both on
the rising clock edge that starts track. An asserted reset drops both at once
and loses only the sample in progress.

Performance
-----------

The table gives the worst value of each row at each corner, from the
``.ci/run`` of 2026-12-27 at 10:07 in a fresh clone (commit 6ad5334,
``signoff run signoff/furlock.toml``). Rows with mismatch samples give the worst
sample, and rows kept at crossings of the ranges (``at``) give the worst crossing. The
source says what was simulated. "Extracted OTA" means the drawn ``ota`` as
extracted by Magic (capacitance only) with every other block on its schematic,
which signoff's own table labels "on the schematic". Noise is an estimate from
``.noise`` plus kT/C, with the hold term integrated from 1 kHz to 100 GHz,
because ngspice has no periodic noise analysis. Switch stress is read on every
device of the four bootstrapped switches in steady operation with full-scale
steps, and from t = 0 with no preset charge in six start-up cases: from the
operating point on settled supplies with the clock at rest low and then
started, the same with the clock at rest high, the rest low again with the
CMFB node held until t = 0 at its level of the rest-high operating point,
with every node at 0 V and the supplies up in 20 ns while the clock runs, and
with every node at 0 V, the supplies up over 1 us with the clock at rest low
or high and the clock started 3 us later.

.. include:: results.rst

Error budget
------------

The model in ``model/`` follows the gain-boosting analysis of the paper named
above: the static error 1/(1 + beta A0), two-pole settling with the booster's
doublet, slewing at I_t/C_L,eff, the sampled noise 2kT/(beta Cs), the hold
noise, the tracking of the input through 50 ohm and the bootstrapped switch's
on-resistance against level, the top-plate level in track, and the supply
coupling of the held output. The ``model`` bench takes every parameter from
block runs at its own corner and compares the model with a transistor hold
run of the whole circuit. The
settled error is the held output at the end of the hold less the sampled
input.

.. include:: error_budget.rst

The settled errors of model and transistors agree within 0.028 mV at every
corner (row ``model_agreement``, at most 0.1 mV). Read 8 ns after the flip
switch turns on, both approach the held value from below, and the model,
which starts at the flip switch's conduction onset, is within 13.9 % of the
transistors at slow but 51.8 % at typical and 44.1 % at fast, where the
transistors lead the model's settling by about 0.75 ns. That row is out of
reach after three attempts on the repaired amplifier and listed (see below).
Figures in this section come from the ``.ci/run`` of 2026-12-27 at 10:07 with the drawn ota,
bootstrap, sampler and cmkeep extracted.

At 9.7 MHz the terms compare as below for a coherent full-scale sine at the
slow corner, no noise in either (``model_sine`` bench in the ``.ci/run`` of
2026-12-27 at 10:07, ota, bootstrap, sampler and cmkeep extracted). The
tracking term is fitted to the tracking run (9.6875 MHz, clock stopped in
track) against level and slope, and the top-plate term below to the sampling
run of the same bench.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - Term, slow corner
     - Model
     - Transistors
     - Unit
   * - HD3 of the tracking alone, 9.6875 MHz
     - -101.8
     - -100.2
     - dBc
   * - HD3 across Cs at the sampling instants, 9.375 MHz
     - -82.0
     - -81.1
     - dBc
   * - HD3 of the held output, 9.375 MHz
     - -82.0
     - -85.7
     - dBc
   * - SNDR of the held output, no noise
     - 82.0
     - 82.2
     - dB
   * - SNDR of the held output, no noise, without the top-plate term
     - 102.1
     -
     - dB
   * - SNDR of the held output with noise, 9.7 MHz (``model`` bench)
     - 66.2
     -
     - dB

Top-plate term
~~~~~~~~~~~~~~

The held output's third harmonic is set in track, on the top plates. While
the clock runs, vcmi, and the top plates with it, moves from sample to sample,
because each track phase starts with a kick that the top plates bring from the
previous hold and the bottom plates from their step to the input. The
top-plate switches have little overdrive at slow, so their resistance follows
that level, and the differential current at the input's slope leaves the
harmonic in the charge sampled. The bottom plates' kick reaches vcmi through
the sampling capacitors (4 pF on both sides) and is shared with the 6 pF of
``Cdecouple_cmi``, which keeps it small enough that the replica diode
responds nearly linearly. The tracking run, with the clock
stopped, does not see it. The model (``model/sampling.py``) takes the top-plate level
in track at the k-th sampling instant as

    x[k] = c + a x[k-1] + b_s (u[k] - v[k-1])^2 + b_h v[k-1]^2

where v is the differential input at the sampling instants and u the input
where the track phase starts, and both sides' tracking delay rises by
k_x (x[k] - mean x). The sampling run (``benches/sampling.sp``) drives a
full-scale 8.75 MHz sine through the whole circuit with the clock running and
reads, for 11 cycles, the top-plate common mode 0.5 ns before p1e falls and
the charge left on Cs 0.5 ns after, against the input at that instant. The
charge is read as the voltage across Cs less (1/beta - 1) times the top
plates' differential voltage. The fit at slow (same run) is given below. At
typical and fast the model's SNDR for the same sine is 4.66 and 5.18 dB
above the transistors' (table of Sine runs, 2026-12-26), because there the
transistors' SNDR is set by spurs other than the third harmonic, which the
model does not carry. With the former 3 pF on vcmi the differences were
1.54 and 1.99 dB.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Coefficient
     - Slow
     - Unit
   * - a, kept from the previous cycle
     - 0.712
     -
   * - b_s, step at the start of track
     - 0.38
     - mV/V^2
   * - b_h, held sample
     - -3.51
     - mV/V^2
   * - k_x, tracking delay against the top-plate level
     - 4.10
     - ps/mV
   * - Spread of the top-plate level in the sampling run
     - 0.36
     - mV rms

Curves
------

.. figure:: plots/held_output.png

   Held differential output for full-scale steps of both polarities with
   normal and tenfold holds, typical (hold bench of the ``.ci/run`` of 2026-12-26 at 02:26, drawn blocks
   extracted).

.. figure:: plots/ota_open_loop.png

   OTA open-loop gain and phase with 1 pF loads at the three corners
   (``ota_ac`` bench of the ``.ci/run`` of 2026-12-26 at 02:26, extracted OTA).

.. figure:: plots/noise_density.png

   Differential output noise density in hold at the three corners
   (noise bench of the ``.ci/run`` of 2026-12-26 at 02:26, drawn blocks extracted).

.. figure:: plots/sine_spectrum.png

   Held output for a coherent full-scale 9.375 MHz sine at the slow corner,
   32 samples without noise, transistors beside the model (``model_sine``
   bench of the ``.ci/run`` of 2026-12-26 at 02:26, drawn blocks extracted,
   drawn by ``tools/plots.py``).

.. figure:: plots/model_spectrum.png

   Spectrum of the model's held output for a full-scale 9.70 MHz input at the
   slow corner, 16384 samples, with noise and every error term
   (``python3 -m model.spectrum`` on the model bench's parameters at slow
   from the ``.ci/run`` of 2026-12-26 at 02:26).

The held output of the transistors for a coherent full-scale 9.375 MHz sine
(32 samples, no noise) is given at slow by the rows of the ``model_sine``
bench and at typical and fast by the table of Sine runs
(``python3 tools/sines.py``), with the drawn OTA extracted and every other
block on its schematic.

Layout
------

The OTA is drawn by ``layout/ota.py`` from the kit's PCells in ten rows
mirrored about the vertical centre line. The input pair is a two-row
common-centroid array of twelve 10 um fingers with dummies at both ends. Each
row has its own substrate or well ties. It measures 40.4 um by 165.6 um
(6691 um2) with 714 fF of extracted wiring.

.. figure:: plots/ota_layout.png

   The drawn OTA (``make layout``, ``tools/layout_png.py``).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Check (``signoff run signoff/ota.toml``, ``.ci/run`` of 2026-12-26 at 15:43)
     - Result
   * - DRC, the kit's KLayout deck
     - no errors
   * - LVS, Magic and netgen
     - match
   * - Open-loop gain, extracted, worst corner
     - 80.79 dB (slow)
   * - LU.b, N+ to substrate tie (``tools/rule_lub.py``), at most 20 um
     - 13.81 um
   * - Wide-line spacing margin (``tools/rule_widespace.py``), at least 0
     - +0.905 um, M1.e closest

The two rule figures come from ``tests/test_ota_rules.py`` on the GDS built in
the same run, because signoff voids a command bench that reads no netlist.

The sampler and the bootstrapped switch are drawn by ``layout/sampler.py`` and
``layout/bootstrap.py`` with the same row placer (``layout/rows.py``). Every
device's size and terminals, body included, are read from the block's source,
and a device that the script does not place stops it. Each Cs is eight 0.25 pF
units in a four by four common centroid, inside a ring of dummy units on vss.
The top-plate switches sit beside the array on the summing nodes, with the
reset switch and the noise-bandwidth and decoupling capacitors below them.
The bootstrap is drawn once and placed four times. Its boost capacitor, the
gate-transfer PMOS in its own well tied to ``top``, and the switch row are
stacked, so the gate and top-plate wires each cross one channel.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check (``signoff run`` of ``signoff/sampler.toml`` and
       ``signoff/bootstrap.toml``, ``.ci/run`` of 2026-12-27 at 10:07)
     - Sampler
     - Bootstrap
   * - Size
     - 111.5 um by 219.0 um
     - 76.2 um by 82.6 um
   * - DRC, the kit's KLayout deck
     - no errors
     - no errors
   * - LVS, Magic and netgen
     - match
     - match
   * - Extracted wiring
     - 360 fF, about 85 fF of it on each summing node
     - 191.6 fF, 20.6 fF of it on the gate and 27.4 fF on the top plate, every
       coupling counted
   * - On-resistance, extracted, worst corner
     - 68 ohm (top-plate switch), at most 300 ohm
     - 60.3 ohm (slow, 85 C), at most 100 ohm
   * - LU.b (``tools/rule_lub.py``), at most 20 um
     - 4.64 um
     - 8.35 um
   * - Wide-line spacing margin (``tools/rule_widespace.py``), at least 0
     - +0.905 um
     - +0.905 um

.. figure:: plots/sampler_layout.png

   The drawn sampler (``make layout``, ``tools/layout_png.py``).

.. figure:: plots/bootstrap_layout.png

   The drawn bootstrapped switch (``make layout``, ``tools/layout_png.py``).

The CMFB keeper is drawn by ``layout/cmkeep.py`` with the same placer in five
rows, each mirror's output device between the halves of its diode. It is
27.0 um by 17.0 um with 56 fF of extracted wiring, and ``signoff run
signoff/cmkeep.toml`` of 2026-12-27 passes DRC and LVS (LU.b 10.00 um,
wide-line margin +10.0 um, by the project's scripts).

.. figure:: plots/cmkeep_layout.png

   The drawn CMFB keeper (``make layout``, ``tools/layout_png.py``).

Verification
------------

Every row of the results table is judged by ``signoff``, the project's
sign-off command, at the corners of the specification with fixed-seed mismatch
where the rows ask for it (5 samples a corner for gain, the hold-loop margin, the four booster
margins, ripple and offset). The shortest bench of each block was also run at
every crossing of 1.08 V and 1.32 V, -40 C and 85 C, ss and ff, with the
corner's own and the opposite passives, and the three switch-stress benches
at the four crossings of ff and 1.32 V (``doc/crossings.rst``, ``make
crossings`` of 2026-12-27 with ``Mprecharge`` in the bootstrap, and the
drawn ota, bootstrap, sampler and cmkeep extracted). Every row was met at each of
them except two listed misses of ``signoff/pending``: the folding-node
excursion, 104.1 to 121.8 mV over all sixteen, and the switch stress against
the plan's 1.35 V budget, 1.3744 to 1.3938 V at the four stress crossings.

The switch stress in steady operation reads 1.3744 to 1.3938 V at the four
stress crossings, the highest at -40 C with wcs passives. The six start-up
cases (clock started from rest low, from rest high and from rest low with the
CMFB node at its rest-high level, supplies up in 20 ns with the clock running,
and the clock started 3 us after a 1 us supply ramp from rest low and from
rest high) read 1.3599 to 1.3827 V. In every one of these starts the doubler
and the charge device stay within 1.4 V. The first hold after a rest in track
is within 0.0128 mV of the settled one at each of the four, and the tracking
HD3 reads -100.6 dBc at its crossing.

Four faults are planted by ``signoff run`` on a copy of the project, and each
must fail its row.

.. list-table::
   :header-rows: 1
   :widths: 45 30 25

   * - Fault
     - Caught by
     - Result
   * - Bootstrap transfer PMOS with its well on avdd
     - ``switch_wells``
     - caught
   * - Sampling capacitors at a quarter of their area
     - ``noise``
     - caught (noise at fast 254.3 uV in a patched copy with the sampler
       drawn). The model's SNDR at slow fell from 66.69 to 63.99 dB under the
       earlier form of the patch, on the sampler's schematic; that run was not
       repeated on the drawn sampler
   * - ``ready`` one clock cycle early
     - ``logic_bench``
     - caught
   * - Input-pair dummies with their sources on the tail node
     - LVS of ``signoff/ota.toml``
     - caught

Unmet and stretch rows
----------------------

The figures are from the ``.ci/run`` of 2026-12-27 at 10:07 (commit 6ad5334).

.. list-table::
   :header-rows: 1
   :widths: 30 15 20 35

   * - Row
     - Limit
     - Best figure
     - Status
   * - Model against the transistors 8 ns after the flip switch turns on
       (``model_short_hold``, own row)
     - at most 20 %
     - 13.9 % (slow), 51.8 % typical, 44.1 % fast
     - met at slow only, out of reach after attempts 4 to 6 (``doc/attempts``),
       listed in ``signoff/pending``
   * - Folding-node excursion during the full-scale holds
       (``fold_excursion``, own row)
     - at most 50 mV
     - 109.6 mV (slow), 112.7 mV fast, 116.6 mV typical
     - unmet, listed in ``signoff/pending``
   * - Smallest NMOS-cascode current in the first 8 ns after turn-on, as a
       share of its current before the step (``cascode_current``, own row)
     - at least 0.25
     - 0.150 (fast), 0.057 typical, -0.001 slow
     - unmet, listed in ``signoff/pending``
   * - Switch stress against the plan's budget, fast
       (``switch_stress_budget``, own row)
     - at most 1.35 V
     - 1.3744 V
     - unmet, listed in ``signoff/pending``
   * - LU.b distance (``ota``, ``sampler``, ``bootstrap``, ``cmkeep``:
       ``spec:lub``)
     - at most 20 um
     - 13.81, 4.64, 8.35, 10.00 um
     - met by ``tests/test_ota_rules.py``, listed because signoff voids the
       bench
   * - Wide-line spacing margin (the four blocks' ``spec:widespace``)
     - at least 0
     - +0.905 um (+10.0 um on ``cmkeep``)
     - met by ``tests/test_ota_rules.py``, listed because signoff voids the
       bench
   * - Model SNDR at 9.7 MHz, slow (stretch)
     - at least 59 dB
     - 66.2 dB
     - met
   * - Offset, untrimmed (stretch)
     - none
     - -1.08 to 4.53 mV
     - measured
