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

OTA gain of 72.5 dB hot at the low supply
   ``ota_ac`` gave 72.5 dB at ss, 1.08 V, 85 C and 74.6 dB at ff, 1.08 V,
   85 C. The folding node sat at 0.17 and 0.19 V there, at the edge of
   saturation of the sinks (gm/gds near 10), and the NMOS-cascode booster's
   own sinks sat at the same level, so that booster's loop gain was 54. From
   the operating point the NMOS side gave about 2.9 Mohm against 8.8 Mohm for
   the PMOS side. A narrower vcn diode (``Mcn``, 0.6 um) now puts the folding
   node at 0.13 to 0.26 V over the crossings, ``Mbncas`` at a lower density
   lifts the booster's own folding node to 0.24 to 0.37 V, and the booster's
   loads are cascoded from vcp (``Mbnlc``). Its loop gain is 110 to 214 and
   the OTA gain is 78.6 dB at the worst crossing (ss, 1.08 V, 85 C). vcp and
   the folded node are unchanged, so the PMOS cascode keeps its headroom at
   1.08 V.

Long booster loads gave little gain
   NMOS loads of l = 2 um in the PMOS-cascode booster raised its loop gain only
   from 17 to 26 at ss, 1.08 V, 85 C, because the long lv NMOS still had
   270 kohm at 9 uA (an early voltage near 2.4 V). The sixteen-fold gate area on
   ``bpcm`` cut that booster's common-mode margin to 48 deg at ff, 1.32 V,
   85 C. Its loads are
   l = 1 um now (loop gain 21 to 33, margin 69 deg or more), and the
   NMOS-cascode booster got a cascode instead of a longer load.

Booster loads starved by longer sinks
   With ``Mbnsink`` at l = 1 um the sinks took 22.7 uA at the same vbn instead
   of 20 uA, more than the booster CMFB's two tails could return through the
   loads, so the booster outputs fell to 0.09 V and the OTA outputs went to the
   rail. The booster sinks stay at l = 0.5 um, matched to the vbn reference.

NMOS-cascode booster common-mode margin of 44 deg, then 34 deg
   ``loops`` gave 43.9 deg at ff, 1.32 V, -40 C. The cascoded load raised the
   loop gain of that common-mode loop and the margin fell to 34 deg. A wider
   booster input pair (15 um) was tried for gain as well, but it moved the
   differential booster crossing up to 475 MHz with 30 to 42 deg, so the pair
   stays at 5 um. 75 fF from ``bncm`` to each booster output (``Cbnff``)
   carries the common-mode signal past the sense pairs and their tail nodes,
   while differential signals cancel on ``bncm``. The common-mode margin is
   70.7 deg or more at every crossing. The capacitors also load the booster
   outputs, so the differential booster crosses at 87 to 138 MHz (it was 248 to
   359 MHz) with 74.8 deg or more. With 40 fF the margin was 59 deg, but the
   booster recovered slowly from the large step at slow and the settling error
   there was 0.048 mV. With 75 fF it is 0.003 mV.

Held output common mode 11 to 42 mV above vcm
   The switched-capacitor CMFB keeps on the sense capacitors the difference
   between vcm and its refresh level, which was vbn. The output CM therefore
   sat above vcm by the distance of cmc from vbn, which is the folding node's
   current imbalance over the CMFB gm (12 to 38 mV in ``ota_ac``). The refresh
   level is now ``cmref``, from a replica of a fifth of one folded half whose
   CMFB device is diode-connected through the two cascodes. A first replica at
   a tenth, with 3.5 um single fingers, put its sink at 0.079 of ``Msink1``
   instead of 0.1 (the narrow finger has a threshold 15 mV higher), and cmref
   sat 32 to 39 mV above the cmc the amplifier needs. With the finger widths of
   the main devices it was 1.5 to 10.5 mV off. A wider replica cascode on vcn
   brought that to -0.9 to 7.9 mV, but its source still sat from 29 mV above to
   23 mV below the folding node over the crossings. The replica cascode is now
   split between gnp and gnn, so its source follows the folding node,
   and ``Mrcmfb`` is 0.4 um wider than a fifth to centre the held CM. cmref is
   now within 3 mV of the needed cmc at every crossing, and the held CM error
   is 4.2 mV at slow, 0.8 mV at typical and 1.7 mV at fast.

NMOS cascode cut off while slewing
   The sinks carried I_t/2 + I_b = 130 + 120 uA, so in a full-scale slew the
   side whose input device takes the whole 260 uA tail left its NMOS cascode at
   about -10 uA. Its folding node rose from 0.195 to 0.40 V, the NMOS-cascode
   booster wound up, and the held output overshot by 2.6 mV at typical and
   10 mV at slow 8 ns after the flip switch turned on. The cascodes and tops
   now carry 180 uA (I_b over 2/3 of I_t) and the sinks 310 uA. The sinks, tops
   and PMOS cascodes keep their former current density, so their nodes keep
   their levels. The NMOS cascodes went to 3 uA/um (entry below). The CMFB
   replica follows as a fifth of the new half (62 uA). ``Mrcmfb``, 0.4 um
   wider than a fifth before, held the CM 14 mV high with the new replica and
   is now 0.3 um narrower than a fifth. Power at typical rose
   from 0.94 to 1.09 mW (``signoff sim`` of the hold bench at typical,
   2026-12-25, extracted OTA), and the open-loop gain at ss, 1.08 V and 85 C
   fell from 78.5 to 76.3 dB. The held output now approaches its final value
   from below with no overshoot.

   The repair does not meet its own rows. The hold bench reads a folding-node
   excursion of 102.9, 98.1 and 95.2 mV at typical, slow and fast (at most
   50 mV), and the model bench's transistor run reads a smallest cascode current
   of 17.0, 1.7 and 48.0 uA in the first 8 ns after turn-on, 0.099, 0.013 and
   0.230 of the current before the step (at least 0.25). Both come from
   ``signoff sim`` of the bench at each corner, 2026-12-25, extracted OTA. The input pair
   delivers 10 to 30 uA more than its tail current for about a nanosecond after
   turn-on, because the tail node, loaded by 260 um of tail device and both
   input devices, discharges as the amplifier inputs move. The tail and the
   tops scale together over the corners (199 and 131 uA at slow), so the share
   left is smallest where the tail is weakest. The
   folding node's rise follows the cascode's gate-source voltage at a sixth of
   its current, about 100 mV in moderate inversion, before the booster can pull
   its gate down (about 3 ns). A trial with 220 uA in the cascodes and tops
   gave 85 mV and a smallest share of 0.22 at typical, and lowered the slow
   gain at 1.08 V and 85 C to 75.0 dB (74.7 dB in the worst mismatch sample),
   so that sizing was not kept. An excursion of 50 mV needs the cascode to keep
   about 40 % of its current, that is I_b near I_t, which the gain at the low
   supply does not allow with the present sinks and boosters.

Hold loop with positive feedback in a mismatch sample at slow
   With the cascodes at 45 um (4 uA/um, as before the repair) the loop bench at
   slow lost the hold loop in mismatch sample 1: its loop gain started at
   -174 degrees, so no margin could be read. The operating point of that sample
   held ``fn`` at 0.099 V and ``fp`` at 0.117 V, against 0.115 and 0.120 V in
   the same sample before the repair, which leaves the sinks at the edge of
   saturation at -40 C. The cascodes are now 60 um (3 uA/um). Their smaller
   gate-source voltage lifts both folding nodes, and every sample holds the
   hold loop above 85 deg at slow (``signoff sim`` of the loop bench at slow,
   2026-12-25, extracted OTA).

Folding node still lifted by 110 mV after the cascode repair
   ``tools/fold_probe.py`` reruns the first full-scale hold of a hold-bench run
   folder with 0 V probes in the tail, the input pair, the sinks, the CMFB
   devices and both cascodes of the extracted amplifier. On the present sizes
   (``build/sim/base_hold_typ`` and ``base_hold_slow``, 2026-12-25) it reads a
   folding-node excursion of 116.4 mV at typical and 108.0 mV at slow and a
   smallest cascode share of 0.057 and 0.002, which matches the hold and model
   benches. The cascode loses its current in three steps.

   The p1 edge pulls the summing nodes' common mode down by 115 mV before p2
   rises, and the tail node follows by 90 mV, so the pair already delivers 30
   to 40 uA more than the tail and both folding nodes sit 12 mV high when the
   excursion is first read. When the flip switch turns on, the tail node falls
   another 80 mV with the input that takes the tail, and the pair delivers up to
   336 uA at typical against a quiescent tail of 249 uA. About 60 uA of that
   excess comes out of the tail device's own terminal, whose drain and
   gate-drain capacitance acts as 170 to 200 fF, and the rest from the pair and
   the wiring. The cascode falls from 173 to 10 uA at typical and to 0.2 uA at
   slow (tail 199 uA, cascode 134 uA). For the next 1.5 ns the output common
   mode stands 30 to 39 mV low, after the flip switches have connected the
   outputs to the bottom plates. The switched-capacitor CMFB answers as it
   must, and its devices then carry 20 to 36 uA less, which holds
   the cascode near 20 uA at typical and 9 uA at slow. Throughout the event the
   boosted gate follows the folding node through the cascode's gate-source
   capacitance by about 0.3 of its rise, so the folding node rises by about 1.4
   times the fall of the gate-source voltage.

   No sizing was found that meets both rows together with the noise, gain and
   common-mode rows. The trials below kept the 260 uA tail. The probe figures
   are of the first hold, and the hold-bench figures of both polarities.

   .. list-table::
      :header-rows: 1
      :widths: 40 12 12 12 12 40

      * - Trial
        - Excursion, typical
        - Excursion, slow
        - Share, typical
        - Share, slow
        - Cost
      * - 150 fF from each summing node to its folding node (probe)
        - 86.3 mV
        - 72.3 mV
        - 0.111
        - 0.067
        - loads the input
      * - 200 fF there, and 20 kohm between ``cmc`` and the CMFB gates (probe)
        - 68.2 mV
        - 57.1 mV
        - 0.202
        - 0.114
        - loads the input, less CM margin
      * - 230 uA tops and cascodes, 360 uA sinks, 200 fF as above (drawn)
        - 63.9 mV
        - 49.9 mV
        - 0.279
        - 0.246
        - gain 74.65 dB at ss, 1.08 V, 85 C
      * - the same with the 20 kohm filter drawn (rppd)
        - 54.0 mV
        - 42.7 mV
        - 0.369
        - not read
        - fast corner 64.4 mV, noise 211.7 uV at fast, CM loop 52.3 deg
      * - the 230 uA trial with 200 fF from each boosted gate to vss and half-size
          CMFB devices (drawn)
        - 55.7 mV
        - 47.7 mV
        - 0.321
        - not read
        - settling 0.366 mV at slow
      * - the 20 kohm trial with the NMOS-cascode booster doubled (probe)
        - 47.3 mV
        - not read
        - 0.354
        - not read
        - fast corner not run
      * - present sizes, sink gates kicked by 8 fF from p2 and top gates by
          25 fF from p2b, each behind a resistor from its bias (probe)
        - 72.9 mV
        - 68.9 mV
        - 0.197
        - 0.076
        - the kick reaches ``vbp`` and raises the tail
      * - kicks of 16 fF and 50 fF, the tail gate behind 20 kohm (probe)
        - 80.8 mV
        - 58.4 mV
        - 0.377
        - 0.229
        - the other folding node falls 80.8 mV

   The capacitor from each summing node to its folding node cancels the charge
   of the tail node, because the input that drops with the tail node drives it,
   but it lowers the feedback factor from 0.909 to 0.831, and the noise of the
   folding node, mostly from the NMOS-cascode booster, then reaches the input
   through it. With 230 uA in the tops the noise at fast is 211.7 uV against
   200 uV. The filter on the CMFB gates delays the CMFB's answer but leaves
   52.3 deg of common-mode margin at 1.32 V and -40 C. The resized half also
   moved the held common mode 15 to 30 mV from vcm, with a corner spread that
   one ``Mrcmfb`` trim could not centre. 1.35 pF on ``vbp`` changed nothing, and
   a tail device at l = 0.25 um needs 192 um for the same current, so its
   capacitance falls by a quarter only.

   The other side bounds the excursion as well. Its cascode takes the whole
   tail on top of I_b, up to 278 uA against 173 uA at typical, and its folding
   node falls 39.8 mV on the present sizes and 49.5 mV in the best drawn trial,
   where the cascode reached 334 uA. Every trial that gave the starved side
   more current pushed the other side down, so 50 mV on both sides needs the
   cascode current to stay within about 40 % of its quiescent value on both,
   that is I_b of about 1.25 I_t. With the 260 uA tail that the noise row asks
   for, this is well beyond what the gain at 1.08 V and 85 C allows (74.65 dB
   at 230 uA). The sizes stay as they were. The
   trials are in ``build/sim`` and ``build/probe`` of the runs of 2026-12-25
   and 2026-12-26 (``a_hold_*``, ``a2_hold_*``, ``a3_hold_*``,
   ``a4_hold_fast``, ``a4_noise_fast``, ``a_ac_slow``, ``a3_loops_typ``, and
   the probe folders ``cn_*``, ``e1_*``, ``a_*``, ``a3_typ``, ``p1_typ`` to
   ``p3_typ``, ``k2_*``, ``k3_*``).

CMFB steering moved to the PMOS tops, trials
   The CMFB devices on the NMOS sinks take their current out of the slewing
   side's cascode while the output common mode stands low. In the trials below
   the sinks were fixed at 91 um (364 uA on the vbn mirror, 314 uA read by the
   probe at typical), and each top was split into a fixed part on ``vbp`` and a
   PMOS part on ``cmc``. The cascodes carried 230 uA, the summing-node
   capacitors were left out, and the replica had its PMOS steering device
   diode-connected through the two cascodes. The NMOS cascodes went from 60 to
   80 um, because at 230 uA the 60 um devices put the folding node at 0.145 V
   at 1.08 V and -40 C and the open-loop gain there fell to 51 dB. The
   refresh and share switches on ``cmref`` and ``cmc`` became PMOS or
   transmission gates, as both nodes sit near ``vbp``, and the open-loop,
   loop and switch benches centred their CM servo on ``vbp``.

   .. list-table::
      :header-rows: 1
      :widths: 34 11 11 11 11 22

      * - Steered part of each top
        - Excursion, typical
        - Excursion, slow
        - Held CM, typical
        - Held CM, slow
        - Cost
      * - 100 uA in 100 um, 130 um fixed (``r3_hold_typ``, ``r4_hold_slow``)
        - 94.4 mV
        - 70.0 mV
        - 5.1 mV
        - 27.7 mV
        - share 0.123 at typical (``r4_model_typ``)
      * - 150 uA in 150 um, 80 um fixed (``r5_hold_typ``, ``r5_hold_slow``)
        - 93.6 mV
        - 63.2 mV
        - 3.9 mV
        - 20.1 mV
        - held CM at slow
      * - 150 uA in 40 um, 80 um fixed (``r6_hold_typ``, ``r6_hold_slow``)
        - 95.3 mV
        - 62.6 mV
        - 9.9 mV
        - 4.4 mV
        - gain 71.0 dB at ss, 1.08 V, 85 C (``r2_ac_slow``)
      * - the 40 um trial with 200 fF from each summing node to its folding
          node (``r8_hold_typ``, ``r8_hold_slow``)
        - 61.1 mV
        - 43.1 mV
        - 10.1 mV
        - 4.5 mV
        - 74.6 mV and held CM 17.7 mV at fast (``r8_hold_fast``), gain as
          above, loads the input
      * - 60 uA in 30 um, 170 um fixed (``r7_ac_*``)
        - not run
        - not run
        - not run
        - not run
        - replica off by 0 to 47 mV over the corners (operating points in
          ``build/trim``)

   Without the summing-node capacitors the folding node of the slewing side
   still rose by 63 to 95 mV, against 108 to 116 mV with the steering on the
   sinks. With them it met 50 mV at slow only, and the other folding node fell
   50.7 mV at typical, as in the earlier trials. That trial met the cascode
   share in the model bench at typical (0.275, ``r8_model_typ``) and fast
   (0.278, ``r8_model_fast``), while its open-loop operating point at slow did
   not converge (``r8_model_slow``). The probe of the first hold of
   ``r3_hold_typ`` (``build/probe/r3_typ``) reads 63.6 mV and a cascode share
   of 0.538, so the CMFB no longer starves the cascode in that hold. The pair
   still delivers 90 uA above its quiescent current. In that hold the folding
   node peaks 57 mV above the bench's end value, so the bench's 94.4 mV comes
   later in its window, past the 215 ns that the probe covers.

   The gate capacitance of the steering devices is the cost. At 150 um on each
   side it is several times the 300 fF of the two sense capacitors, so the
   share of an output CM step that reaches ``cmc`` falls, the CM loop slows,
   and the held CM at slow was 20 to 28 mV off. A narrow device at 150 uA needs
   so much gate drive that it leaves the top near its saturation edge, and the
   low-supply gain fell below 74 dB. With a small steered share the replica
   cannot follow the corners, because a fixed top and a fixed sink on two
   mirrors differ by more than the steered part can absorb at a fixed gate
   voltage. The sizes stay as they were. The runs are in ``build/sim`` of
   2026-12-26.

   Two failures came up on the way. A tie placed inside the row of the tops was
   extracted with two ``pnpMPA`` devices between ``vss``, ``avdd`` and ``up``,
   and the operating point of the open-loop bench at slow did not converge. The
   steering devices were then given a row of their own, with ties at its ends
   only in the trial layout. With ``cmc`` on PMOS gates the hold bench's
   operating point at slow did not converge with rshunt at 1e12 and needed
   1e10.

Start of the CMFB control node chosen by the supply
   The hold, ripple and start-up benches started ``cmc`` from a value picked by
   vdd alone (vbn at the three corners), so a crossing at 1.08 V on ff started
   up to 0.15 V away from vbn, and any change of the CMFB left the values
   stale. Each
   bench now runs an operating point first, reads ``cmref`` and starts ``cmc``
   there with the outputs at vcm, which is the charge the sense capacitors
   converge to.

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

Held output third harmonic of -66 dBc at 9.4 MHz
   A coherent full-scale 9.375 MHz sine (15 cycles in 32 samples) through the
   whole circuit gave -66.2 dBc HD3 of the held output at slow. The cause was
   taken to be the boosted gate lagging the input through the weak ``Mtrack``.
   The tracking run (``benches/tracking.sp``, the clock stopped in track after
   three cycles) disagrees: the voltage across the sampling capacitors has
   -83.5 dBc HD3 at slow and -89.9 dBc at ss, 1.08 V, 85 C, with the gate
   0.61 ns behind the input. In the sine run the bottom plates at the sampling
   instants carry -108 dBc, and the third harmonic sits on the top plates,
   3 ns before p1e falls as much as at the edge. A hand run of the sine deck
   with the top-plate switches at 30 um instead of 10 um, and an earlier
   sizing of the strong tracking path below, gave -78.8 dBc against -67.6 dBc, so
   the harmonic comes from the top-plate switches in clocked operation. Their
   on-resistance at slow is about 530 ohm, because vcmi sits at 0.37 V there
   while the ``switches`` bench reads them at 0.25 V. The sampler is not
   changed here, so the held-output row stays missed at -67.3 dBc (``model_sine``
   at slow, 2026-12-25, with the strong tracking path below). Typical and fast
   give -76.2 and -81.0 dBc.

Switch stress of 1.386 V at fast against the 1.35 V budget
   Steps arriving in track left 1.386 V gate-source on ``Mfloor``, because
   the bottom plate followed a falling input through the weak ``Mtrack``. A
   strong path, ``Mtrack_strong`` (2 um), now ties the bottom plate to the
   input in track. Its gate, ``drive``, follows the switch gate through
   ``Rdrive`` (40 kohm) and ``Cdrive`` (30 fF), so it conducts about a
   nanosecond after the gate has risen and the turn-on keeps its slow rise.
   ``Mdrive_release`` discharges ``drive`` into the middle node when the hold
   starts. Without it the strong path held the bottom plate up at the start of
   the hold and put 1.398 V drain-source on ``Mtransfer``. ``Cdrive`` first
   returned to the bottom plate, where it took its charge from the boost
   capacitor and lowered the gate drive at fast from 1.201 to 1.152 V. It
   returns to the top plate now, which it follows in track. ``Cfollow`` went
   from 110 to 40 fF, because the strong path carries steps in track, and
   with 110 fF a step in hold pulled the grounded bottom plate below vss and
   left 1.384 V gate-drain on ``Mground``. The gate lags the input by 0.15 to
   0.16 ns in track at slow (0.61 ns before). The bootstrap bench at fast now
   gives 1.3627 V, which is the overshoot of p1b above avdd on the gates of
   ``Mground`` and ``Mdischarge``, and no device of the switch sees more. The
   budget row stays missed until the clock generator's overshoot is lower.

Gate drive at 0.903 avdd in the init cycles at fast with the strong path
   The gate of ``Mtrack_strong``, ``Rdrive`` and ``Mdrive_release`` add
   load to the boosted node. With a 2 um ``Mtrack_strong`` and 1.38 pF of
   boost capacitor the start-up bench gave 0.903 avdd at fast against the 0.9
   row, where the switch before this change gave 0.910. ``Cboost`` is 1.43 pF
   now. The drawn switch's wiring will lower the boost ratio again, which
   lowers the stress and the gate drive together, so ``Cboost`` is to be set
   again from the extracted cell.

Drawn flip switch slow to turn on at slow
   With the switch drawn and extracted, the flip switch's gate rose to 0.45 V
   in the first nanosecond at slow and stalled near 0.63 V in the block run of
   the model bench, whose block run then found fewer than two turn-ons and
   stopped. The hold bench's settled error at slow rose from 0.004 mV with the
   switch's schematic to 0.177 mV. The doubler nodes carry 5 and 10 fF of
   wiring against 30 fF doubler capacitors, so n2 no longer cleared avdd by the
   charge device's threshold and the boost capacitor stopped near 1.04 V. The
   turn-on pulse (about 1.5 ns) then ended before the gate had risen, and
   ``Mrelease`` pulled ``control`` back towards avdd and turned the transfer
   PMOS off. The doubler capacitors are 45 fF and ``Cdelay`` is 90 fF (pulse
   near 3 ns), and the hold bench gives 0.015 mV at slow (``signoff sim`` of
   the block and hold benches at slow, 2026-12-25, every drawn block
   extracted). A 12 um transfer PMOS helped a little more and was left out,
   and a longer ``Mrelease`` made the stall worse.

Gate drive of 0.968 V at slow with the drawn switch
   The drawn gate and top plate carry 11 and 15 fF of wiring, and with the
   1.43 pF boost capacitor the input switch's gate drive at slow fell to
   0.9676 V against 0.97 (bootstrap bench, 2026-12-25). ``Cboost`` is 1.67 pF
   now, which gives 0.980 V at slow and raises the stress at fast from 1.362
   to 1.371 V, still inside 1.4 V. The worst device is now ``Mtrack_strong``,
   whose gate follows the boosted gate while its source sits on the bottom
   plate. The ``.ci/run`` of 2026-12-25 at 20:51 then read 0.896 avdd of gate
   drive in the init cycles at fast, against 0.9, because the bcs capacitors
   there are 10 % below nominal while the gate's load is not. ``Cboost`` is
   1.88 pF now: 0.907 avdd at fast in the start-up bench, with 1.385 V of
   stress at fast in the bootstrap bench (``signoff sim`` at fast,
   2026-12-25).

Strong tracking device at 1.385 V on falling input steps
   With the 1.88 pF boost capacitor a 0.4 V input step falling in 0.1 ns put
   1.385 V gate-source on ``Mtrack_strong`` at fast when it arrived as the
   switch opened, and 1.368 V in mid-track (``build/sim/boot_fast_base``). The
   bottom plate lagged the input by up to 0.14 V, because the 2 um device
   could not carry the bottom plate's charge in that time, and ``drive`` fell
   by only three quarters of the top plate's step, because 10 fF of its wiring
   returns to nets that stay put (``delayed`` and vss). ``Mtrack_strong`` is
   6 um and ``Cdrive`` 60 fF now, which leave 1.31 V for the step in mid-track
   and 1.32 V as the switch opens. The same step 25 ps earlier or later gives
   1.342 V and 1.293 V (hand runs of the bench's deck at fast).

   The wider device couples input steps in hold into ``drive`` and, through
   ``Mdrive_release``, into the middle node, and the gate, ``drive`` and the
   bottom plate then fell 33 mV below vss, which put 1.353 V on ``Mprotect``
   and ``Mdrive_release`` (gate at avdd). ``Mdischarge`` went from 1.08 to
   1.5 um, which holds the middle node, and ``Mground`` from 2.5 to 3 um,
   which holds the bottom plate, so the dips are 30 mV at most. The new loads
   on the boosted node cost gate drive, so ``Cboost`` is 1.97 pF. The
   bootstrap bench gives 1.3493 V at fast, with 1.1999 V of gate drive, and
   0.9879 V of gate drive at slow (``signoff sim`` at fast and slow,
   2026-12-26, runs ``build/sim/boot_fast_r6`` and
   ``build/sim/boot_slow_r6``), and the start-up bench gives 0.909 avdd in the
   init cycles at fast (``build/sim/startup_fast_r6``). The worst devices at
   fast are now ``Mdrive_release`` and ``Mprotect`` under steps in hold, and
   ``Mground`` under the p1b overshoot (1.345 V).

   Three variants were dropped. ``Cfollow`` at 20 fF halved the bottom
   plate's dip in hold, but in the supply-ramp bench the input step at the
   start then lifted the top plate less than the switch gate, and the
   transfer PMOS was forward-biased by 0.113 V at fast. A 3 um
   ``Mdrive_release`` held ``drive`` better, but in track its source, the
   middle node, sits a threshold below avdd, and at fast it leaked enough
   charge from ``drive`` and the gate to cost 10 mV of gate drive. A 1.5 um
   ``Mdrive_release`` gave 1.348 V, but the hold bench's operating point at
   slow then failed in every fallback, so it is 1 um.

   At slow, where no stress row is judged, the flip switch's
   ``Mdrive_release`` now sees 1.364 V drain-source as the switch opens
   (1.329 V before). ``drive`` falls with the top plate while the wider
   ``Mdischarge`` takes the middle node down sooner.

Stress repair taken back out after the clean-clone run
   The clean-clone ``.ci/run`` of 2026-12-26 at 01:26, with the stress repair
   above and the split complement rails, failed on two rows that were met
   before. The hold bench found no operating point at slow with rshunt at
   1e12 (1e11 converged and gave 0.0167 mV), and the ripple bench gave
   0.636 mV at slow in mismatch sample 1 against 0.2 mV. The new devices change
   the order of the mismatch draws, so every sample was a new draw. With 3 pF
   in place of 6 pF on vcmi the same sample gave 0.636 mV again, and with the
   earlier bootstrap and clock generator all five samples at slow met the row
   (0.0678 mV at most, ``signoff sim`` of ``ripple`` at slow, 2026-12-26). In
   the failing sample, the amplifier on a ripple-free supply while the rest of
   the circuit kept the ripple gave 0.087 mV (a hand run of the sample's
   deck), so the supply path is in the amplifier, which under that draw has
   little rejection at slow. That weakness is not mended yet, and the
   bootstrap and the clock generator are back at the 1.88 pF switch with the
   single complement rails, which give 1.3849 V of stress at fast. The sizes
   above are kept here for the next attempt.

Doubler overstressed when the clock starts from rest
   At rest the doubler plates do not stay at avdd and about 1.8 avdd. Both
   leak to avdd, after a pause in the clock as well as before its first edge.
   The first edge then lifts one plate by about 0.8 dvdd while it pulls the
   other down as far, and the 0.5 um cross-coupled device of the falling plate
   could not hold it against the phase drivers' edges of about 50 ps. The
   ``clock_start`` bench, which starts the whole circuit from its operating
   point with the clock at rest and reads every device from t = 0, gave
   1.8972 V gate-source on ``Mdouble2`` at fast with the clock started low or
   high. With the supplies up in 20 ns and the clock running it gave 1.5631 V
   on ``Mdouble2`` and 1.514 V on ``Mcharge``, whose gate was pumped while the
   boost capacitor was still nearly empty (``signoff sim`` at fast,
   2026-12-26, ``build/sim/start_fast_base``, drawn blocks extracted). The
   earlier benches preset the plates or ramped the supplies over 200 ns with
   the clock running, so the doubler pumped up gradually.

   Wider doubler devices hold the falling plate, but their gates load the
   plates. With a 5 um ``Mdouble`` and a 3 um ``Mcharge`` the doubler stayed
   within 1.4 V, while n2 reached only 1.70 V at slow and the input switch's
   gate drive fell from 0.989 to 0.939 V against 0.97 (``signoff sim`` of the
   bootstrap bench at slow, ``build/sim/boot_slow_r1``, drawn blocks
   extracted). ``Rdouble1`` and ``Rdouble2`` (5 kohm) now feed the doubler
   capacitors. The
   plates move over about 0.25 ns whatever the drivers' edges, and a 1 um
   ``Mdouble`` holds the falling plate at avdd. Where the boost capacitor starts
   empty, the slowed n2 lets a 2 um ``Mcharge`` charge the top plate as a
   follower, so its gate stays about a threshold above its source. The
   wider ``Mcharge`` also charges the top plate more fully at slow. At fast the
   start from rest low gives 1.3626 V and the 20 ns ramp 1.3602 V, both on
   ``Mground`` under the p1b overshoot as in steady operation. The bootstrap
   bench gives 1.3688 V at fast (1.385 V before) and 0.9911 V of gate drive at
   slow, and the start-up bench 0.904 avdd in the init cycles at fast
   (``.ci/run`` of 2026-12-26 at 15:43, commit fb2c8e3, drawn blocks
   extracted). Each new resistor is a device of its own, so every mismatch
   sample after the input switches is a new draw. The ripple row
   held at all three corners with them (0.0932 mV at worst, slow sample 4).

   In that change the hold bench at slow found no operating point with
   rshunt at 1e12, although a 0.5 um ``Mdouble``, a 1 um ``Mcharge`` or
   shorted ``Rdouble`` resistors each converged alone. It runs at 1e11, which
   converges by gmin stepping.

Flip switches overstressed at the first holds after a rest in track
   The switched-capacitor CMFB held no dc level while the clock rested, so the
   operating point put ``cmc`` where sources and leakage left it: 0.178 V at
   rest high, with the output common mode at 1.30 V. The first holds then
   drove the positive output to 1.10 to 1.17 V, beyond the full scale that the
   flip switch's turn-off is sized for; its gate stayed on the top plate near
   2.3 V while ``Mdischarge`` took the middle node to about 0.7 V. At fast
   ``Mdrive_release`` read 1.527 V from rest high and 1.5966 V from rest low
   with ``cmc`` held at its rest-high level, and after a rest high the first
   held outputs read 0.137, 0.360, 0.398 and 0.3999 V for 0.400 V
   (``signoff sim`` of ``clock_start`` at fast into ``build/sim/cs_before``,
   2026-12-26).

   ``cmkeep``, a block of its own beside the OTA, now gives ``cmc`` a dc
   level. Two NMOS pairs compare ``outp`` and ``outn`` each with vcm, so a
   differential output moves the pairs oppositely and cancels, and an eighth
   of the difference of their currents goes into ``cmc`` through mirrors of
   eight 1 um or 0.5 um fingers against one. At fast the start rows read
   1.3602 V from rest high, 1.3625 V from rest low, both on ``Mground`` under
   the p1b overshoot as in steady operation, and the first held outputs after
   a rest high are within 0.39 mV from the second hold. The held common mode
   reads 3.93, 4.26 and 4.18 mV at typical, slow and fast (3.22, 6.09 and
   5.80 mV before). Figures from the ``.ci/run`` of 2026-12-27 at 05:03 with
   the drawn keeper extracted.

   With the keeper alone the first hold after a rest high still read 17.58 mV
   low at fast (``.ci/run`` of 2026-12-27 at 05:03). At rest the input
   switches' boost capacitors get no charge phase, and the operating point left
   the gate of ``xinp`` at 0.675 V with 0.8 V on its input, so the first track
   sampled through a switch that was barely on. The precharge device of the
   next entry mends it.

   The model's hold deck found no operating point at slow with the keeper,
   because the keeper closes a loop of very high gain on ``cmc``. Nodesets of
   the keeper's mirror and tail nodes near their levels let Newton converge at
   rshunt 1e12.

   Left out on the way: the same keeper inside the OTA. Its nets fitted only
   with a fix of ``layout/rows.py``, whose ``place_row`` returns the x of a
   row's last part as the row's width and so holds the Metal4 spines within
   half the row. That fix alone moves every spine of the OTA, and the model's
   shortened-hold row at slow went from 16.0 to 20.0 % with it and to 21.3 %
   with the keeper (``signoff sim`` of ``model`` at slow into
   ``build/sim/model_slow_rows`` and ``build/sim/model_slow_r11``), over a
   tenth on a listed miss. With the pairs' output mirrors taken from diodes of
   2 um fingers against 0.5 um outputs the keeper had balanced 21 mV low at
   slow, and a single pair with ``outp`` and ``outn`` on one side at 15 nA reads
   a full-scale difference as 170 mV of common mode; an NMOS of 0.5 um width
   passes 2 to 4 nA at zero gate voltage at ff, 85 C, so no mirror there works
   at a few nanoamperes.

Charge device over 1.4 V when the clock starts microseconds after the supplies
   With every node from 0 V, the supplies up over 1 us with the clock at rest
   and the first clock edge 3 us after the ramp, ``Mcharge`` of the positive
   flip switch reads 1.4235 V gate-source at fast with the clock at rest low,
   and that of the positive input switch 1.4099 V at rest high (``signoff
   sim`` of ``clock_late`` at fast into ``build/k5/clock_late_fast``,
   2026-12-27). The switch resting in its boost phase has had no charge phase,
   so its boost capacitor is empty and both plates drift up together during
   the wait. At the first edge ``Mground`` pulls the bottom plate to vss and
   drags the top plate down while the doubler pumps n2, so ``Mcharge`` sees
   over 1.4 V before it has charged the top plate. The other start-up runs
   start from the operating point or start the clock with the supplies, and
   neither leaves the plates where a wait does.

   Fix: ``Mprecharge``, a 2 um NMOS from avdd to ``top`` with its gate on
   avdd, holds the top plate within a threshold of avdd while the boost
   capacitor is empty. The first edge finds ``top`` at 1.05 to 1.12 V with
   avdd at 1.32 V, and the largest gate-source voltage of ``Mcharge`` over the
   two late starts is 1.327 V, on the input switch at the first edge from rest
   high, read from the waveforms of the run below. In operation ``top`` is
   at avdd or above and the device is off. It sits between ``Mfloor`` and
   ``Mcharge`` in the drawn row, and the bootstrap keeps its 76.2 x 82.6 um.
   At fast the late starts read 1.3603 V from rest low and 1.3601 V from rest
   high (``signoff sim`` of ``clock_late`` at fast into
   ``build/s26/clock_late_fast``, 2026-12-27). The resting input switch's gate
   now also stands near avdd above its input, and the first hold after a rest
   in track is within 0.0076 mV of the sixth at fast (``clock_start`` into
   ``build/s26/clock_start_fast2``). At 1 um the late starts held as well
   but the first hold after a rest read 0.568 mV off, so the device is 2 um.

   Costs, all at fast unless named, from ``signoff sim`` runs into
   ``build/s26`` on 2026-12-27: the steady switch stress rose from 1.3688 to
   1.3744 V (``Mpulse_delay`` of the negative input switch, gate-drain), 0.4 % on
   the listed ``switch_stress_budget``; the gate drive fell from 1.1932 to
   1.1886 V, and reads 0.9877 V at slow against 0.97 V; ``init_gate_drive``
   fell from 0.9041 to 0.9006 against its limit of 0.9, the thinnest margin of
   the rows the device moved (0.9095 at typical and 0.9145 at slow, from
   0.9126 and 0.9188); ``fold_excursion`` read 112.7 mV against 111.2 mV, and
   ``model_short_hold`` 51.8 % at typical and 44.1 % at fast against 52.3 and
   45.0 %. The ``.ci/run`` of 2026-12-27 at 10:07 gave the same figures and
   further the well bias over the supply ramp at 0.0814 V at fast (0.0748 V
   before, limit 0.1 V) and the held-output HD3 at slow at -85.68 dBc
   (-87.18 dBc, limit -70 dBc). Its mismatch samples differ from the earlier
   run's, since the netlist holds one more device in each switch: the
   untrimmed offset spans -1.1 to 4.5 mV against -7.5 to 3.6 mV, and the
   ripple row reads at most 0.029 mV against 0.094 mV.

   At the four ff, 1.32 V crossings (``make crossings`` of 2026-12-27) every
   stress row is within 1.4 V. The steady bootstrap bench at -40 C with wcs
   passives, which read 1.4011 V before, reads 1.3938 V, and the first hold
   after a rest is within 0.0128 mV at each.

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

Run changes outside the gap at the crossings
   The bench placed its two gap-case run changes at an offset after the
   falling clock edge chosen from dvdd alone, so at ff with 1.08 V and at ss
   with 1.32 V no change landed in the p1 to p2 gap (``make crossings``,
   ``run_gap_edges`` = 0). Run now changes once a cycle at 0.30 to 1.65 ns
   after the falling edge, and three to five changes land in the gap at the
   corners and at those crossings.

Operating point stalls in the p1-p2 loop
   The loop latches while both NOR gates are enabled, and gmin stepping stalls
   there. The benches give it a ``.nodeset`` for the state they start in.

Complement phases 40 mV above dvdd at fast
   As p1 rises, p1b overshoots dvdd by 40 to 43 mV before it falls, and p2b
   likewise, which puts 1.36 V gate-source on ``Mground`` and ``Mdischarge``
   of every bootstrapped switch at fast. With the 1.43 pF boost capacitor the
   overshoot set the switch stress budget row while the boosted devices stayed
   below it. Halving the complement
   pre-drivers (``sg13g2_inv_8`` in place of ``sg13g2_inv_16``) in a hand run
   of the bootstrap bench at fast moved it only from 1.363 to 1.359 V, and
   the change was not kept.

Complement overshoot from the output PMOS channel
   The overshoot of p1b and p2b is the channel charge of the output stage's
   PMOS. The pre-driver turns the PMOS off before the NMOS conducts, and half
   of the channel charge goes to the rail. The overshoot peaks while p1 is
   still below 0.2 V and the switches' boosted nodes have not moved, and dvdd
   sags by 7 mV at that moment, so neither the switches' clkb loads nor the
   0.5 ohm supply resistance cause it. A weaker pre-driver leaves the charge
   as it is, which is why halving it changed little.

   The second ``inv_16`` of each complement rail is now driven by four
   ``sg13g2_nor2_2`` with tied inputs, which fall as fast as the ``inv_16``
   pre-driver and rise four times slower. Its PMOS stays on while the first
   half turns off and takes up that half's charge, and both halves still pull
   the rail up together. p1b reaches 1.3453 V at fast in the bootstrap bench
   (``build/sim/boot_fast_r6``, 1.3619 V before), and the slowest edge is
   0.146 ns at slow (``build/sim/clkgen_slow_r4``). A second half delayed by
   two inverters gave 18 mV of overshoot, but it also delayed the rising edge
   by 25 ps, and a step arriving as the switch opened then put 20 mV more on
   ``Mtrack_strong``. A first half of one ``inv_8`` gave 13 mV and slowed the
   falling edge, which put 1.356 V gate-drain on ``Mpulse_delay`` for a step
   arriving just after the switch closed. Both were hand runs of the bootstrap
   deck at fast.

   The split rails were taken back out with the stress repair (entry "Stress
   repair taken back out after the clean-clone run").

Sequencer
---------

Transistor-level edge deck stopped at 150 ns
   ``benches/sequencer_cells.sp`` on the flow netlist stopped with "timestep
   too small" at the dvdd source 150 ns into the run, with ngspice's default
   options and a 20 ps step. With gear integration and reltol=1e-4, as in the
   start-up bench, it runs through. A 1 ns step in ``.tran`` cut its
   cost from 208 to 28 CPU seconds a simulated microsecond at typical. The
   run and ready edges stayed on the same clock edges, and the reset-to-output
   delays moved by less than 1 ps.

Start-up deck at 282 s a microsecond with the sequencer at transistor level
   With the routed sequencer as the kit's cells in the whole circuit, the
   start-up bench took 677 CPU seconds for 2.4 us at typical, against 282 s for
   2.5 us with a bench source for ``run``. The sequencer's edges cut the step of
   the whole circuit. It now runs in Icarus through d_cosim, on the same routed
   netlist and the kit's cell models, which took 403 s.

Reset read as released while the supplies ramp
   The first d_cosim deck read ``clk`` and ``rst_n`` through kit inverters into
   bridges with fixed thresholds. While dvdd ramped, the inverter on ``rst_n``
   put out less than the threshold, so the logic saw reset released from
   100 ns, and ``run`` rose 0.45 cycles after the supplies were in range. The
   bridges now read the pins themselves, which hold ``rst_n`` low, and the
   inverters stay as pin loads.

Outputs unknown after the first clock edge
   With 0.45 and 0.55 dvdd as the bridge thresholds, the clock passed through
   the unknown state for a few picoseconds at each edge. The kit's flip-flop
   models take a 0 to x edge as a clock and went unknown, so ``run`` and
   ``ready`` sat at the bridge's middle level. Both thresholds are now 0.5 dvdd,
   which leaves no unknown band.

Layout
------

Figures in this section come from ``signoff run`` of the block's own
configuration (``signoff/ota.toml``, ``signoff/sampler.toml`` or
``signoff/bootstrap.toml``) on the drawn block after extraction.

pSD space of 0.24 um between PMOS transistors
   Every pmos PCell draws its own pSD 0.18 um around its diffusion, so two
   transistors 0.6 um apart left 0.24 um between their implants (pSD.b wants
   0.31 um). The script draws one pSD over all transistors of a PMOS row.

nBuLay notch beside a well tie
   The kit's deck derives buried layer from every well wider than about 3 um,
   1 um inside its edge. Wells drawn row by row left steps, and the derived
   layer came within 1.07 um of the 1 um ntap1's own nBuLay (NBL.b wants 1.5 um).
   Each run of PMOS rows now has one rectangular well.

nBuLay width under the keeper's mirror rows
   ``cmkeep``'s two PMOS mirror rows, of 15 and 9 fingers, first lay one above
   the other on avdd, so the one well over both ran past the narrower row's
   ties, and the deck found four nBuLay pieces under 1 um beside them (NBL.a).
   One row of both mirrors with a tie in its middle gave LVS a pnpmpa device
   on avdd and vss that the schematic lacks, and DRC a P+ region more than
   20 um from an n-well tie it counted (LU.a); the cause was not traced. The NMOS mirror row now lies between the two PMOS
   rows, so each has a well of its own (``signoff run signoff/cmkeep.toml``,
   2026-12-27: DRC and LVS clean, 27.0 by 17.0 um).

Open-loop gain at slow down by 1.6 dB after a half-width split
   ``Mbptail`` (one finger of 5 um) was drawn as two 2.5 um devices to keep its
   row symmetric. The narrower devices moved the operating point of the
   PMOS-cascode booster, which settled ``up`` 16 mV nearer avdd, and the top
   sources were left 0.10 V of headroom at slow. The gain fell from 76.6 to
   74.9 dB.
   The script splits a device only into whole fingers and refuses other splits,
   and ``Mbptail`` stands unsplit in the centre of its row.

Folding-node wiring of 56 fF
   Vias along the whole length of each 10 um finger put Metal2 beside the
   Metal2 of the neighbouring diffusion on every finger. With at most three
   vias at the top end of each finger, ``fp`` carries 38 fF of wiring instead of
   56 fF. The largest remaining terms are to ``ts`` (13 fF) and ``vss``
   (10 fF), the nets on the other diffusion of the input fingers and of the
   sinks.

Rows of the folded cascode too wide for LU.b
   With the cascodes, tops and sinks 1.2 to 1.5 times wider, the script
   refused the rows: ``Mrsink`` lay 20.6 um and ``Mcasp1`` 26.5 um from the
   nearest tie of its row. The sinks and their replica now have a row of their
   own below the NMOS cascodes, and the tops a row of their own beside the PMOS
   cascodes. The largest LU.b distance of the drawn OTA is 13.4 um.

Layout script stopping with exit code 0
   ``klayout -zz -r`` swallows a Python ``SystemExit`` and exits 0, so a
   placement error left no GDS and no failure. The script raises its own
   exception, which KLayout reports with exit code 1.

Top plate straps of stacked capacitor rows 1.21 um apart
   The sampling capacitor array stacks rows of unit capacitors. Where a row's
   top plate straps reach down into a channel that holds only one track, they
   came 1.21 um from the plate of the row below (TM1.b wants 1.64 um), because
   the channel had been sized for transistor rows. A channel between two
   capacitor rows is now widened until a strap clears the facing plate or
   strap by 1.64 um.

TopMetal1 slivers beside small capacitors
   On capacitors of 3.2 to 5.5 um the kit's PCell sets the top plate 0.34 um in
   from the MIM edge instead of 0.13 um, so the 1.64 um strap ended 0.2 um past
   the plate and left a notch of TopMetal1 narrower than 1.64 um (TM1.a) in the
   bootstrap's small capacitors. Below 6 um the strap now covers the whole
   capacitor width.

Summing nodes with unequal wiring
   In the first sampler layout each unit row faced a row of the other side,
   column by column, so the risers of ``xp`` and ``xn`` crossed in both
   directions and the channel router gave only one of the two a shared track.
   ``xn`` then carried 93 fF of wiring against 83 fF on ``xp``, 53 fF of it
   to vss against 22 fF, and ``xp`` coupled 22 fF to ``bn``. The script now
   names the differential pairs, which get mirrored tracks or none shared.
   Each summing node carries 90 fF, 31 fF of it to vss and 39 fF across its
   own capacitor, and the coupling to the other side's bottom plate is 3 fF.

Held output 0.1 mV short with the drawn sampler
   With the reset switch in the row of the top-plate switches, the output
   tracks ran beside the summing-node tracks, and each summing node coupled 0.3
   to 0.6 fF to the outputs. Those capacitors see the output swing in hold but
   held no charge in track, so the held output came out 1.6e-4 short: the hold
   bench's sample error at typical rose from 0.035 mV with the sampler's
   schematic to 0.102 mV with it drawn (``signoff sim`` of the hold bench,
   2026-12-25, other blocks extracted), and a run at reltol 2e-5 with a 25 ps
   step gave the same. The reset switch now has rows of its own below the
   top-plate switches, the coupling is below 0.01 fF and the sample error
   0.040 mV.

Layout fault left behind by the shared placer
   The OTA's planted fault patched the dummy fingers in ``layout/ota.py``.
   Once the row placer moved to ``layout/rows.py`` the patch no longer
   applied and the faults check failed. The patch now changes the dummies in
   the placer, which only the OTA's common-centroid rows use.

PCell library failing in two checkouts at once
   Two clean checkouts that drew their layouts at the same time failed with
   "the kit has no PCell cmim", because the kit's PCell library writes its
   preprocessed modules under fixed names into the temporary folder and one
   run removed the other's file. Every KLayout run of the Makefile now has
   ``TMPDIR`` in ``build/klayout`` of its own checkout.

Simulation
----------

Operating point of the whole circuit at reltol=1e-5
   Even one bootstrapped switch alone has no operating point at reltol=1e-5,
   because its doubler and boost plates are defined only by leakage. The
   whole-circuit benches run at reltol=1e-4 with a 50 ps step limit. At
   typical the hold bench gave the same figures to four digits at reltol=1e-3
   and 1e-4, so the step limit, not reltol, sets the accuracy there.

Clock started 3 us after the supplies at a 50 ps step
   The late-start run at fast cost 1158 CPU seconds a case with the 50 ps step
   limit of the other start-up runs, nearly all of it in the ramp and the
   wait, where nothing switches. ``clock_late`` takes steps of up to 2 ns
   there and a source with a breakpoint every 50 ps from 10 ns before the
   first clock edge. With the clock at rest low it reads 1.4235 V
   (``signoff sim`` of ``clock_late`` at fast, 2026-12-27, 168 s and 131 s of
   wall time for its two cases on a machine loaded twice over) against
   1.4236 V from a hand run of the same deck at 50 ps throughout
   (``build/exp/late26``). A hand run of the deck with 0.7 and 0.5 V inputs
   took 82 CPU seconds.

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

Operating points that depend on small size changes
   With the top plates of ``Cbnff`` on the booster outputs, the loop bench
   found no operating point at ss, -40 C at either supply, although the
   capacitors are open at dc. With the top plates on ``bncm`` it converges at
   every crossing. ``ota_ac`` likewise failed at ss, 1.32 V, -40 C with
   ``Mrcasp`` at 30 um in 3 fingers or 32 um in 4, converged with 34 um in 4,
   and with 32 um in 2 fingers reported a false point with the outputs at
   0.15 V. A size change is therefore checked at all nine points.

Clean-clone CI over its CPU budget
   With the bootstrap and sampler drawn, the clean-clone run took 161.5 CPU
   minutes on 8 cores against a budget of 160. Half of it was the ripple
   bench, whose 15 mismatch runs each simulated 1.55 us at a 50 ps step limit.
   The ripple now starts 200 ns earlier, right after the three settled
   reference samples, and the deck steps at up to 100 ps. At slow the five
   samples gave the same offsets and a deviation of 0.0659 mV against
   0.0660 mV, and each run took about a third less time (``signoff sim``
   of ``ripple`` at slow, 2026-12-26).

Start-up bench at a 100 ps step limit
   The ``clock_start`` bench adds about 140 CPU seconds at fast. The start-up
   bench, the longest in CI at about 800 s a corner, now steps at up to
   100 ps like the ripple deck. Every figure it prints stayed within 0.01 mV
   (``init_vgs_ratio`` within 3e-6), and each run took 527 to 585 s against
   768 to 852 s (``signoff sim`` of ``startup`` at the three corners,
   2026-12-26, three runs at once, against the eight-job ``signoff run`` of
   ``signoff/furlock.toml`` at 14:22 on the design of commit 5fe42aa).

Per-device noise of the compiled models
   The per-device integrated line that ngspice prints for the kit's PSP and
   resistor models is not the device total (values near 2e4). The bench sums
   the squares of each device's generator lines instead, and checks that they
   add up to the total output noise within 5 %.

Open-loop gain of 21 to 28 dB under mismatch
   The servos held both amplifier inputs at vcmi, so each mismatch sample's
   input offset (a few mV) drove the outputs towards a rail and the gain was
   read there (``ota_ac``, 5 samples at slow). A differential servo now moves
   the inputs apart until the outputs balance, and the same samples read 70.3
   to 78.7 dB at slow on the first-cut amplifier.

Hold and booster loops read as positive feedback under mismatch
   With the differential servo in, three of five samples at each corner gave
   no margin for the hold loop and the NMOS-cascode booster: the loop gain
   started at -180 degrees. The loops were read from the p side alone. Under
   mismatch that side carries a little common mode, and with a hold-loop gain
   near 400 the voltage at the break came out at 1.0024 instead of 0.9975, which
   Tian's formula reads as positive feedback. Differential loops are now read
   from half the difference of both sides, and on the first-cut amplifier the
   margins of all 15 samples lay within 1.5 degrees of the nominal ones.

No operating point for two mismatch samples at slow after the amplifier repair
   The repaired amplifier (cascoded booster loads, feedforward capacitors and
   the CMFB replica) made the small-signal operating point hard to find under
   mismatch at ss, 1.08 V, -40 C. Newton's method, gmin stepping and source
   stepping all failed, and the transient fallback rested with the outputs at
   the rails, so ``ota_ac`` read 15 to 45 dB in one sample. Four attempts, each
   run on the same fixed-seed samples (``signoff sim ... --samples 5``):

   1. A bounded differential servo of 0.1 V, then 0.02 V, with slopes of 10 to
      100: some samples converged, others moved to a saturated state.
   2. A linear differential servo of slope 10: every ``ota_ac`` sample
      converged once ``rshunt`` was 1e10, which is the present bench.
   3. In ``loops`` and ``noise``, a search over shunts of 1e9 to 1e11 for an
      operating point with no transient fallback: 13 of 15 samples converge.
   4. A ``.nodeset`` of 28 amplifier nodes at the nominal slow solution: samples
      4 and 5 at slow still find no operating point within 90 s.

   On the schematic, samples 4 and 5 at slow therefore gave no loop margins.
   With the drawn amplifier extracted, every one of the 15 samples converges
   (``.ci/run`` of 2026-12-25, 11:41), so the mismatch rows of ``loops`` are
   judged in full. The search over shunts stays, because the next change of
   the amplifier can move the samples again.

Loop breaks found half the fingers on the extracted netlist
   Magic gives source and drain of each finger in either order (``X0 vss cmc
   fn vss`` for a finger of ``Mcmfb2``). The loop bench looked for the named
   terminal alone, so it broke 4 of 8 ``cm`` fingers and the inner loop gains
   read below one. A break now takes a device whose gate is the broken net
   and whose channel touches the named net at either end.

Model
-----

Figures in this section come from ``signoff sim signoff/furlock.toml model``
at the named corner (2026-12-25), with the drawn ``ota`` extracted and every
other block on its schematic, unless a note says otherwise.

Top-plate and reset figures lost when the switch bench was split
   The switch bench was split so that the bootstrap and the sampler each have
   a bench of their own for their layout checks. The model bench still read
   ``ron_top_ohm`` and ``ron_reset_ohm`` from the bootstrap's deck and stopped
   at typical. It now runs both decks.

Bench script in place of the model package
   The first bench script was ``benches/model.py``. Python puts the script's
   folder first on its path, so ``import model`` found the script itself and
   stopped with an ImportError. The script is ``benches/model_bench.py``.

Settled error read against a kicked input
   The bench first took the sampled input at the falling edge of p1e. The edge
   couples into the input pins through the still closed input switch, so the
   differential input read 0.40008 V for a 0.4 V source, the transistors'
   settled error read -0.135 mV and the agreement 0.105 mV at typical. The
   input is now read when the clock falls, before any phase moves, and the
   transistors' settled error is -0.055 mV.

Doublet spacing read against f_u
   The spacing compares the loop's mid-band loop gain times frequency, which
   is beta f_u, with the crossing. The first bench divided it by beta once more, so the spacing read
   0.186 at typical instead of 0.066. That model happened to meet the
   shortened-hold row at typical (6.9 %). With the spacing corrected it misses
   by 248 %, which is the entry below.

Shortened hold 162 to 248 % away from the transistors
   Read 8 ns after the flip switch turns on, the transistors overshoot after
   slewing: +2.57 mV at typical, +10.04 mV at slow and +0.76 mV at fast. The
   fast corner never reaches a millivolt after slewing, and 0.76 mV is the peak
   of its overshoot. The hold bench's deck, run by hand at typical with the
   amplifier's inner nodes saved, shows why. While the amplifier slews, the
   folding node of the side whose cascode is cut off rises by 0.21 V, and the
   NMOS-cascode booster, driven far out of its linear range, slews its outputs
   apart by 0.28 V at about 0.09 V/ns. After slewing it needs about 4 ns to
   return, and meanwhile the folding nodes sit 0.13 V apart in the opposite
   sense and push extra current into the outputs. The small-signal doublet of
   the same booster spaces its pole and zero by only 2 to 7 %.
   Three attempts were made, each recorded in
   ``doc/attempts/model_short_hold_N.rst`` and named in the row's
   ``out_of_reach``:

   1. The model as built: 248, 244 and 162 % at typical, slow and fast.
   2. A half circuit of the folding node, the boosted cascode and the booster,
      with parameters from 0 V probes at typical: -3.3 mV against +2.5 mV.
   3. The same with each side on its own: -2.9 and -1.7 mV against +2.5 mV.
      The folding node's swing and the windup that it drives follow from the
      large-signal I-V curve of the sinks, which no block run gives.

   A half circuit fitted directly to the typical waveform matches it within
   10 %, but with a cascode gm of 0.84 mS against the 2.16 mS probed, which
   points the same way. The row ``model_short_hold`` stays in
   ``signoff/pending`` with its best figure, 162 % at fast. An open-loop step of
   the amplifier with its outputs held at vcm was tried as a direct measure of
   the windup and dropped, because with held outputs the CMFB cannot act and
   115 uA of common-mode current flowed into the output sources.

   The overshoot was a circuit fault, the NMOS cascode cut off while slewing
   (entry under the amplifier). With the cascodes at 180 uA the transistors
   approach from below as the model does, and the row was judged again
   (attempts 4 and later in ``doc/attempts``).

Doublet spacing below zero at slow
   With the NMOS cascodes at 60 um the loop run at slow gave a mid-band loop
   gain that put the doublet spacing at -0.002, and the model bench stopped,
   because a negative spacing is out of the model's range. The loop gains are
   good to about 1 % (the loop bench's shunts move them by less), so a spacing
   between -0.01 and 0 is a doublet too small to resolve, and the model takes
   none. A spacing further below zero still stops the bench.

Tracking term from a static on-resistance sweep
   The model took each side's delay as (R_s + R_on(v) + R_top) Cs, with R_on
   from the static sweep of the ``switches`` bench. The delay is now fitted to
   the tracking run as d0 + d1 u + d2 u^2 + ds s, with u the side's level from
   the common mode and s its slope, by least squares on both sides over two
   periods. The fitted model gives -83.7 dBc tracking HD3 against -83.6 dBc
   from the run at slow. The slope term, which is the lagging gate, cancels
   between the two sides to first order and moves the differential HD3 by
   less than 0.1 dB, so a gate drive that moves with the slope cannot give a
   third harmonic near -64 dBc. The model's SNDR without noise is 84.0 dB
   against the transistors' 67.1 dB for the same 32-sample sine at slow, and
   the difference is the top-plate harmonic of the entry on the held output
   third harmonic, for which the model has no term.


Top-plate harmonic missing from the model
   The model's SNDR without noise was 94.3 dB against the transistors' 77.7 dB
   for the 32-sample sine at slow (``model_sine``, 2026-12-25). The harmonic
   was taken to arise as the top-plate switches open, by charge injection or
   an instant that moves with the input's slope, but the sine run does not
   bear this out. The voltage across Cs carries -75.6 dBc HD3 5 ns before p1e
   falls, and the charge left once the top plates float carries -75.7 dBc, so
   the harmonic is set in track. It sits on the top plates, whose common mode
   follows vcmi and moves from sample to sample by about 1 mV, while the
   tracking run, with the clock stopped, leaves vcmi still. The top-plate
   switches have little overdrive at slow, and their resistance rises by about
   1 % a millivolt of vcmi. The model now carries vcmi's level in track as a
   recursion over the cycles, and the tracking delay rises with it (the
   datasheet's top-plate term). In hand runs of the sampling deck a 9.6875 MHz
   input could not fit the recursion, because its squared samples change too
   slowly over 11 cycles to tell vcmi's memory from its kicks, and the fits
   put the sampled charge's SNDR anywhere between 68 and 78 dB with the kick
   terms chosen. The deck uses 8.75 MHz (7 cycles in 16 samples), where they
   agree within 2 dB.

Top-plate reference kicked at the start of track
   With 3 pF on vcmi the held output carried -78.7 dBc HD3 at slow
   (``model_sine`` into ``build/sim/ms1``, 2026-12-25). Hand runs of
   ``benches/sampling.sp`` at slow with vcmi saved, on the netlist of that run,
   show how vcmi moves. It sits at 362 mV in hold. As the input switches close,
   the bottom plates' common mode swings by up to 70 mV for about 3 ns, upward
   after a large held sample and downward after a small one, and the sampling
   capacitors (4 pF on both sides) pass the swing to vcmi through the top-plate
   switches. Against 3 pF of decoupling vcmi took 4/7 of it, from -40 to +46
   mV. The diode-connected ``Mcmi`` adds more current while vcmi is pulled down
   than it withdraws while vcmi is pushed up, so each kick leaves a charge that
   depends on its sign and size, and the level at the sampling instant follows
   (+8.2 mV after -40 mV, +6.9 mV after +46 mV). Its spread from sample to
   sample was 0.59 mV rms, and 65 % of it stayed into the next cycle.

   Five times the replica current (``Mncmi``, ``Mcmi`` and ``Rhead`` each
   repeated five times, 80 uA more) cut the memory to 24 % but raised the
   spread to 0.94 mV rms, because the stronger diode rectifies the kick more,
   and the model fitted to that run gave -75.9 dBc. More decoupling works
   instead, since the spread falls about as the square of the kick: 0.35 mV rms
   at 6 pF and 0.19 mV rms at 12 pF. ``Cdecouple_cmi`` is now 6 pF (63.2 um
   square), and ``bias`` is unchanged, so vcmi keeps following the tail node.
   The held output reads -86.6 dBc, the voltage across Cs -81.7 dBc and the
   tracking run -100.7 dBc at slow, and the model's SNDR is within 0.47 dB of
   the transistors' 82.89 dB (``signoff sim`` of ``model_sine`` into
   ``build/sim/model_sine_slow_cd6``, 2026-12-26). The tracking run gains as
   well (-93.2 dBc before), which suggests that with the clock stopped vcmi
   still follows the bottom plates' common mode at twice the input frequency
   through Cs. The sampler grows from 93.0 by 200.5 um to 111.5 by 219.0 um.

   At 12 pF (two 6 pF devices, because the kit allows at most 5625 um2 for one
   MIM device) the held output read -111.6 dBc, the voltage across Cs -87.8 dBc
   and the tracking run -110.2 dBc, but the transistors' SNDR stopped at 84.25
   dB. It is then set by spurs the model does not carry (the Nyquist bin at
   -89.0 dBc and the fifth harmonic at -90.6 dBc, present at 3 pF as well), so
   the model's 89.6 dB missed the 3 dB row ``model_sine_sndr`` by 2.35 dB
   (``build/sim/model_sine_slow_cd12``, 2026-12-26). The larger capacitor needs
   a model term for those spurs first.

   The same spurs set the transistors' SNDR at typical and fast with 6 pF
   (89.83 and 91.19 dB, held-output HD3 -95.75 and -94.70 dBc), so the model's
   SNDR is 4.66 and 5.18 dB above it there (``python3 tools/sines.py``,
   ``doc/sines.rst``, 2026-12-26). Those corners are recorded and not judged, but
   they also wait for that term.
