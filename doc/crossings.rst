Crossings
=========

The shortest bench of each block was run once at every crossing of the specification's
ranges: ss and ff, each at 1.08 V and 1.32 V, each at -40 C and 85 C, with the corner's own
passives and with the opposite ones, dvdd equal to avdd. Every row of the configuration that
these benches feed is judged by signoff at each crossing alone, without mismatch samples.
Benches whose circuit holds the ota ran its extracted netlist, which signoff's status
still labels "on the schematic". Every other block is simulated from its schematic.

Run of 2026-12-25, by ``make crossings (python3 tools/crossings.py --jobs 2)``.

Benches
-------

=============  =========================================================
Bench          Block
=============  =========================================================
clkgen         clkgen
cmfb_switches  ota switches
hold           whole circuit
loops          ota with its boosters and CMFB, in the hold configuration
noise          hold configuration
ota_ac         ota, bias
switches       bootstrap, sampler
=============  =========================================================

ss, wcs passives, 1.08 V, -40 C
-------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0008 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0008 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.78264 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.787 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.868 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    93.276 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.306 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    67.482 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    91.01 deg    met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    78.143 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    139.35 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0356 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     5.8587 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     98.133 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.325 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.576 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.066852 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.06685 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.06685 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    58.551 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    205.19 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  5468 ohm     met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  35191 ohm    met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  35133 ohm    met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                     at least 0.3   0.80216 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                        at most 1      0.80322 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                       at least 0.3   0.95339 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                at least 0.3   1.2254 ns    met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                at least 0.3   0.90016 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                    at least 0.15  0.42319 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                       at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                              at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                              at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                    at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                        at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                     at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                     at least 2     4            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                  at most 0.2    0.14629 ns   met on the schematic
================================================================================================================================================================================================  =============  ===========  =======================

ss, wcs passives, 1.08 V, 85 C
------------------------------

================================================================================================================================================================================================  =============  ==========  =======================
Row                                                                                                                                                                                               Limit          Value       Status
================================================================================================================================================================================================  =============  ==========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0036 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0036 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.91274 mW  met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    76.325 dB   met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    86.329 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    96.811 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    78.496 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    70.444 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    91.407 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    77.929 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    172.48 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0936 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     2.4402 mV   met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     104.41 mV   missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.325 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.576 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.10466 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1047 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1047 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    58.551 ohm  met on the schematic
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    205.19 ohm  met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  5468 ohm    met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  35191 ohm   met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  35133 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                     at least 0.3   0.8126 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                        at most 1      0.81323 ns  met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                       at least 0.3   0.95835 ns  met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                at least 0.3   1.2502 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                at least 0.3   0.90573 ns  met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                    at least 0.15  0.43759 ns  met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                       at most 0      0 ns        met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                              at most 0      0 ns        met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                              at most 0      0 ns        met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                    at most 0      0           met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                        at least 2     5           met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                     at least 2     5           met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                     at least 2     3           met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                  at most 0.2    0.15733 ns  met on the schematic
================================================================================================================================================================================================  =============  ==========  =======================

ss, wcs passives, 1.32 V, -40 C
-------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0182 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0182 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.1081 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    85.63 dB     met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.727 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    93.89 deg    met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    75.751 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    65.42 deg    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    80.576 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    71.012 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    135.36 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0298 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     6.5406 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     95.493 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.325 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.576 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.16707 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1671 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1671 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    37.103 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    101.37 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  1287.8 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  6289.3 ohm   met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  6297.3 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                     at least 0.3   0.4908 ns    met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                        at most 1      0.49223 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                       at least 0.3   0.57998 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                at least 0.3   0.75415 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                at least 0.3   0.5474 ns    met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                    at least 0.15  0.26327 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                       at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                              at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                              at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                    at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                        at least 2     4            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                     at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                     at least 2     4            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                  at most 0.2    0.097751 ns  met on the schematic
================================================================================================================================================================================================  =============  ===========  =======================

ss, wcs passives, 1.32 V, 85 C
------------------------------

================================================================================================================================================================================================  =============  ==========  =======================
Row                                                                                                                                                                                               Limit          Value       Status
================================================================================================================================================================================================  =============  ==========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0246 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0246 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.2592 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.444 dB   met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.757 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.755 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.484 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    68.187 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    84.602 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    71.614 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    168.49 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0501 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     2.6534 mV   met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     102.32 mV   missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.325 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.576 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.2226 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2226 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2226 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    37.103 ohm  met on the schematic
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    101.37 ohm  met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  1287.8 ohm  met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  6289.3 ohm  met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  6297.3 ohm  met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                     at least 0.3   0.53948 ns  met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                        at most 1      0.54074 ns  met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                       at least 0.3   0.63213 ns  met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                at least 0.3   0.83218 ns  met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                at least 0.3   0.59776 ns  met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                    at least 0.15  0.29188 ns  met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                       at most 0      0 ns        met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                              at most 0      0 ns        met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                              at most 0      0 ns        met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                    at most 0      0           met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                        at least 2     3           met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                     at least 2     5           met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                     at least 2     3           met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                  at most 0.2    0.11239 ns  met on the schematic
================================================================================================================================================================================================  =============  ==========  =======================

ss, bcs passives, 1.08 V, -40 C
-------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0016 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0016 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.77551 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.734 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.311 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.22 deg    met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.456 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    67.535 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    87.085 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    78.225 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    152.15 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0336 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.9038 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     92.529 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.258 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.154 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.058319 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.05832 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.05832 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    60.316 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    205.19 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  5468 ohm     met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  35191 ohm    met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  35141 ohm    met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                     at least 0.3   0.78806 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                        at most 1      0.78905 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                       at least 0.3   0.93984 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                at least 0.3   1.2131 ns    met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                at least 0.3   0.88429 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                    at least 0.15  0.42507 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                       at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                              at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                              at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                    at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                        at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                     at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                     at least 2     4            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                  at most 0.2    0.12531 ns   met on the schematic
================================================================================================================================================================================================  =============  ===========  =======================

ss, bcs passives, 1.08 V, 85 C
------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0045 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0045 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.90421 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    76.258 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.832 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    100.79 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.744 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    70.475 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    87.521 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    77.862 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    188.4 uV     met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0932 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     5.0838 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     102.98 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.258 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.154 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.089816 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.08982 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.08982 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    60.316 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    205.19 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  5468 ohm     met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  35191 ohm    met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  35141 ohm    met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                     at least 0.3   0.79785 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                        at most 1      0.79888 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                       at least 0.3   0.94407 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                at least 0.3   1.2375 ns    met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                at least 0.3   0.88897 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                    at least 0.15  0.43963 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                       at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                              at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                              at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                    at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                        at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                     at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                     at least 2     3            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                  at most 0.2    0.13476 ns   met on the schematic
================================================================================================================================================================================================  =============  ===========  =======================

ss, bcs passives, 1.32 V, -40 C
-------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0134 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0134 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.0979 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    85.592 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.092 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.602 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    74.76 deg    met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    65.459 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    77.154 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    71.248 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    147.96 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0284 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     5.527 mV     met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     91.943 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.258 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.154 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.15935 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1593 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1593 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    37.861 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    101.37 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  1287.8 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  6289.3 ohm   met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  6296.9 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                     at least 0.3   0.48241 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                        at most 1      0.48432 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                       at least 0.3   0.57161 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                at least 0.3   0.7461 ns    met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                at least 0.3   0.53801 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                    at least 0.15  0.26369 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                       at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                              at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                              at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                    at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                        at least 2     4            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                     at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                     at least 2     4            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                  at most 0.2    0.086075 ns  met on the schematic
================================================================================================================================================================================================  =============  ===========  =======================

ss, bcs passives, 1.32 V, 85 C
------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0209 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0209 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.248 mW     met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.407 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.192 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    98.677 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.636 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    68.203 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    81.03 deg    met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    71.716 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    184.16 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0501 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     3.4021 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     100.9 mV     missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.258 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.154 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.21051 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2105 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2105 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    37.861 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    101.37 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  1287.8 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  6289.3 ohm   met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  6296.9 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                     at least 0.3   0.52992 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                        at most 1      0.53141 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                       at least 0.3   0.6226 ns    met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                at least 0.3   0.82446 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                at least 0.3   0.58604 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                    at least 0.15  0.2932 ns    met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                       at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                              at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                              at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                    at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                        at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                     at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                     at least 2     3            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                  at most 0.2    0.097088 ns  met on the schematic
================================================================================================================================================================================================  =============  ===========  =======================

ff, bcs passives, 1.08 V, -40 C
-------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0086 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0086 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.91453 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    81.539 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.456 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    96.627 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.081 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    68.434 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    78.64 deg    met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    75.12 deg    met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    150.29 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0449 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     3.8437 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     101.86 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.272 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    71.769 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.12643 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1264 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1264 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    48.695 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    139.48 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  877.87 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  5200.1 ohm   met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  5195.8 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                     at least 0.3   0.50756 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                        at most 1      0.5086 ns    met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                       at least 0.3   0.59771 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                at least 0.3   0.78583 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                at least 0.3   0.56129 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                    at least 0.15  0.27801 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                       at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                              at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                              at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                    at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                        at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                     at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                     at least 2     2            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                  at most 0.2    0.084641 ns  met on the schematic
================================================================================================================================================================================================  =============  ===========  =======================

ff, bcs passives, 1.08 V, 85 C
------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0269 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0269 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.05 mW      met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    77.272 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.5 deg     met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    99.438 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.57 deg    met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    71.282 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    82.525 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    74.99 deg    met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    185.76 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0996 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     6.7535 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     110.34 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.272 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    71.769 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.1619 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1619 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1619 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    48.695 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    139.48 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  877.87 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  5200.1 ohm   met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  5195.8 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                     at least 0.3   0.51767 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                        at most 1      0.5184 ns    met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                       at least 0.3   0.60403 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                at least 0.3   0.80731 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                at least 0.3   0.56866 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                    at least 0.15  0.28904 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                       at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                              at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                              at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                    at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                        at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                     at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                     at least 2     3            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                  at most 0.2    0.090511 ns  met on the schematic
================================================================================================================================================================================================  =============  ===========  =======================

ff, bcs passives, 1.32 V, -40 C
-------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0167 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0167 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.2749 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    85.707 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.863 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    96.199 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    74.296 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    66.563 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    71.769 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    69.277 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    148.17 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0281 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.2099 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     82.46 mV     missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.272 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    71.769 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.21866 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2187 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2187 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    34.739 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    88.783 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  441.82 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  2168 ohm     met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  2168.7 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                     at least 0.3   0.34273 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                        at most 1      0.34612 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                       at least 0.3   0.4027 ns    met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                at least 0.3   0.53508 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                at least 0.3   0.3791 ns    met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                    at least 0.15  0.19119 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                       at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                              at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                              at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                    at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                        at least 2     2            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                     at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                     at least 2     2            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                  at most 0.2    0.062015 ns  met on the schematic
================================================================================================================================================================================================  =============  ===========  =======================

ff, bcs passives, 1.32 V, 85 C
------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.022 mV     met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.022 mV     met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.4309 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.983 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.129 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    97.798 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.582 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    69.118 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    77.659 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    69.631 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    183.4 uV     met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0507 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     6.1187 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     95.196 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.272 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    71.769 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.27063 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2706 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2706 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    34.739 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    88.783 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  441.82 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  2168 ohm     met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  2168.7 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                     at least 0.3   0.3736 ns    met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                        at most 1      0.37626 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                       at least 0.3   0.43457 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                at least 0.3   0.58371 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                at least 0.3   0.40969 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                    at least 0.15  0.20969 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                       at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                              at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                              at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                    at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                        at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                     at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                     at least 2     3            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                  at most 0.2    0.069808 ns  met on the schematic
================================================================================================================================================================================================  =============  ===========  =======================

ff, wcs passives, 1.08 V, -40 C
-------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0137 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0137 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.92218 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    81.579 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    86.014 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    94.812 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.956 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    68.391 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    82.106 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    74.934 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    137.42 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0455 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.9024 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     104.85 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.308 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    74.963 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.13425 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1342 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1342 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    47.569 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    139.48 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  877.87 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  5200.1 ohm   met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  5195.5 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                     at least 0.3   0.51599 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                        at most 1      0.51707 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                       at least 0.3   0.60649 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                at least 0.3   0.79303 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                at least 0.3   0.57134 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                    at least 0.15  0.27677 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                       at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                              at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                              at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                    at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                        at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                     at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                     at least 2     3            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                  at most 0.2    0.095811 ns  met on the schematic
================================================================================================================================================================================================  =============  ===========  =======================

ff, wcs passives, 1.08 V, 85 C
------------------------------

================================================================================================================================================================================================  =============  ==========  =======================
Row                                                                                                                                                                                               Limit          Value       Status
================================================================================================================================================================================================  =============  ==========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0336 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0336 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.0584 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    77.308 dB   met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    86.002 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    96.453 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    78.325 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    71.262 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    86.092 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    74.932 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    169.8 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.1003 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.3448 mV   met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     111.78 mV   missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.308 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    74.963 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.17402 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.174 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.174 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    47.569 ohm  met on the schematic
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    139.48 ohm  met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  877.87 ohm  met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  5200.1 ohm  met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  5195.5 ohm  met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                     at least 0.3   0.52563 ns  met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                        at most 1      0.52713 ns  met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                       at least 0.3   0.61308 ns  met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                at least 0.3   0.81499 ns  met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                at least 0.3   0.57896 ns  met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                    at least 0.15  0.28786 ns  met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                       at most 0      0 ns        met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                              at most 0      0 ns        met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                              at most 0      0 ns        met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                    at most 0      0           met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                        at least 2     3           met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                     at least 2     3           met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                     at least 2     3           met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                  at most 0.2    0.10444 ns  met on the schematic
================================================================================================================================================================================================  =============  ==========  =======================

ff, wcs passives, 1.32 V, -40 C
-------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0196 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0196 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.2859 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    85.732 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.477 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    94.554 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    75.297 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    66.53 deg    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    74.963 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    69.011 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    135.34 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0286 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     5.198 mV     met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     85.986 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.308 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    74.963 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.22603 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.226 mV     met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.226 mV     met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    34.182 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    88.783 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  441.82 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  2168 ohm     met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  2168.8 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                     at least 0.3   0.3495 ns    met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                        at most 1      0.35231 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                       at least 0.3   0.40896 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                at least 0.3   0.54028 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                at least 0.3   0.38678 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                    at least 0.15  0.19058 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                       at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                              at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                              at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                    at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                        at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                     at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                     at least 2     3            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                  at most 0.2    0.070893 ns  met on the schematic
================================================================================================================================================================================================  =============  ===========  =======================

ff, wcs passives, 1.32 V, 85 C
------------------------------

================================================================================================================================================================================================  =============  ==========  =======================
Row                                                                                                                                                                                               Limit          Value       Status
================================================================================================================================================================================================  =============  ==========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0238 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0238 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.4423 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.997 dB   met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.682 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.479 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.408 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    69.109 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    80.975 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    69.458 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    167.44 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0503 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     3.8432 mV   met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     97.091 mV   missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.308 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    74.963 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.28107 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2811 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2811 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    34.182 ohm  met on the schematic
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    88.783 ohm  met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  441.82 ohm  met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  2168 ohm    met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  2168.8 ohm  met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                     at least 0.3   0.38084 ns  met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                        at most 1      0.38234 ns  met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                       at least 0.3   0.44023 ns  met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                at least 0.3   0.59044 ns  met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                at least 0.3   0.41653 ns  met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                    at least 0.15  0.20946 ns  met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                       at most 0      0 ns        met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                              at most 0      0 ns        met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                              at most 0      0 ns        met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                    at most 0      0           met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                        at least 2     3           met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                     at least 2     3           met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                     at least 2     3           met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                  at most 0.2    0.07846 ns  met on the schematic
================================================================================================================================================================================================  =============  ==========  =======================

Misses
------

===============================  ================================================================================================================================================================================================  =========  =======================
Crossing                         Row                                                                                                                                                                                               Value      Status
===============================  ================================================================================================================================================================================================  =========  =======================
ss, wcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  98.133 mV  missed on the schematic
ss, wcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  104.41 mV  missed on the schematic
ss, wcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  95.493 mV  missed on the schematic
ss, wcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  102.32 mV  missed on the schematic
ss, bcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  92.529 mV  missed on the schematic
ss, bcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  102.98 mV  missed on the schematic
ss, bcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  91.943 mV  missed on the schematic
ss, bcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  100.9 mV   missed on the schematic
ff, bcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  101.86 mV  missed on the schematic
ff, bcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  110.34 mV  missed on the schematic
ff, bcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  82.46 mV   missed on the schematic
ff, bcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  95.196 mV  missed on the schematic
ff, wcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  104.85 mV  missed on the schematic
ff, wcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  111.78 mV  missed on the schematic
ff, wcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  85.986 mV  missed on the schematic
ff, wcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  97.091 mV  missed on the schematic
===============================  ================================================================================================================================================================================================  =========  =======================
