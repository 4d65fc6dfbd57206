Shortened hold, attempt 5: the model starts at the switch's onset
=================================================================

Attempt 4 left the model a nearly constant time behind the transistors, and
at the measured turn-on (the flip switch's gate half of avdd above its lower
terminal) the transistors' output had already moved. Charge sharing, and with
it the slew, starts once the gate reaches the lower terminal. The model bench
now takes that onset from the same block run of the bootstrapped switch, starts
the model's hold there and reads it 8 ns after the turn-on, as before. The
NMOS cascodes were 60 um by then (design notes, "Hold loop with positive
feedback in a mismatch sample at slow"), and the slow loop run measured a
doublet spacing of -0.002, which the model now takes as none (design notes,
"Doublet spacing below zero"). Figures are from ``signoff sim
signoff/furlock.toml model`` at each corner, 2026-12-25, extracted OTA.

=======  ==========  ==========  ====================  ============  ==========
Corner   Turn-on     Onset       Transistors           Model         Difference
=======  ==========  ==========  ====================  ============  ==========
typical  0.429 ns    0.204 ns    -3.40 mV              -5.32 mV      56.3 %
slow     0.913 ns    0.376 ns    -11.67 mV             -13.55 mV     16.1 %
fast     0.320 ns    0.134 ns    -1.21 mV              -1.51 mV      25.4 %
=======  ==========  ==========  ====================  ============  ==========

Delays are from the rise of p2; the errors are for the rising step. The row is
met at slow only. At typical the model still trails by about 0.35 ns. In the
first nanosecond the transistors' output moves 97 mV against the model's
79 mV, and from then on both slew at 81 to 83 V/us. The extra early slew comes
from the input pair, which delivers up to 30 uA more than its tail current
while the tail node discharges, and which the model's constant slew rate
I_t/C_L,eff leaves out.

With the CMFB replica trimmed afterwards (``Mrcmfb`` 6.9 um) the same bench gave
54.9 % at typical, 17.9 % at slow and 25.9 % at fast.
