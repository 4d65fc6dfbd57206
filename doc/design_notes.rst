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
