Shortened hold, attempt 4: the repaired amplifier
=================================================

The folded cascode was resized so that each cascode carries 180 uA against
the 260 uA tail (design notes, "NMOS cascode cut off while slewing"). The model
was left as built in attempt 1. Model and transistors are read 8 ns after the
measured flip-switch turn-on (``signoff sim signoff/furlock.toml model`` at
each corner, 2026-12-25, extracted OTA).

=======  ====================  ============  ==========
Corner   Transistors           Model         Difference
=======  ====================  ============  ==========
typical  -2.99 mV              -5.64 mV      89.1 %
slow     -10.70 mV             -18.01 mV     68.4 %
fast     -0.87 mV              -1.44 mV      65.9 %
=======  ====================  ============  ==========

The figures are for the rising step; the falling step mirrors them. The
transistors no longer overshoot. They approach from below as the model does,
and the booster windup is gone. The model now trails the transistors by a
nearly constant time, 0.74 ns at typical, 0.83 ns at slow and 0.33 ns at fast,
read where the model reaches the transistors' error. The difference builds up
in the first nanosecond after turn-on. The transistors slew faster than
I_t/C_L,eff there, because the input pair briefly delivers more than its tail
current (the tail node discharges as the inputs move), and from 1 to 2 ns the
transistors slew at 73 V/us at slow against the model's 63 V/us. A 20 % higher
slew rate in the model, applied by hand to the saved parameters, brings all
three corners within 22 %.
