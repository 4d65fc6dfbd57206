Shortened hold, attempt 3: each side on its own
===============================================

The half circuit of attempt 2 was run with each side on its own, an
exponential cascode and either a tanh or a square-law input pair, at typical.
It gave -2.9 and -1.7 mV 8 ns after turn-on, where the transistors give
+2.5 mV. The folding node fell back to 0.07 V within 1 ns instead of staying
near 0.21 V. At the operating point the sinks sit near the edge of saturation
and the node's conductance is 274 uS, but once the node rises the sinks
saturate and the conductance falls far lower. The swing, and the windup that
it drives, follow from the large-signal I-V curve of the sinks, which no block
run gives.
