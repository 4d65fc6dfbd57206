Design notes
============

Each entry is a failure met while the circuit and its benches were built, with
its cause and the fix that went in. Figures are from ``signoff sim`` runs of the
named bench on the schematic.

Amplifier and bias
------------------

Open-loop bench settled at -146 V on the CMFB control node
   The first output-CM servo of ``ota_ac`` was a linear B source with a gain of
   300. Newton found a solution with the control node far below ground and the
   outputs at a rail. The servo is now bounded (0.4 V tanh around vbn), which
   keeps every iterate inside the supply range.

vbn left unconnected in ``bias``
   The reference diode was drawn on the ``iref`` pin and the ``vbn`` port had no
   device on it, so every sink floated. The reference is now a follower loop
   (``Mhelp`` drives ``vbn`` from the ``iref`` node, ``Mbleed`` keeps it on),
   which also gives the many vbn gates a low-impedance source.

Hold noise above 200 uV at fast
   The first cut gave 220 uV at fast (hold term 208 uV, sampled term 73 uV).
   The largest shares were the input pair, the top current sources and the
   sinks, each near weak inversion for headroom. The tail went from 200 to
   260 uA, which raises the input gm against the sinks and tops, and 1 pF per
   side (``Cbandp``, ``Cbandn``) narrows the noise bandwidth. The hold loop
   still crosses at 93 MHz at slow. The noise bench now gives 179 uV at fast.

Output common mode at 0.75 V at slow in the hold bench
   The switched-capacitor CMFB holds no dc level, and the bench started it with
   its control node at a fixed 0.37 V while vbn is 0.43 V at slow. The sense
   capacitors then held a charge 0.15 V away from their steady state, which the
   refresh removes by only a quarter each cycle. The output CM was still near
   0.75 V at the sample, the output top lost its headroom and the settling
   error reached 0.31 mV. The benches now start the control node at vbn and
   the outputs at vcm, which is the charge the loop converges to, and the slow
   settling error fell to 1 uV.

Bootstrapped switch
-------------------

Pull-up of the transfer gate overstressed at turn-off
   The first cut pulled the transfer PMOS gate to the bottom plate through NMOS
   devices and up from the doubler. At turn-off the gate followed the bottom
   plate to 0 V while the doubler node jumped to 2 avdd, 2.2 V across the
   pull-up. The gate now has no dc path to the bottom plate. It is coupled to it
   by 15 fF and clamped to avdd while the switch is open.

Bottom plate at -0.38 V at turn-on
   The charge for the switch gate came from the floating boost capacitor alone.
   300 fF on the bottom plate (``Cbottom``) limits the dip.

Charge device at 1.41 V
   150 fF doubler capacitors drove its gate to nearly 2 avdd over a sagged top
   plate. They are 30 fF now, for about 1.8 avdd.

Kick capacitor overshoot and slow turn-on at -40 C
   A capacitor from clkb to the transfer gate overshot it to 1.77 V at
   turn-off, and at slow left only 0.55 V of drive, so the boosted gate took
   20 ns to rise. A turn-on pulse through two series NMOS, timed by a 40 kohm
   rppd and 45 fF, replaced it. The bottom plate settles within 3 ns at slow.

Turn-off order of gate and bottom plate
   With the gate falling first the transfer PMOS saw 1.65 V drain-source, and
   with the bottom plate first its drain sat 0.15 V above the well. The bottom
   plate discharge device (3 um) is balanced against the gate discharge device
   (1 um) with 20 fF on their middle node, and the protection device is 6 um so
   that it stays under 1.35 V.

Transfer PMOS forward-biased on the supply ramp
   In the start-up bench the transfer drain rose 0.137 V above its well at
   typical, 88 ns into the ramp. Below about 0.54 V the phases do not switch,
   the inputs and avdd couple the switch gate up, and the boost capacitor held
   the top plate near 0 V through a bottom plate returned to vss. At slow, with
   the input applied before the supply, gate leakage of the main switch held
   its gate at 0.25 V over a top plate at 0.01 V (0.27 V in the ramp bench).
   ``Cbottom`` now returns to avdd, so both plates rise with the supply, and
   ``Mfloor``, a diode from the input to the top plate, holds the top plate
   within a threshold of the input while the supply is down. It is reverse
   biased in operation. The ramp bench now gives 0.038 to 0.051 V.

Switch off for two cycles after an operating point at -40 C
   The ``switches`` bench measured 3.5 Mohm at its first level once the
   operating point converged at -40 C, because the doubler needs more than one
   off phase to pump up from a dc state. The bench now measures after three
   cycles. The whole circuit sees this only on power-up, where run waits four
   cycles.

Gate drive below 0.9 avdd at fast after the wire loads went in
   The estimated wire loads on the switch gate and the boost plates (20 fF in
   all) lowered the boost ratio, and the input switch's gate drive in the init
   cycles of the start-up bench fell to 0.894 avdd at fast against 0.9 (run of
   ``.ci/run``, 2026-12-25). The boost capacitor went from 1.0 to 1.2 pF, which
   gives 0.909 avdd at fast and 0.995 V at slow, while the stress at fast stays
   at 1.343 V.

Input steps arriving in track overstressed the switch
   The block bench stepped the input only in hold, against a 500 ohm stand-in
   for the amplifier. In the whole circuit at fast a full-scale step arriving in
   track put 1.468 V across ``Mfloor`` and 1.447 V gate-drain on ``Mswitch``
   and ``Mtrack``. ``Mtrack`` is weak so that the boosted gate rises slowly at
   turn-on (R4), and the bottom plate followed a falling input over about 1 ns
   while the input itself settled in 0.2 ns. ``Cfollow`` (110 fF) now couples
   the bottom plate to the input, so it follows a step at once, and ``Cbottom``
   keeps 200 fF to avdd. Steps in track now leave 1.385 V on ``Mfloor``. The
   turn-on is unchanged: at fast the gate still rises over about 1.2 ns with
   0.4 V across the switch and stays within 1.22 V of either switch terminal.

Bottom plate lifted off vss by input steps in hold
   With all 300 fF of the bottom-plate capacitor returned to the input, a step
   arriving in hold moved the grounded bottom plate by 0.15 V and put 1.471 V
   gate-drain on ``Mground``. In a hand run of the bench's deck a 9 um
   ``Mground`` held the plate but let it fall ahead of the gate at turn-off,
   with 1.425 V on ``Mtrack`` and 0.217 V forward bias on the transfer PMOS.
   With 110 fF to the input and 200 fF to avdd a step in hold leaves 1.385 V on
   ``Mground`` at fast.

Transfer drain above its well when the input steps up as the switch opens
   A step arriving as p1 falls lifts the switch gate
   through the channel of ``Mswitch`` while ``Mground`` already pulls the
   bottom and top plates down. In a hand run of the bench's deck the design
   before ``Cfollow`` gave 0.152 V forward bias on the transfer PMOS, and with
   ``Cfollow`` and a 3 um ``Mground`` the bench gave 0.101 V. ``Mground`` is
   2.5 um and ``Mdischarge`` 1.08 um now, so the plates fall a little later and
   the gate a little sooner, and the bench gives 0.090 V. A weaker ``Mrelease``,
   which would keep the transfer PMOS on longer, was tried by hand and put
   1.46 V gate-source on ``Mrelease`` itself.

Protection device at 1.42 V at ff, -40 C
   At ff, 1.32 V, -40 C the held output common mode sits at 0.65 to 0.70 V
   (R11), so the flip switch's gate reaches 2.1 V. In a hand run of the bench's
   deck with the earlier sizing, ``Mdischarge`` pulled the middle node down at
   turn-off before the 6 um ``Mprotect`` had discharged the gate, and
   ``Mprotect`` saw 1.42 V drain-source. It is 9 um now and sees 1.387 V at
   that crossing, the worst stress there. The wider device loads the gate and
   cost 7 mV of gate drive at slow, so ``Cboost`` went from 1.2 to 1.29 pF. The
   gate drive is 0.988 V at slow and 0.910 avdd in the init cycles at fast.

Gate drive read during input steps
   With steps arriving in track, the smallest gate drive of the input switch
   while closed fell to 0.861 V at slow, in the few hundred picoseconds in which
   the input moves ahead of the boosted gate. The row judges the drive that sets
   the on-resistance, so ``stress.py`` also leaves out the settle time (8 ns)
   after each step of the input source (``--source``). Stress and well bias are
   read over the whole run.

Clock generator
---------------

p1e lead of 137 ps at fast
   A ``dlygate4sd2_1`` alone gave less than the 150 ps needed. Three ``inv_1``
   after it give 210 ps.

p1 to p2 delay at 1.0 ns at slow
   A ``dlygate4sd3_1`` in the non-overlap feedback gave 0.99 to 1.005 ns with
   a real input edge. A ``dlygate4sd2_1`` with two inverters gives 0.80 ns at
   slow and 0.375 ns at fast.

Complement skew of 40 to 85 ps
   The complement rail had one more stage. A smaller direct pre-driver and
   cross-coupled ``inv_4`` align the pairs within 10 ps.

Phase edges of 0.21 ns at slow
   Two ``inv_16`` a phase give 0.146 ns into the estimated load.

p1 rising 3 ps before p1e at fast
   p1e has the heavier load. p1 now rises through a weak ``inv_1``.

Operating point stalls in the p1-p2 loop
   The loop latches while both NOR gates are enabled, and gmin stepping stalls
   there. The benches give it a ``.nodeset`` for the state they start in.

Simulation
----------

Operating point of the whole circuit at reltol=1e-5
   Even one bootstrapped switch alone has no operating point at reltol=1e-5,
   because its doubler and boost plates are defined only by leakage. The
   whole-circuit benches run at reltol=1e-4 with a 50 ps step limit. At
   typical the hold bench gave the same figures to four digits at reltol=1e-3
   and 1e-4, so the step limit, not reltol, sets the accuracy there.

Operating point at slow
   At -40 C the leakage on those plates is a few femtoamperes and every
   stepping method failed. ``rshunt=1e12`` gives each node a defined level. It
   is 1e5 times the amplifier's output resistance and droops a held sample by
   well under 1 uV over the tenfold hold.

Small-signal benches without a dc level for the bootstraps
   The loop and noise benches failed their operating point on the boost and
   doubler capacitors of the four switches. Each floating plate is now servoed
   to the level it holds in the hold phase through a 1e12 H inductor, so the ac
   path is the real circuit.

Servo inductors of 1e9 H
   They resonated with the node capacitance near 10 Hz and bent the loop gain
   below 1 kHz. They are 1e12 H now and the sweep starts at 1 kHz.

``.noise`` aborted
   The noise input source had no ac value. The bench sets one before the noise
   analysis only, so the loop runs see no extra excitation.

Per-device noise of the compiled models
   The per-device integrated line that ngspice prints for the kit's PSP and
   resistor models is not the device total (values near 2e4). The bench sums
   the squares of each device's generator lines instead, and checks that they
   add up to the total output noise within 5 %.
