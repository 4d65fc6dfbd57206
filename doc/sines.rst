Sine runs
=========

A coherent full-scale sine of 9.375 MHz (15 cycles in 32 samples at 20 MS/s) runs through the
whole circuit after four settling cycles, and a 9.6875 MHz sine is tracked with the clock
stopped in track. The transient is noiseless. The model is built from the block runs at the same
corner, its tracking delay is fitted to the tracking run and its top-plate term to the sampling run.
CI runs the bench at the slow corner, and these corners are recorded here. The drawn amplifier is
simulated from its extracted netlist and every other block from its schematic.

Run of 2026-12-26, by ``python3 tools/sines.py --jobs 1``.

=============================================================  =======  ======  ====
Figure                                                         typical  fast    Unit
=============================================================  =======  ======  ====
HD3 of the held output                                         -95.75   -94.70  dBc
SFDR of the held output                                        95.75    94.70   dB
SNDR of the held output, no noise                              89.83    91.19   dB
HD3 across the sampling capacitors where the top plates float  -93.10   -96.46  dBc
HD3 of the tracking run                                        -98.69   -98.11  dBc
HD3 of the model's tracking                                    -99.89   -98.22  dBc
SNDR of the model, no noise                                    94.49    96.37   dB
Difference of the model's SNDR from the transistors'           4.66     5.18    dB
=============================================================  =======  ======  ====
