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
   * - rst_n
     - in
     - sequencer reset, active low, asynchronous
   * - ready
     - out
     - held outputs are valid from the first rising clock edge after ready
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

``run`` connects the sequencer to the clock generator inside the block.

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
The sequencer releases its reset through a two-stage synchroniser, raises
``run`` four cycles later and ``ready`` sixteen cycles after ``run``, both on
the rising clock edge that starts track. An asserted reset drops both at once
and loses only the sample in progress.
