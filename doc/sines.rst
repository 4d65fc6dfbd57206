Sine runs
=========

A coherent full-scale sine of 9.375 MHz (15 cycles in 32 samples at 20 MS/s) runs through the
whole circuit after four settling cycles, and a 9.6875 MHz sine is tracked with the clock
stopped in track. The transient is noiseless. The model is built from the block runs at the same
corner, its tracking delay is fitted to the tracking run and its top-plate term to the sampling run.
CI runs the bench at the slow corner, and these corners are recorded here. The drawn amplifier is
simulated from its extracted netlist and every other block from its schematic.

Run of 2026-12-25, by ``python3 tools/sines.py --jobs 2``.

=============================================================  =======  ======  ====
Figure                                                         typical  fast    Unit
=============================================================  =======  ======  ====
HD3 of the held output                                         -89.92   -92.49  dBc
SFDR of the held output                                        89.92    92.49   dB
SNDR of the held output, no noise                              87.42    90.07   dB
HD3 across the sampling capacitors where the top plates float  -88.84   -94.09  dBc
HD3 of the tracking run                                        -91.90   -91.46  dBc
HD3 of the model's tracking                                    -90.97   -88.46  dBc
SNDR of the model, no noise                                    88.96    88.08   dB
Difference of the model's SNDR from the transistors'           1.54     1.99    dB
=============================================================  =======  ======  ====
