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
against a replica of its reference. A cascode bias network fed by a 20 uA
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
     - xschem
     - constant-Vgs NMOS switch after Abo and Gray, placed four times (input
       switches on p1, flip switches on p2)
   * - ``sampler``
     - xschem
     - sampling capacitors, top-plate and output reset switches, noise-bandwidth
       capacitors, vcm and vcmi decoupling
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
     - held outputs are valid from the first rising clock edge after ready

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
corner's own and the opposite passives was run once by ``make crossings``, and
every row held at each of them (``doc/crossings.rst``).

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
``.ci/run`` of 2026-12-25 at 13:30 in a fresh clone (``signoff run signoff/furlock.toml``).
Rows with mismatch samples give the worst sample, and rows kept at crossings of
the ranges (``at``) give the worst crossing. The source says what was
simulated. "Extracted OTA" means the drawn ``ota`` as extracted by Magic
(capacitance only) with every other block on its schematic, which signoff's own
table labels "on the schematic". Noise is an estimate from ``.noise`` plus
kT/C, because ngspice has no periodic noise analysis.

.. include:: results.rst

Error budget
------------

The model in ``model/`` follows the gain-boosting analysis of the paper named
above: the static error 1/(1 + beta A0), two-pole settling with the booster's
doublet, slewing at I_t/C_L,eff, the sampled noise 2kT/(beta Cs), the hold
noise, the tracking of the input through 50 ohm and the bootstrapped switch's
on-resistance against level, and the supply coupling of the held output. The
``model`` bench takes every parameter from block runs at its own corner and
compares the model with a transistor hold run of the whole circuit. The
settled error is the held output at the end of the hold less the sampled
input.

.. include:: error_budget.rst

The settled errors of model and transistors agree within 0.032 mV at every
corner (row ``model_agreement``, at most 0.1 mV). Read 8 ns after the flip
switch turns on, both approach the held value from below, and the model,
which starts at the flip switch's conduction onset, is within 17.9 % of the
transistors at slow but 54.9 % at typical and 25.9 % at fast (``signoff sim``
of the model bench, 2026-12-25, extracted OTA). The transistors slew faster
than I_t/C_L,eff in the first nanosecond, while the input pair delivers more
than its tail current. That row is unmet at typical and fast and listed (see
below).

Curves
------

.. figure:: plots/held_output.png

   Held differential output for full-scale steps of both polarities with
   normal and tenfold holds, typical (``make plots`` of 2026-12-25, hold bench, extracted
   OTA).

.. figure:: plots/ota_open_loop.png

   OTA open-loop gain and phase with 1 pF loads at the three corners
   (``make plots`` of 2026-12-25, ``ota_ac`` bench, extracted OTA).

.. figure:: plots/noise_density.png

   Differential output noise density in hold at the three corners
   (``make plots`` of 2026-12-25, noise bench, extracted OTA).

.. figure:: plots/model_spectrum.png

   Spectrum of the model's held output for a full-scale 9.70 MHz input at the
   slow corner, 16384 samples, with noise and every error term
   (``make spectrum`` and ``make plots`` of 2026-12-25, model).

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
row has its own substrate or well ties. It measures 40.6 um by 138.9 um
(5638 um2) with 649 fF of extracted wiring.

.. figure:: plots/ota_layout.png

   The drawn OTA (``make layout``, ``tools/layout_png.py``).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Check (``signoff run signoff/ota.toml``, 2026-12-25 at 13:30)
     - Result
   * - DRC, the kit's KLayout deck
     - no errors
   * - LVS, Magic and netgen
     - match
   * - Open-loop gain, extracted, typical / slow / fast
     - 83.36 / 83.10 / 82.99 dB
   * - LU.b, N+ to substrate tie (``tools/rule_lub.py``), at most 20 um
     - 18.44 um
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
       ``signoff/bootstrap.toml``, 2026-12-25)
     - Sampler
     - Bootstrap
   * - Size
     - 93.0 um by 200.5 um
     - 76.2 um by 66.3 um
   * - DRC, the kit's KLayout deck
     - no errors
     - no errors
   * - LVS, Magic and netgen
     - match
     - match
   * - Extracted wiring
     - 348 fF, 91 fF of it on each summing node
     - 128 fF, 11 fF of it on the gate and 15 fF on the top plate
   * - On-resistance, extracted, worst corner
     - 205 ohm (top-plate switch), at most 300 ohm
     - 56.2 ohm, at most 100 ohm
   * - LU.b (``tools/rule_lub.py``), at most 20 um
     - 3.85 um
     - 7.14 um
   * - Wide-line spacing margin (``tools/rule_widespace.py``), at least 0
     - +0.905 um
     - +0.905 um

.. figure:: plots/sampler_layout.png

   The drawn sampler (``make layout``, ``tools/layout_png.py``).

.. figure:: plots/bootstrap_layout.png

   The drawn bootstrapped switch (``make layout``, ``tools/layout_png.py``).

Verification
------------

Every row of the results table is judged by ``signoff``, the project's
sign-off command, at the corners of the specification with fixed-seed mismatch
where the rows ask for it (5 samples a corner for gain, the hold-loop margin, the four booster
margins, ripple and offset). The shortest bench of each block was also run at
every crossing of 1.08 V and 1.32 V, -40 C and 85 C, ss and ff, with the
corner's own and the opposite passives, and every row was met at each of them
(``doc/crossings.rst``, ``make crossings`` of 2026-12-25 with the extracted OTA).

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
     - caught, and the model's SNDR at slow falls from 66.69 to 63.99 dB
       (``signoff sim`` of the model bench with the patch applied)
   * - ``ready`` one clock cycle early
     - ``logic_bench``
     - caught
   * - Input-pair dummies with their sources on the tail node
     - LVS of ``signoff/ota.toml``
     - caught

Unmet and stretch rows
----------------------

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
     - 17.9 % (slow), 54.9 % typical, 25.9 % fast
     - met at slow only, listed in ``signoff/pending``
   * - Folding-node excursion during the full-scale holds
       (``fold_excursion``, own row)
     - at most 50 mV
     - 95.2 mV (fast), 98.1 mV slow, 102.9 mV typical
     - unmet, listed in ``signoff/pending``
   * - Smallest NMOS-cascode current in the first 8 ns after turn-on, as a
       share of its current before the step (``cascode_current``, own row)
     - at least 0.25
     - 0.230 (fast), 0.099 typical, 0.013 slow
     - unmet, listed in ``signoff/pending``
   * - LU.b distance (``ota:spec:lub``)
     - at most 20 um
     - 18.44 um
     - met by ``tests/test_ota_rules.py``, listed because signoff voids the
       bench
   * - Wide-line spacing margin (``ota:spec:widespace``)
     - at least 0
     - +0.905 um
     - met by ``tests/test_ota_rules.py``, listed because signoff voids the
       bench
   * - Model SNDR at 9.7 MHz, slow (stretch)
     - at least 59 dB
     - 66.69 dB
     - met
   * - Offset, untrimmed (stretch)
     - none
     - -3.04 to 3.61 mV
     - measured
