Design review
=============

The plan was reviewed before design work by reading it against the
specification and its locked rows, and a second review of the plan added the
cases C1 to C4. A review of the first whole circuit, run at crossings of the
supply, temperature and process ranges that CI does not run, added R9 and
later findings. Each finding below has its failing case, its severity, the fix
and the test or run that covers it. A row whose part is not built yet says so;
its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - An inductor from output to input biases the OTA input at 0.6 V, not
       vcmi, and the switched-capacitor CMFB leaves the output CM at a rail in
       any operating point, so gain, margins and noise would be read at a false
       point.
     - serious
     - Bench-only servos hold the inputs at vcmi and drive the CMFB control
       node (a port of ``ota``, ``cmc``) for an output CM of vcm, through large
       inductors, while the ac path runs through the real capacitors.
     - ``ota_ac``, ``loops`` and ``noise`` print ``op_error_mv``, held below
       10 mV by the rows ``ota_ac_op``, ``loops_op`` and ``noise_op`` at every
       corner. The check that the ``ota_ac`` gain agrees with the static error of
       the long hold (0.4/(beta A0)) is not automated yet.
   * - R2
     - Transmission gates at 0.6 V are nearly off at slow, so a flip gate sized
       for 300 ohm would load the hold by about 0.6 pF.
     - serious
     - Input and flip switches are bootstrapped, top-plate switches work at
       vcmi, and the 0.6 V switches carry kohm duties only.
     - ``switches`` bench: on-resistance of the bootstrapped switch over 0.4 to
       0.8 V, of the top-plate switch and of the reset gate, at slow at -40 C
       and 85 C, against the rows ``ron_bootstrap``, ``ron_top`` and
       ``ron_reset``. The ``cmfb_switches`` bench reads the CMFB refresh and
       share switches in place from their channel conductance, against
       ``ron_cmfb_refresh`` and ``ron_cmfb_share``.
   * - R3
     - The sampled term is 2kT/(beta Cs), not 2kT/Cs, and the current split
       raises the hold noise, which put the total near 200 uV at fast.
     - serious
     - Cs is 2 pF per side. The OTA has 1 pF noise-bandwidth capacitors per side
       and a 260 uA tail.
     - ``noise`` bench prints each device's share and the sampled and hold
       terms. ``tests/test_noise.py`` expects 90.2 uV for 1.5 pF with 0.35 pF at
       358 K and fails at 81 uV.
   * - R4
     - A sample at 0.8 V after one at 0.4 V leaves 0.4 V across the switch as
       its gate boosts, for a gate-drain stress near 1.5 V.
     - serious
     - The boosted gate rises over more than three bottom-plate time constants
       (1.03 ns at fast).
     - ``bootstrap`` bench on the whole circuit: full-scale steps through
       50 ohm arriving in hold, so that each polarity meets a turn-on, and in
       track, ``max_stress_v`` over every device of the four switches.
   * - R5
     - A PMOS charging device with its well on the capacitor top forward-biases
       the avdd junction by 0.13 to 0.2 V.
     - serious
     - The capacitor is charged by an NMOS with a clock-doubled gate and the
       only PMOS is the gate-transfer device, whose well is on the top plate.
     - ``well_forward_v`` of the ``bootstrap`` bench, and
       ``ramp_well_forward_v`` of the ``startup`` bench over the supply ramp.
       The planted fault ``tests/faults/bootstrap_well_avdd.patch`` ties that
       well to avdd and must fail ``spec:switch_wells``.
   * - R6
     - Holding p1 high in init never recharges the bootstraps, and an
       asynchronous run at the phase outputs can overlap p1 and p2.
     - moderate
     - run gates p1e alone, through a latch that is open in track, ahead of the
       non-overlap logic.
     - ``clkgen`` bench at every corner toggles run mid-hold and in the gap and
       reports every p1 to p2 gap (rows ``clk_*``). ``startup`` prints the input
       switch's gate drive in init (``init_vgs_ratio``, at least 0.9). The
       reset behaviour of the sequencer is not built yet.
   * - R7
     - Separate ripple runs, a long start-up and fault reruns put CI near 300
       CPU minutes.
     - serious
     - One transient each for hold and ripple, cost per simulated microsecond
       measured first.
     - The cost per microsecond and the CI wall time are recorded in the
       README. A whole ``.ci/run``, faults included, held to two cores with
       ``taskset`` took 44 min 57 s and 88 CPU minutes (2026-12-25).
   * - R8
     - The phase table and the ports disagreed, so the top level could not be
       written from both.
     - moderate
     - CMFB refresh on p1 and share on p2, ports aligned.
     - ``tools/phasecheck.py`` reads the flattened ``sha`` netlist and checks
       every gate on each phase net against the phase table
       (``tests/test_phasecheck.py``, with failing cases in
       ``tests/cases/phasecheck``).
   * - C1
     - No row compares the held output with the input, so an under-charged
       input switch holding a wrong value steadily passes every row.
     - serious
     - The hold bench samples full-scale steps of both polarities and the
       project row ``sample_error`` holds the output after the tenfold hold
       within 0.39 mV of the input at every corner. The switch on-resistance
       budgets have rows of their own.
     - ``hold`` bench, row ``sample_error``.
   * - C2
     - Settling, gain and hold-loop margin are required on extracted
       transistors, but a configuration of kind models judges the schematic, and
       the CMFB control node that the servos drive was internal to ``ota``.
     - serious
     - ``cmc`` is a port of ``ota``. The drawn ``ota`` has its own
       configuration of kind analog, and its layout key in
       ``signoff/furlock.toml`` puts the extracted block into every bench that
       uses it.
     - ``signoff/ota.toml`` (DRC, LVS, extraction and ``ota_ac`` on the
       extracted ``ota``), and ``hold``, ``ota_ac``, ``loops``, ``noise``,
       ``startup`` and ``ripple`` on the extracted ``ota`` in
       ``signoff/furlock.toml`` (``.ci/run`` of 2026-12-25).
   * - C3
     - The start-up figure compared two readings of the same run, so a circuit
       that never starts gives 0 mV, and samples flagged ready before it
       settles were not judged.
     - serious
     - The start-up bench applies 0.35 V, reads every held output from the
       sequencer's ready to 40 cycles after the supplies are in range, and
       compares each with settled cycles at the end of the run, which must lie
       within 0.39 mV of the input (R18).
     - ``startup`` bench, ``start_error_mv``, ``reference_error_mv``.
   * - C4
     - Half a ripple period started at its mean sees only the upper half of the
       supply, so the low supply at slow is never seen.
     - moderate
     - The ripple runs for one full period after the settled reference, whose
       supply is the ripple's mean, and every held output in that period is
       compared with the reference.
     - ``ripple`` bench, ``deviation_mv`` and ``reference_spread_uv``.
   * - R9
     - The OTA gain is lowest hot at the low supply: 72.5 dB at ss, 1.08 V,
       85 C and 74.6 dB at ff, 1.08 V, 85 C, against 76.6 dB at the slow
       corner. The booster loop gains (17 to 29 and 54 to 128) set the output
       resistance.
     - serious
     - The folding node is lifted by a narrower vcn diode, the NMOS-cascode
       booster's loads are cascoded and its own sinks kept saturated, and the
       PMOS-cascode booster's loads are l = 1 um. vcp and the PMOS cascode's
       headroom are unchanged. The gain is 78.6 dB or more at every crossing.
     - Row ``ota_gain_low_supply`` on ``ota_ac.dc_gain_db`` at 1.08 V on the
       slow and fast corners at -40 C and 85 C, with both supplies set, besides
       the locked ``ota_gain``.
   * - R10
     - The NMOS-cascode booster's common-mode loop has 43.9 deg at ff, 1.32 V,
       -40 C and 47.4 deg at ss, 1.32 V, -40 C.
     - serious
     - 75 fF from the booster CMFB's load-gate node to each booster output
       carries the common-mode signal past the sense pairs. The margin is
       70.7 deg or more at every crossing.
     - Row ``boost_n_cm_pm_cold`` on ``loops.boost_n_cm_pm_deg`` at 1.32 V,
       -40 C on the slow and fast corners, with both supplies set, besides the
       locked ``boost_n_cm_pm``.
   * - R11
     - The held output common mode sits 11 to 42 mV above vcm, because the
       switched-capacitor CMFB refreshes to vbn while the control node needs a
       level 12 to 38 mV higher.
     - moderate
     - The CMFB refreshes to ``cmref``, the gate level of the CMFB device in a
       replica of a fifth of one folded half. The held CM is within 4.2 mV of
       vcm at the three corners.
     - Row ``held_cm`` on ``hold.held_cm_error_mv`` (at most 10 mV) at every
       corner, over the normal and tenfold holds of both polarities.
   * - R12
     - The small-signal benches held the amplifier inputs at zero
       differential, so a few mV of mismatch offset saturated the open loop
       (``ota_ac`` 9.6 to 38 dB over 10 samples at slow).
     - serious
     - A differential servo moves the inputs apart until the outputs balance,
       through the same inductors, in ``ota_ac``, ``loops`` and ``noise``, and
       ``op_error_mv`` includes the output differential. The differential
       loops are read from half the difference of both sides.
     - Rows ``ota_gain_mismatch``, ``hold_loop_pm_mismatch`` and the four
       ``boost_*_mismatch`` rows, 5 fixed-seed samples at typical, slow and
       fast.
   * - R13
     - The ``bootstrap`` bench drove the flip switch's output from a PWL source
       through 500 ohm and stepped the input only in hold. In the whole circuit
       at fast a full-scale step arriving in track (the input is asynchronous
       to the clock, 100 ps edges) put 1.468 V across ``Mfloor`` and 1.447 V
       gate-drain on the input switch, over the 1.4 V row. A step arriving as
       the switch opens forward-biased the transfer PMOS by 0.152 V.
     - serious
     - The bottom plate of the boost capacitor is coupled to the input by
       ``Cfollow`` (110 fF) and to avdd by ``Cbottom`` (200 fF), so it follows
       a step in track at once while ``Mtrack`` still sets the slow turn-on.
       ``Mground`` (2.5 um) and ``Mdischarge`` (1.08 um) set the turn-off
       order, ``Mprotect`` is 9 um for the turn-off at ff, -40 C, and
       ``Cboost`` is 1.29 pF to keep the gate drive. The block deck is kept as
       ``bootstrap_block`` without rows.
     - ``bootstrap`` bench on the whole circuit, 330 ns: steps of both
       polarities arriving in hold and in track (0.2 ns and 0.9 ns after the
       switch closes, mid-track, 2 ns before it opens and as it opens), stress
       and well bias on every device of ``xinp``, ``xinn``, ``xflipp`` and
       ``xflipn``. Rows ``switch_stress`` (1.385 V at fast, 1.387 V at ff,
       -40 C), ``switch_wells`` (0.090 V) and ``input_gate_drive`` (0.988 V at
       slow). The planted fault ``bootstrap_well_avdd.patch`` gives 0.689 V and
       fails ``switch_wells``.
   * - R14
     - The hold, ripple and start-up benches start the CMFB control node from a
       value picked by the supply alone, so a crossing or a change of the CMFB
       starts it away from its steady state without notice.
     - minor
     - Each bench reads ``cmref`` from an operating point of the same circuit
       and starts the control node there, with the outputs at vcm, which is
       the charge the sense capacitors converge to.
     - The start comes from the circuit in ``hold``, ``ripple`` and
       ``startup``. A wrong start shows at the first judged sample of the hold
       bench in row ``held_cm``.
   * - R15
     - ``make plots`` imported matplotlib, which nothing installed.
     - minor
     - matplotlib is in ``requirements.txt``, which ``.ci/run`` installs.
     - ``make plots`` after ``.ci/run`` in a fresh clone.
   * - R16
     - An extracted netlist renumbers devices, so the loop and noise breaks,
       found by instance name, and the CMFB switch resistances, read by
       instance name, would find nothing.
     - serious
     - Devices are found by model and terminal nets (loop breaks by gate net
       and a channel net at either end, because the extraction orders source
       and drain freely, CMFB switches by gate phase and channel nets, parallel
       fingers added), and ``ota_ac`` prints no device parameter.
     - ``tests/test_device_selection.py`` on a netlist with renumbered, split
       and reversed devices; ``loops``, ``noise``, ``ota_ac`` and
       ``cmfb_switches`` rows met with the ``ota`` layout key set, first in
       ``signoff sim`` at typical and then in the ``.ci/run`` of 2026-12-25.
   * - R17
     - The noise bench took Cs as a constant 2 pF, so sampling capacitors drawn
       at half size would still be read as 2 pF.
     - serious
     - The noise bench drives an ac current into both top plates in hold and
       takes Cs per side from the current and the top and bottom plate voltages
       with the measured beta (2.004 pF at typical). With both capacitors at
       half size the bench reads 199.2 uV at fast, inside the 200 uV row, so the
       design's noise margin covers a half-size Cs and the noise row alone does
       not catch it. A quarter-size Cs reads 257.1 uV at fast and 211.7 uV at
       typical (``signoff sim`` of the noise bench, 2026-12-25).
     - ``tests/test_noise.py``, in which halving Cs at a fixed beta raises the
       sampled term by the square root of 2, and the planted fault
       ``sampler_quarter_cs.patch``, which fails ``spec:noise`` and moves the
       model's SNDR at slow from 66.69 to 63.99 dB (``signoff sim`` of the
       model bench at slow with the patch applied, 2026-12-25).
   * - R18
     - Once the sequencer drives ``run``, the start-up reference read at
       200 ns of a run started with its supplies up would fall before ``run``
       rises (about 300 ns), so ``start_error_mv`` would read about 350 mV.
     - serious
     - The start-up bench has no second run. Its reference is the mean of four
       held outputs at the end of the ramp run (2250 to 2400 ns), which must
       agree within 5 uV and lie within 0.39 mV of the differential input, so
       that a circuit that never starts still fails. The held outputs are judged
       from the first rising clock edge after the simulated ``ready`` to 40
       cycles after the supplies enter their range.
     - Locked row ``startup`` with the sequencer in the bench, own rows
       ``startup_reference``, ``startup_reference_input`` and
       ``startup_judged_cycles``, so that a late ``ready`` cannot leave the
       row with nothing to judge.
   * - R19
     - A model built from open-loop parameters cannot meet a 20 % bar at a
       shortened hold. At about 5.3 time constants, 20 % needs tau within
       3.4 % and the start of settling within 0.3 ns, while the open-loop
       bench leaves out 8 % or more of the hold load and no block run gave the
       p1 to p2 delay or the flip switch's turn-on.
     - serious
     - The model bench takes beta f_u and the doublet from the measured
       hold-loop crossing of ``loops``, beta and Cs from ``noise``, the p2 delay
       from ``clkgen`` and the flip switch's turn-on from ``bootstrap_block``,
       all at its own corner. The start of settling is then within 0.14 ns of
       the transistors' at every corner. Model and transistors are read 8 ns
       after the measured turn-on. The model still misses, because the
       transistors overshoot after slewing while the booster recovers, a
       large-signal effect that no small-signal parameter carries (design
       notes, three attempts).
     - Own row ``model_short_hold`` (at most 20 %), unmet at 162 % (fast) to
       248 % (typical) and listed in ``signoff/pending``; locked row
       ``model_agreement`` met at every corner (0.032 mV at most).
   * - R20
     - A transistor-level sequencer may push CI past its CPU budget.
     - moderate
     - The start-up bench was measured at typical in ``signoff sim`` on
       2026-12-25. With the bench source for ``run`` it took 282 CPU seconds
       for 2.5 us (113 s a microsecond). With the routed sequencer as the kit's
       cells at transistor level it took 677 s for 2.4 us (282 s a
       microsecond), well above 1.3 times the 142 s recorded earlier. The
       sequencer's routed netlist therefore runs in Icarus through d_cosim, on
       the kit's cell models, with kit inverters as its pin loads and drivers
       and 100 ps bridges: 403 s for 2.4 us (168 s a microsecond). Other
       simulations shared the machine during all three runs.
     - The timings above, and the CI time in the README.
   * - R21
     - A row kept with ``at`` on vdd leaves dvdd at the corner's value, so the
       clock generator runs at another supply than the switches.
     - moderate
     - Every crossing sets both supplies. The crossing corners of
       ``make crossings`` carry ``params = {dvdd = ...}`` equal to vdd, and
       every kept crossing row gives ``dvdd`` beside ``vdd`` in its ``at``.
     - ``tests/test_crossings.py`` and the decks of the kept crossing rows.
   * - R22
     - While the amplifier slews, the NMOS cascode of one side is cut off,
       because its sink carries I_t/2 + I_b = 130 + 120 uA against the
       260 uA tail, which leaves the cascode at about -10 uA. The folding node
       rises from 0.195 to 0.40 V, the NMOS-cascode booster winds up, and the
       held output overshoots by 2.6 mV at typical and 10 mV at slow 8 ns after
       the flip switch turns on. This is a circuit fault, not a limit of the
       model, and it kept the shortened-hold row 162 to 248 % from the model.
     - serious
     - The cascodes and tops carry 180 uA and the sinks 310 uA, so I_b is over
       2/3 of I_t (0.15 mW more at typical). The NMOS cascodes are at 3 uA/um,
       which keeps the folding nodes clear of the sinks' saturation edge under
       mismatch at slow. The windup is gone and the held output approaches its
       final value from below. The folding node still jumps by about 100 mV,
       because the input pair briefly delivers up to 30 uA more than its tail
       and the cascode's gate-source voltage drops with its current before the
       booster responds. Meeting 50 mV needs I_b near I_t, which the gain at
       1.08 V and 85 C does not allow with the present sinks and boosters.
       A probe run of the first hold (``tools/fold_probe.py``) places the lost
       current in the tail node, which falls about 80 mV as the flip switch
       turns on and gives up to 87 uA at typical through the pair, and in the
       CMFB devices, which carry 20 to 36 uA less while the output common mode
       stands low. Neutralizing capacitors, a filter on the CMFB gates and
       230 uA tops brought the excursion to 54.0 mV at typical and 42.7 mV at
       slow, but raised the noise at fast to 211.7 uV and left 64.4 mV at fast,
       so the sizes were kept. The other folding node falls 40 to 50 mV as its
       cascode takes the whole tail, so 50 mV on both sides needs I_b of about
       1.25 I_t (design notes, "Folding node still lifted by 110 mV after the
       cascode repair"). Moving the CMFB steering from the sinks to a PMOS part
       of each top, with fixed sinks and 230 uA cascodes, lowered the excursion
       to 93.6 to 95.3 mV at typical and 62.6 to 70.0 mV at slow (61.1 and 43.1
       mV with 200 fF from each summing node to its folding node), but the
       steering devices' gate capacitance slowed the CM loop (held CM 20 to 28
       mV off at slow), a narrow steering device cost the gain at 1.08 V and 85
       C (71.0 dB), and a small steered share left the replica up to 47 mV off
       over the corners, so the sizes were kept (design notes, "CMFB steering
       moved to the PMOS tops, trials"). The trial with the capacitors read a
       cascode share of 0.275 at typical and 0.278 at fast.
     - Own rows ``fold_excursion`` (hold bench, at most 50 mV) and
       ``cascode_current`` (model bench, at least 0.25), both missed and listed
       in ``signoff/pending`` with their figures; ``model_short_hold`` judged
       again, met at slow only, and out of reach after attempts 4, 5 and 6 on
       the repaired amplifier (``doc/attempts``); gain, margin, noise and headroom rows in
       ``signoff sim`` at the three corners and in ``make crossings``; the
       probe run on ``build/sim/base_hold_typ`` and ``base_hold_slow``
       (2026-12-25), 116.4 and 108.0 mV; the PMOS-steering trials
       ``r3_hold_typ`` to ``r8_hold_slow`` and ``r4_model_typ`` in
       ``build/sim`` (2026-12-26).
   * - R23
     - A coherent full-scale sine near 9.7 MHz gives a held-output HD3 of
       -64.0 dBc at slow (64 samples), growing with frequency, and the model,
       whose switch term came from a static on-resistance sweep, predicts
       distortion below -100 dBc. The lag of the boosted gate behind the input
       through the weak ``Mtrack`` was named as the cause.
     - serious
     - The tracking run places the harmonic elsewhere: the tracking alone
       reads -83.5 dBc at slow with the gate 0.61 ns behind, and in the
       32-sample sine run (-66.2 dBc) the harmonic sits on the top plates
       before they float, while the bottom plates are clean. The switch gained
       a strong tracking path that conducts once the gate has risen (gate lag
       0.15 to 0.19 ns), and the top-plate switches went from 10 to 30 um.
       The held output's HD3 at slow is -78.3 dBc and the tracking's
       -93.0 dBc (``model_sine`` at slow, 2026-12-25, every drawn block
       extracted). The model's tracking delay is fitted to the tracking run
       against level and slope. The harmonic that is left is set in track,
       where vcmi moves from sample to sample and the top-plate switches'
       resistance with it, and the model now carries that level and its
       effect on the tracking delay, fitted to a clocked sampling run. Its
       SNDR without noise is 77.31 dB against the transistors' 77.62 dB
       (``model_sine`` at slow, ``build/sim/ms1``, 2026-12-25).
     - Own rows on ``model_sine`` at slow: ``sine_hd3`` (at most -70 dBc),
       ``tracking_hd3`` (at most -76 dBc) and ``model_sine_sndr`` (within
       3 dB), at -86.6 dBc, -100.7 dBc and 0.47 dB with 6 pF on vcmi in the
       ``.ci/run`` of 2026-12-26 at 02:26. ``python3 tools/sines.py`` records typical and
       fast in the table of Sine runs. ``tests/test_harmonics.py``,
       ``tests/test_tracking_model.py`` and ``tests/test_sampling.py``.
   * - R24
     - The whole circuit gives 1.386 V switch stress at fast against the
       plan's budget of 1.35 V, and the drawn switch's wiring will move the
       boost ratio.
     - moderate
     - The strong tracking path carries input steps in track, ``Cfollow``
       went from 110 to 40 fF, and the strong path is discharged with the gate
       when the hold starts. Once drawn, the switch put 1.385 V gate-source on
       ``Mtrack_strong`` for falling input steps, and the complement phases
       p1b and p2b overshot dvdd by 42 mV. A repair (6 um ``Mtrack_strong``,
       60 fF ``Cdrive``, 1.97 pF ``Cboost`` and split complement rails) gave
       1.3493 V at fast (``build/sim/boot_fast_r6``, 2026-12-26), but in the
       clean-clone run its new mismatch draws gave a ripple sample at slow of
       0.636 mV, traced to the amplifier's supply rejection under that draw,
       and the hold bench lost its operating point at slow. It was taken back
       out (design notes, "Stress repair taken back out after the clean-clone
       run").
     - Own row ``switch_stress_budget`` (at most 1.35 V at fast on
       ``bootstrap.max_stress_v``, drawn switch), missed at 1.3849 V and
       listed in ``signoff/pending``; the amplifier's supply rejection under
       that draw is open.
   * - R25
     - The supply-ramp bench ``bootstrap_ramp`` started from an operating
       point that converged at slow only by ngspice's transient fallback
       (dynamic and true gmin stepping and source stepping failed), so its
       floating plates and latches started from an arbitrary state.
     - minor
     - The ramp now starts with ``uic`` from every node at 0 V, with the
       supplies off, which is the state the ramp describes. No operating point
       is computed.
     - Run logs of ``bootstrap_ramp`` at the three corners, with no gmin,
       source-stepping or transient-op note in any (``signoff sim`` on
       2026-12-25). Ramp stress at most 1.344 V and well bias at most 0.074 V
       (``.ci/run`` of 2026-12-25 at 20:51).
   * - R26
     - The whole circuit has no operating point at reltol 5e-5.
     - minor
     - None needed. Benches that tighten the tolerance do it after the
       operating point.
     - Recorded here.
   * - R27
     - CI cost had grown past its budget: 131 CPU minutes against 110.
     - moderate
     - The budget is 160 CPU minutes. The sine bench runs at slow alone in CI,
       and the faults are aimed at short benches. With the drawn front end the
       clean-clone run still took 191 CPU minutes, over the budget, and the
       two-core time of such a run has not been measured.
     - The CPU time of the clean-clone ``.ci/run`` in the README (2026-12-25
       at 20:51, 191 CPU minutes).
   * - R28
     - Drawing a block stops its circuit fault from being caught: the two
       circuit faults patched ``design/*.cir`` and built with ``make netlist``,
       while every bench simulates the extracted GDS, which that build did not
       redraw, and the drawing scripts took sizes but no body nets from the
       source.
     - serious
     - Both circuit faults build with ``make netlist layout``. The row placer
       (``layout/rows.py``) takes every device's terminals, body included, and
       its size from the source, gives each PMOS body net its own well and
       refuses a device it does not place. The quarter-Cs patch is written
       against the unit capacitors of the sampler. Each fault was run in a
       patched copy with its block drawn before the layout keys went in: noise
       at fast 254.3 uV under the quarter-Cs patch (171.5 uV without) and well
       bias at fast 0.684 V under the well patch (``signoff sim``,
       2026-12-25).
     - The faults check of ``signoff run signoff/furlock.toml`` in
       ``.ci/run``; ``tests/test_layout_blocks.py`` (the well tie follows the
       body net, a device left unplaced is refused).
   * - R29
     - The plan named a -70 dBc budget for the held output and -76 dBc for the
       tracking alone without a change known to reach them, and misstated the
       SNDR cost of the budget.
     - serious
     - The tracking run came first. The tracking alone meets -76 dBc with
       margin at slow and at ss, 1.08 V, 85 C, so the bootstrapped switch was
       not what limited the held output at 9.7 MHz. The top-plate switches
       were, and at 30 um the held output meets -70 dBc at slow (-78.3 dBc).
       With 130 uV of noise and -78.3 dBc of distortion (34 uV rms) a 10-bit
       quantiser (225.5 uV rms) loses 1.32 dB of SNDR, 1.25 dB of it to the
       noise. That harmonic came from the kick vcmi takes as track starts.
       With 6 pF of ``Cdecouple_cmi`` in place of 3 pF the held output reads
       -86.6 dBc (13 uV rms, 1.26 dB of SNDR lost in all) and the tracking
       -100.7 dBc at slow (``model_sine`` into
       ``build/sim/model_sine_slow_cd6``, 2026-12-26, design notes).
     - ``tracking_hd3`` at slow in ``model_sine``, and the tracking row of
       ``make crossings`` at ss, 1.08 V, 85 C, in the Crossings table.
   * - R30
     - Separate benches could not hand the tracking run to the model, and
       the budget left out the new runs.
     - moderate
     - One command bench, ``model_sine``, makes the model's block runs, the
       tracking run, the 0.58 us sampling run and the 1.8 us sine at slow
       alone. The model bench makes
       its own tracking run at each corner. ``make sines`` runs the sine bench
       at typical and fast. The ripple deck starts its ripple right after
       its settled reference samples and steps at up to 100 ps, which kept
       its figures within 1 uV at slow.
     - ``model_sine`` in ``signoff/furlock.toml`` (667 CPU seconds of
       simulation at slow in the ``.ci/run`` of 2026-12-26 at 02:26); that
       clean-clone run took 137.4 CPU minutes on 8 cores, and one held to two
       cores (commit b6b3e5e) took 159.6 CPU minutes (README).
   * - R31
     - The cascode current in slewing has no probe in the hold bench. The
       extracted benches renumber devices, so a plain deck has no instance name
       for a current probe and no place for a 0 V source in the cascode's
       channel, and a row on the current could not run.
     - moderate
     - The row on the hold bench is the folding-node excursion, read on
       ``xdut.xota.fp`` and ``xdut.xota.fn``, which keep their schematic names
       after extraction. The model bench's transistor run finds the NMOS
       cascodes by model, gate net and channel net, as it finds the tail, puts
       a 0 V source between them and their folding node, and prints the
       smallest current in the first 8 ns after turn-on. For diagnosis,
       ``tools/fold_probe.py`` puts the same sources in a hold-bench run folder
       and adds the tail, the pair, the sinks and the CMFB devices. Its window
       is the first hold. With the CMFB on the PMOS tops (trial) the bench's
       largest excursion fell after that window, 94.4 mV against 63.6 mV in the
       probe (``r3_hold_typ``, ``build/probe/r3_typ``).
     - Row ``fold_excursion`` at every corner; ``model.cascode_min_share`` and
       ``model.cascode_min_ua`` at every corner (row ``cascode_current``);
       ``tests/test_model.py`` (cascode probe, probed netlist, smallest share).
   * - R32
     - ``make``, the README's main command, stopped on a fresh clone, because
       the hold bench ran before the OTA was drawn and the simulating targets
       depended on the netlists alone.
     - serious
     - ``hold``, ``bench``, ``plots`` and ``crossings`` depend on the drawn
       layouts, and ``bench`` on the sequencer's build when it runs the
       start-up bench. ``.ci/run`` runs ``make`` in its clean clone before
       ``make test``. Because own rows of ``signoff/pending`` are missed on the
       hold bench, ``make`` counts the hold run once it has measured the
       settling row, and ``make test`` judges every row.
     - ``make`` in a fresh clone with an empty HOME on 2026-12-25 (73 s), and
       in every ``.ci/run``.
   * - R48
     - From rest both doubler plates sit at avdd, and the first clock edge
       put 1.90 V on ``Mdouble2`` at fast.
     - serious
     - 5 kohm feeds to the doubler capacitors and a 2 um ``Mcharge``.
     - Rows ``start_low_stress``, ``start_high_stress`` and
       ``fast_ramp_stress``.
   * - R49
     - The switched-capacitor CMFB holds no level at rest, so the outputs rest
       at 1.30 V and the first holds put 1.53 V on the flip switches at fast.
     - serious
     - ``cmkeep`` gives ``cmc`` a dc level; ``Mprecharge`` (R50) gives the
       resting input switch its gate drive for the first hold.
     - Rows ``start_high_stress``, ``start_low_cm_stress`` and
       ``restart_error``.
   * - R50
     - A clock starting 3 us after the supplies put 1.42 V on ``Mcharge`` at
       fast: the empty boost capacitor's plates had drifted up.
     - serious
     - ``Mprecharge``, an NMOS diode from avdd, holds the top plate near avdd.
     - Rows ``late_low_stress``, ``late_high_stress``.
