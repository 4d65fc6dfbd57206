Crossings
=========

The shortest bench of each block was run once at every crossing of the specification's
ranges: ss and ff, each at 1.08 V and 1.32 V, each at -40 C and 85 C, with the corner's own
passives and with the opposite ones, dvdd equal to avdd. Every row of the configuration that
these benches feed is judged by signoff at each crossing alone, without mismatch samples.
The drawn blocks (ota, bootstrap, sampler and cmkeep) ran as extracted wherever a bench's
circuit holds them, which signoff's status still labels "on the schematic"; bias and
clkgen are simulated from their schematics.

Run of 2026-12-27, by ``make crossings (python3 tools/crossings.py --jobs 5)``.

Benches
-------

================  ========================================================================================================================
Bench             Block
================  ========================================================================================================================
clkgen            clkgen
cmfb_switches     ota switches
hold              whole circuit
loops             ota with its boosters and CMFB, in the hold configuration
noise             hold configuration
ota_ac            ota, bias
sampler_switches  sampler
switches          bootstrap
tracking          whole circuit, clock stopped in track, at ss_wcs_1v08_85 alone
bootstrap         bootstrapped switches, whole circuit, full-scale steps in hold and in track, at ff and 1.32 V alone
clock_late        bootstrapped switches, whole circuit, every node from 0 V, clock started 3 us after the supplies, at ff and 1.32 V alone
clock_start       bootstrapped switches, whole circuit, clock started from rest and a 20 ns supply ramp, at ff and 1.32 V alone
================  ========================================================================================================================

ss, wcs passives, 1.08 V, -40 C
-------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0127 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0127 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.80923 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.787 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.214 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    92.627 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.279 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    67.472 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    91.16 deg    met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    78.236 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    137.91 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0365 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.2594 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     109.59 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.325 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.707 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.066852 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.06685 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.06685 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    60.295 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    68.124 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  5468 ohm     met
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

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0071 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0071 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.93935 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    76.325 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.58 deg    met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    96.273 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    78.468 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    70.45 deg    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    91.577 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    78.016 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    170.88 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.1031 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     3.0395 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     111.07 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.325 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.707 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.10466 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1047 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1047 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    60.295 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    68.124 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  5468 ohm     met
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  35191 ohm    met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  35133 ohm    met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                     at least 0.3   0.8126 ns    met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                        at most 1      0.81323 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                       at least 0.3   0.95835 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                at least 0.3   1.2502 ns    met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                at least 0.3   0.90573 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                    at least 0.15  0.43759 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                       at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                              at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                              at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                    at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                        at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                     at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                     at least 2     3            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                  at most 0.2    0.15733 ns   met on the schematic
Third harmonic of the tracked input, full-scale 9.6875 MHz sine, clock stopped in track                                                                                                           at most -76    -100.64 dBc  met on the schematic
================================================================================================================================================================================================  =============  ===========  =======================

ss, wcs passives, 1.32 V, -40 C
-------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0134 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0134 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.1477 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    85.63 dB     met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.173 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    93.461 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    75.737 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    65.421 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    80.707 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    71.072 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    134.03 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0282 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     5.2168 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     113.35 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.325 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.707 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.16707 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1671 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1671 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    37.607 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    33.765 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  1287.8 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0148 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0148 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.2985 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.444 dB   met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.217 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.345 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.467 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    68.198 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    84.758 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    71.67 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    166.96 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0523 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.436 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     115.66 mV   missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.325 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.707 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.2226 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2226 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2226 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    37.607 ohm  met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    33.765 ohm  met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  1287.8 ohm  met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0149 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0149 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.80079 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.734 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.801 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    94.584 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.42 deg    met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    67.544 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    87.261 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    78.363 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    150.31 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0364 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     3.4197 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     104.54 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.258 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.306 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.058319 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.05832 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.05832 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    63.549 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    68.124 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  5468 ohm     met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0021 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0021 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.92965 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    76.258 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.2 deg     met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    100.25 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.709 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    70.499 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    87.718 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    77.987 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    186.33 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.1021 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     3.459 mV     met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     109.13 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.258 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.306 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.089816 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.08982 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.08982 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    63.549 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    68.124 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  5468 ohm     met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0109 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0109 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.1356 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    85.592 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.686 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.187 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    74.739 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    65.474 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    77.306 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    71.337 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    146.22 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0318 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.291 mV     met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     111.42 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.258 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.306 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.15935 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1593 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1593 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    38.823 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    33.765 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  1287.8 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0146 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0146 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.2854 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.407 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.791 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    98.264 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.614 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    68.229 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    81.214 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    71.805 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    182.15 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0563 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     3.2884 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     115.02 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.258 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.306 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.21051 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2105 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2105 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    38.823 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    33.765 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  1287.8 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0111 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0111 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.94029 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    81.539 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.895 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    96.055 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.055 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    68.448 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    78.772 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    75.223 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    148.51 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.049 mV     met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     3.4155 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     117.81 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.272 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    71.887 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.12643 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1264 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1264 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    50 ohm       met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    46.428 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  877.88 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0258 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0258 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.0754 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    77.272 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.945 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    98.916 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.54 deg    met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    71.308 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    82.696 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    75.089 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    183.73 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.1125 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.4609 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     121.05 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.272 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    71.887 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.1619 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1619 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1619 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    50 ohm       met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    46.428 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  877.88 ohm   met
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

=================================================================================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                                                                                                Limit          Value        Status
=================================================================================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                                                                                        at most 0.39   0.0145 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                                                                                 at most 0.39   0.0145 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                                                                                       at most 2.5    1.313 mW     met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                                                                                              at least 74    85.707 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                                                                                         at least 60    84.506 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                                                                                   at least 45    95.701 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                                                                                  at least 45    74.277 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                                                                                  at least 45    66.578 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                                                                                   at least 45    71.887 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                                                                                   at least 45    69.353 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                                                                                  at most 200    146.45 uV    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device                                                                                                                                                                          at most 1.4    1.3849 V     met on the schematic
Largest forward bias of any bootstrapped-switch PMOS junction to its well, 0 when none                                                                                                                                                                             at most 0.1    0.041 V      met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                                                                                       at most 0.39   0.0324 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                                                                                               at most 10     3.9189 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)                                                                   at most 50     104.12 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                                                                                            at least 74    77.272 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                                                                                             at least 45    71.887 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                                                                                  at most 10     0.21866 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                                                                                       at most 10     0.2187 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                                                                                      at most 10     0.2187 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                                                                                         at most 100    35.23 ohm    met
Top-plate switch on-resistance at vcmi                                                                                                                                                                                                                             at most 300    29.582 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                                                                                              at most 10000  441.82 ohm   met
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                                                                                           at most 50000  2168 ohm     met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                                                                                             at most 50000  2168.7 ohm   met on the schematic
Smallest gate-source voltage of the input switch while on                                                                                                                                                                                                          at least 0.97  1.1902 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low and then started                                                                                     at most 1.4    1.3764 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest high and then started                                                                                    at most 1.4    1.3749 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low with the CMFB node held until t = 0 at its level of the rest-high operating point, and then started  at most 1.4    1.3764 V     met on the schematic
Held differential output of the first hold after a rest in track, against the sixth, full-scale input                                                                                                                                                              at most 0.39   0.0125 mV    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up over 1 us with the clock at rest low, and the clock started 3 us after the ramp                                                at most 1.4    1.3751 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up over 1 us with the clock at rest high, and the clock started 3 us after the ramp                                               at most 1.4    1.375 V      met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up in 20 ns and the clock running from t = 0                                                                                      at most 1.4    1.375 V      met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                                                                                               at most 1.35   1.3849 V     missed on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                                                                                      at least 0.3   0.34273 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                                                                                         at most 1      0.34612 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                                                                                        at least 0.3   0.4027 ns    met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                                                                                 at least 0.3   0.53508 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                                                                                 at least 0.3   0.3791 ns    met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                                                                                     at least 0.15  0.19119 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                                                                                        at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                                                                                               at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                                                                                               at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                                                                                     at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                                                                                         at least 2     2            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                                                                                      at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                                                                                      at least 2     2            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                                                                                   at most 0.2    0.062015 ns  met on the schematic
=================================================================================================================================================================================================================================================================  =============  ===========  =======================

ff, bcs passives, 1.32 V, 85 C
------------------------------

=================================================================================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                                                                                                Limit          Value        Status
=================================================================================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                                                                                        at most 0.39   0.0096 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                                                                                 at most 0.39   0.0096 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                                                                                       at most 2.5    1.4681 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                                                                                              at least 74    80.983 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                                                                                         at least 60    84.745 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                                                                                   at least 45    97.365 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                                                                                  at least 45    76.556 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                                                                                  at least 45    69.143 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                                                                                   at least 45    77.816 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                                                                                   at least 45    69.707 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                                                                                  at most 200    181.46 uV    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device                                                                                                                                                                          at most 1.4    1.3744 V     met on the schematic
Largest forward bias of any bootstrapped-switch PMOS junction to its well, 0 when none                                                                                                                                                                             at most 0.1    0.0459 V     met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                                                                                       at most 0.39   0.055 mV     met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                                                                                               at most 10     4.2003 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)                                                                   at most 50     112.72 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                                                                                            at least 74    77.272 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                                                                                             at least 45    71.887 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                                                                                  at most 10     0.27063 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                                                                                       at most 10     0.2706 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                                                                                      at most 10     0.2706 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                                                                                         at most 100    35.23 ohm    met
Top-plate switch on-resistance at vcmi                                                                                                                                                                                                                             at most 300    29.582 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                                                                                              at most 10000  441.82 ohm   met
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                                                                                           at most 50000  2168 ohm     met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                                                                                             at most 50000  2168.7 ohm   met on the schematic
Smallest gate-source voltage of the input switch while on                                                                                                                                                                                                          at least 0.97  1.1886 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low and then started                                                                                     at most 1.4    1.3627 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest high and then started                                                                                    at most 1.4    1.3602 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low with the CMFB node held until t = 0 at its level of the rest-high operating point, and then started  at most 1.4    1.3627 V     met on the schematic
Held differential output of the first hold after a rest in track, against the sixth, full-scale input                                                                                                                                                              at most 0.39   0.0076 mV    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up over 1 us with the clock at rest low, and the clock started 3 us after the ramp                                                at most 1.4    1.3603 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up over 1 us with the clock at rest high, and the clock started 3 us after the ramp                                               at most 1.4    1.3601 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up in 20 ns and the clock running from t = 0                                                                                      at most 1.4    1.3622 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                                                                                               at most 1.35   1.3744 V     missed on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                                                                                      at least 0.3   0.3736 ns    met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                                                                                         at most 1      0.37626 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                                                                                        at least 0.3   0.43457 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                                                                                 at least 0.3   0.58371 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                                                                                 at least 0.3   0.40969 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                                                                                     at least 0.15  0.20969 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                                                                                        at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                                                                                               at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                                                                                               at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                                                                                     at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                                                                                         at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                                                                                      at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                                                                                      at least 2     3            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                                                                                   at most 0.2    0.069808 ns  met on the schematic
=================================================================================================================================================================================================================================================================  =============  ===========  =======================

ff, wcs passives, 1.08 V, -40 C
-------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0142 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0142 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.9492 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    81.579 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.326 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    94.241 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.937 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    68.388 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    82.22 deg    met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    75.006 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    136.05 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0501 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.3467 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     120.56 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.308 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    75.063 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.13425 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1342 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1342 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    48.215 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    46.428 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  877.88 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0323 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0323 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.0851 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    77.308 dB   met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.322 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.935 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    78.3 deg    met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    71.272 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    86.239 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    74.999 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    168.23 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.1147 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     3.9598 mV   met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     121.79 mV   missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.308 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    75.063 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.17402 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.174 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.174 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    48.215 ohm  met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    46.428 ohm  met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  877.88 ohm  met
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

=================================================================================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                                                                                                Limit          Value        Status
=================================================================================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                                                                                        at most 0.39   0.0164 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                                                                                 at most 0.39   0.0164 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                                                                                       at most 2.5    1.3262 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                                                                                              at least 74    85.732 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                                                                                         at least 60    84.978 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                                                                                   at least 45    94.068 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                                                                                  at least 45    75.285 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                                                                                  at least 45    66.532 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                                                                                   at least 45    75.063 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                                                                                   at least 45    69.063 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                                                                                  at most 200    134.03 uV    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device                                                                                                                                                                          at most 1.4    1.3938 V     met on the schematic
Largest forward bias of any bootstrapped-switch PMOS junction to its well, 0 when none                                                                                                                                                                             at most 0.1    0.0389 V     met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                                                                                       at most 0.39   0.0298 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                                                                                               at most 10     4.8271 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)                                                                   at most 50     104.66 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                                                                                            at least 74    77.308 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                                                                                             at least 45    75.063 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                                                                                  at most 10     0.22603 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                                                                                       at most 10     0.226 mV     met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                                                                                      at most 10     0.226 mV     met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                                                                                         at most 100    34.399 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                                                                                             at most 300    29.582 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                                                                                              at most 10000  441.82 ohm   met
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                                                                                           at most 50000  2168 ohm     met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                                                                                             at most 50000  2168.8 ohm   met on the schematic
Smallest gate-source voltage of the input switch while on                                                                                                                                                                                                          at least 0.97  1.2106 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low and then started                                                                                     at most 1.4    1.3751 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest high and then started                                                                                    at most 1.4    1.3744 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low with the CMFB node held until t = 0 at its level of the rest-high operating point, and then started  at most 1.4    1.3751 V     met on the schematic
Held differential output of the first hold after a rest in track, against the sixth, full-scale input                                                                                                                                                              at most 0.39   0.0026 mV    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up over 1 us with the clock at rest low, and the clock started 3 us after the ramp                                                at most 1.4    1.3746 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up over 1 us with the clock at rest high, and the clock started 3 us after the ramp                                               at most 1.4    1.3743 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up in 20 ns and the clock running from t = 0                                                                                      at most 1.4    1.3743 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                                                                                               at most 1.35   1.3938 V     missed on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                                                                                      at least 0.3   0.3495 ns    met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                                                                                         at most 1      0.35231 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                                                                                        at least 0.3   0.40896 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                                                                                 at least 0.3   0.54028 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                                                                                 at least 0.3   0.38678 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                                                                                     at least 0.15  0.19058 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                                                                                        at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                                                                                               at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                                                                                               at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                                                                                     at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                                                                                         at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                                                                                      at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                                                                                      at least 2     3            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                                                                                   at most 0.2    0.070893 ns  met on the schematic
=================================================================================================================================================================================================================================================================  =============  ===========  =======================

ff, wcs passives, 1.32 V, 85 C
------------------------------

=================================================================================================================================================================================================================================================================  =============  ==========  =======================
Row                                                                                                                                                                                                                                                                Limit          Value       Status
=================================================================================================================================================================================================================================================================  =============  ==========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                                                                                        at most 0.39   0.0094 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                                                                                 at most 0.39   0.0094 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                                                                                       at most 2.5    1.4818 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                                                                                              at least 74    80.997 dB   met on the schematic
Phase margin of the differential hold loop                                                                                                                                                                                                                         at least 60    85.165 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                                                                                   at least 45    95.053 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                                                                                  at least 45    77.388 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                                                                                  at least 45    69.121 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                                                                                   at least 45    81.11 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                                                                                   at least 45    69.507 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                                                                                  at most 200    165.95 uV   met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device                                                                                                                                                                          at most 1.4    1.3804 V    met on the schematic
Largest forward bias of any bootstrapped-switch PMOS junction to its well, 0 when none                                                                                                                                                                             at most 0.1    0.0446 V    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                                                                                       at most 0.39   0.0523 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                                                                                               at most 10     4.6924 mV   met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)                                                                   at most 50     112.4 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                                                                                            at least 74    77.308 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                                                                                             at least 45    75.063 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                                                                                  at most 10     0.28107 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                                                                                       at most 10     0.2811 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                                                                                      at most 10     0.2811 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                                                                                         at most 100    34.399 ohm  met
Top-plate switch on-resistance at vcmi                                                                                                                                                                                                                             at most 300    29.582 ohm  met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                                                                                              at most 10000  441.82 ohm  met
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                                                                                           at most 50000  2168 ohm    met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                                                                                             at most 50000  2168.8 ohm  met on the schematic
Smallest gate-source voltage of the input switch while on                                                                                                                                                                                                          at least 0.97  1.2088 V    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low and then started                                                                                     at most 1.4    1.3623 V    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest high and then started                                                                                    at most 1.4    1.3827 V    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low with the CMFB node held until t = 0 at its level of the rest-high operating point, and then started  at most 1.4    1.3623 V    met on the schematic
Held differential output of the first hold after a rest in track, against the sixth, full-scale input                                                                                                                                                              at most 0.39   0.0128 mV   met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up over 1 us with the clock at rest low, and the clock started 3 us after the ramp                                                at most 1.4    1.36 V      met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up over 1 us with the clock at rest high, and the clock started 3 us after the ramp                                               at most 1.4    1.3669 V    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up in 20 ns and the clock running from t = 0                                                                                      at most 1.4    1.3599 V    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                                                                                               at most 1.35   1.3804 V    missed on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                                                                                                                                                                      at least 0.3   0.38084 ns  met on the schematic
Largest delay from p1 falling to p2 rising                                                                                                                                                                                                                         at most 1      0.38234 ns  met on the schematic
Smallest delay from p2 falling to p1 rising                                                                                                                                                                                                                        at least 0.3   0.44023 ns  met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                                                                                                                                                                 at least 0.3   0.59044 ns  met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                                                                                                                                                                 at least 0.3   0.41653 ns  met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                                                                                                                                                                     at least 0.15  0.20946 ns  met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                                                                                                                                                                        at most 0      0 ns        met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                                                                                                                                                               at most 0      0 ns        met on the schematic
Time p1e is still low after p1 rises                                                                                                                                                                                                                               at most 0      0 ns        met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                                                                                                                                                                     at most 0      0           met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                                                                                                                                                                         at least 2     3           met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                                                                                                                                                                      at least 2     3           met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                                                                                                                                                                      at least 2     3           met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                                                                                                                                                                   at most 0.2    0.07846 ns  met on the schematic
=================================================================================================================================================================================================================================================================  =============  ==========  =======================

Misses
------

===============================  ================================================================================================================================================================================================  =========  =======================
Crossing                         Row                                                                                                                                                                                               Value      Status
===============================  ================================================================================================================================================================================================  =========  =======================
ss, wcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  109.59 mV  missed on the schematic
ss, wcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  111.07 mV  missed on the schematic
ss, wcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  113.35 mV  missed on the schematic
ss, wcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  115.66 mV  missed on the schematic
ss, bcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  104.54 mV  missed on the schematic
ss, bcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  109.13 mV  missed on the schematic
ss, bcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  111.42 mV  missed on the schematic
ss, bcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  115.02 mV  missed on the schematic
ff, bcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  117.81 mV  missed on the schematic
ff, bcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  121.05 mV  missed on the schematic
ff, bcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  104.12 mV  missed on the schematic
ff, bcs passives, 1.32 V, -40 C  Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                              1.3849 V   missed on the schematic
ff, bcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  112.72 mV  missed on the schematic
ff, bcs passives, 1.32 V, 85 C   Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                              1.3744 V   missed on the schematic
ff, wcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  120.56 mV  missed on the schematic
ff, wcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  121.79 mV  missed on the schematic
ff, wcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  104.66 mV  missed on the schematic
ff, wcs passives, 1.32 V, -40 C  Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                              1.3938 V   missed on the schematic
ff, wcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  112.4 mV   missed on the schematic
ff, wcs passives, 1.32 V, 85 C   Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                              1.3804 V   missed on the schematic
===============================  ================================================================================================================================================================================================  =========  =======================
