Sine runs
=========

A coherent full-scale sine of 9.375 MHz (15 cycles in 32 samples at 20 MS/s) runs through the
whole circuit after four settling cycles, and a 9.6875 MHz sine is tracked with the clock
stopped in track. The transient is noiseless. The model is built from the block runs at the same
corner and its tracking delay is fitted to the tracking run. CI runs the bench at the slow corner,
and these corners are recorded here. The drawn amplifier is simulated from its extracted netlist
and every other block from its schematic.

Run of 2026-12-25, by ``python3 tools/sines.py --jobs 1``.

=============================================================  =======  =======  ====
Figure                                                         typical  fast     Unit
=============================================================  =======  =======  ====
HD3 of the held output                                         -76.24   -80.96   dBc
SFDR of the held output                                        76.24    80.96    dB
SNDR of the held output, no noise                              75.93    80.54    dB
HD3 across the sampling capacitors where the top plates float  -76.87   -81.52   dBc
HD3 of the tracking run                                        -98.70   -97.92   dBc
HD3 of the model's tracking                                    -99.78   -103.75  dBc
SNDR of the model, no noise                                    100.08   104.04   dB
Difference of the model's SNDR from the transistors'           24.15    23.49    dB
=============================================================  =======  =======  ====
