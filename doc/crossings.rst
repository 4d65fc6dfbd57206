Crossings
=========

The shortest bench of each block was run once at every crossing of the specification's
ranges: ss and ff, each at 1.08 V and 1.32 V, each at -40 C and 85 C, with the corner's own
passives and with the opposite ones, dvdd equal to avdd. Every row of the configuration that
these benches feed is judged by signoff at each crossing alone, without mismatch samples.
Benches whose circuit holds the ota ran its extracted netlist, which signoff's status
still labels "on the schematic". Every other block is simulated from its schematic.

Run of 2026-12-26, by ``make crossings (python3 tools/crossings.py --jobs 8)``.

Benches
-------

================  =============================================================================================================
Bench             Block
================  =============================================================================================================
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
clock_start       bootstrapped switches, whole circuit, clock started from rest and a 20 ns supply ramp, at ff and 1.32 V alone
================  =============================================================================================================

ss, wcs passives, 1.08 V, -40 C
-------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0105 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0105 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.80789 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.787 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.201 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    92.55 deg    met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.279 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    67.473 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    91.048 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    78.222 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    138.06 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0386 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     6.086 mV     met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     109.34 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.325 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.598 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.066852 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.06685 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.06685 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    59.627 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0067 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0067 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.93818 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    76.325 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.566 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    96.164 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    78.468 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    70.451 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    91.438 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    78.005 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    171.06 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.1003 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     2.2055 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     111.72 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.325 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.598 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.10466 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1047 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1047 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    59.627 ohm   met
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
Third harmonic of the tracked input, full-scale 9.6875 MHz sine, clock stopped in track                                                                                                           at most -76    -100.72 dBc  met on the schematic
================================================================================================================================================================================================  =============  ===========  =======================

ss, wcs passives, 1.32 V, -40 C
-------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0092 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0092 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.1458 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    85.63 dB     met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.164 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    93.364 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    75.737 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    65.422 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    80.598 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    71.061 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    134.18 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.029 mV     met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     6.7543 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     112.07 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.325 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.598 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.16707 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1671 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1671 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    37.386 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.012 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.012 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.2969 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.444 dB   met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.208 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.25 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.467 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    68.198 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    84.625 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    71.662 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    167.14 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0514 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     2.8867 mV   met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     115.08 mV   missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.325 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.598 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.2226 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2226 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2226 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    37.386 ohm  met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0121 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0121 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.79958 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.734 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.785 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    94.481 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.421 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    67.546 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    87.14 deg    met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    78.343 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    150.51 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0353 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     5.2888 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     104.23 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.258 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.187 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.058319 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.05832 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.05832 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    62.568 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0027 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0027 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.92858 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    76.258 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.183 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    100.11 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.709 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    70.5 deg     met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    87.564 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    77.972 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    186.56 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.1019 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.5876 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     110 mV       missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.258 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.187 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.089816 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.08982 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.08982 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    62.568 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0068 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0068 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.1338 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    85.592 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.674 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.077 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    74.74 deg    met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    65.475 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    77.187 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    71.322 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    146.41 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0302 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     5.8653 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     109.89 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.258 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.187 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.15935 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1593 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1593 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    38.543 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0117 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0117 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.2839 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.407 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.779 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    98.151 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.615 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    68.229 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    81.065 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    71.792 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    182.38 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0572 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     2.9586 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     114.47 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.258 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.187 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.21051 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2105 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2105 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    38.543 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0075 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0075 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.93886 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    81.539 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.88 deg    met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.941 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.056 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    68.449 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    78.674 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    75.207 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    148.72 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0482 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.118 mV     met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     116.75 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.272 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    71.798 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.12643 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1264 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1264 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    49.562 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.025 mV     met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.025 mV     met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.0742 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    77.272 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.933 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    98.802 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.541 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    71.308 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    82.559 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    75.076 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    183.97 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.1079 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     6.4274 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     121.22 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.272 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    71.798 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.1619 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1619 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1619 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    49.562 ohm   met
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

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0105 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0105 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.3111 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    85.707 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.492 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.609 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    74.278 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    66.578 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    71.798 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    69.341 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    146.65 uV    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device                                                                                                         at most 1.4    1.3957 V     met on the schematic
Largest forward bias of any bootstrapped-switch PMOS junction to its well, 0 when none                                                                                                            at most 0.1    0.0399 V     met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0317 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.4787 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     102.76 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.272 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    71.798 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.21866 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2187 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2187 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    35.035 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    29.582 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  441.82 ohm   met
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  2168 ohm     met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  2168.7 ohm   met on the schematic
Smallest gate-source voltage of the input switch while on                                                                                                                                         at least 0.97  1.1945 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low and then started                    at most 1.4    1.5862 V     missed on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest high and then started                   at most 1.4    1.6236 V     missed on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up in 20 ns and the clock running from t = 0                     at most 1.4    1.3751 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                              at most 1.35   1.3957 V     missed on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.007 mV     met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.007 mV     met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.4666 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.983 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.732 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    97.267 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.558 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    69.144 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    77.689 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    69.696 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    181.69 uV    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device                                                                                                         at most 1.4    1.3688 V     met on the schematic
Largest forward bias of any bootstrapped-switch PMOS junction to its well, 0 when none                                                                                                            at most 0.1    0.0442 V     met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0592 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     5.8034 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     112.66 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.272 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    71.798 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.27063 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2706 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2706 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    35.035 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    29.582 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  441.82 ohm   met
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  2168 ohm     met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  2168.7 ohm   met on the schematic
Smallest gate-source voltage of the input switch while on                                                                                                                                         at least 0.97  1.1932 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low and then started                    at most 1.4    1.3626 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest high and then started                   at most 1.4    1.527 V      missed on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up in 20 ns and the clock running from t = 0                     at most 1.4    1.3602 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                              at most 1.35   1.3688 V     missed on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0104 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0104 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.94773 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    81.579 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.314 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    94.14 deg    met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.937 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    68.39 deg    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    82.13 deg    met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    74.995 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    136.2 uV     met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0502 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     5.084 mV     met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     119.79 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.308 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    74.981 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.13425 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1342 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1342 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    47.873 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0304 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0304 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.0839 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    77.308 dB   met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.313 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.837 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    78.3 deg    met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    71.273 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    86.115 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    74.989 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    168.41 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.1058 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.197 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     121.77 mV   missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.308 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    74.981 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.17402 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.174 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.174 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    47.873 ohm  met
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

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0125 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0125 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.3242 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    85.732 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.968 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    93.982 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    75.285 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    66.533 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    74.981 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    69.054 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    134.18 uV    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device                                                                                                         at most 1.4    1.4051 V     missed on the schematic
Largest forward bias of any bootstrapped-switch PMOS junction to its well, 0 when none                                                                                                            at most 0.1    0.0385 V     met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0296 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     5.3821 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     103.19 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.308 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    74.981 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.22603 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.226 mV     met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.226 mV     met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    34.244 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    29.582 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  441.82 ohm   met
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  2168 ohm     met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  2168.8 ohm   met on the schematic
Smallest gate-source voltage of the input switch while on                                                                                                                                         at least 0.97  1.2144 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low and then started                    at most 1.4    1.6156 V     missed on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest high and then started                   at most 1.4    1.6411 V     missed on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up in 20 ns and the clock running from t = 0                     at most 1.4    1.3808 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                              at most 1.35   1.4051 V     missed on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0063 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0063 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.4802 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.997 dB   met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.155 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    94.966 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.389 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    69.121 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    80.995 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    69.5 deg    met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    166.13 uV   met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device                                                                                                         at most 1.4    1.386 V     met on the schematic
Largest forward bias of any bootstrapped-switch PMOS junction to its well, 0 when none                                                                                                            at most 0.1    0.0435 V    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.052 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     3.6816 mV   met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     112.46 mV   missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.308 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    74.981 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.28107 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2811 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2811 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    34.244 ohm  met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    29.582 ohm  met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  441.82 ohm  met
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  2168 ohm    met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  2168.8 ohm  met on the schematic
Smallest gate-source voltage of the input switch while on                                                                                                                                         at least 0.97  1.2129 V    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low and then started                    at most 1.4    1.362 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest high and then started                   at most 1.4    1.5559 V    missed on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up in 20 ns and the clock running from t = 0                     at most 1.4    1.3598 V    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                              at most 1.35   1.386 V     missed on the schematic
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
ss, wcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  109.34 mV  missed on the schematic
ss, wcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  111.72 mV  missed on the schematic
ss, wcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  112.07 mV  missed on the schematic
ss, wcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  115.08 mV  missed on the schematic
ss, bcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  104.23 mV  missed on the schematic
ss, bcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  110 mV     missed on the schematic
ss, bcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  109.89 mV  missed on the schematic
ss, bcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  114.47 mV  missed on the schematic
ff, bcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  116.75 mV  missed on the schematic
ff, bcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  121.22 mV  missed on the schematic
ff, bcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  102.76 mV  missed on the schematic
ff, bcs passives, 1.32 V, -40 C  Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low and then started                    1.5862 V   missed on the schematic
ff, bcs passives, 1.32 V, -40 C  Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest high and then started                   1.6236 V   missed on the schematic
ff, bcs passives, 1.32 V, -40 C  Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                              1.3957 V   missed on the schematic
ff, bcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  112.66 mV  missed on the schematic
ff, bcs passives, 1.32 V, 85 C   Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest high and then started                   1.527 V    missed on the schematic
ff, bcs passives, 1.32 V, 85 C   Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                              1.3688 V   missed on the schematic
ff, wcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  119.79 mV  missed on the schematic
ff, wcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  121.77 mV  missed on the schematic
ff, wcs passives, 1.32 V, -40 C  Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device                                                                                                         1.4051 V   missed on the schematic
ff, wcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  103.19 mV  missed on the schematic
ff, wcs passives, 1.32 V, -40 C  Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low and then started                    1.6156 V   missed on the schematic
ff, wcs passives, 1.32 V, -40 C  Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest high and then started                   1.6411 V   missed on the schematic
ff, wcs passives, 1.32 V, -40 C  Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                              1.4051 V   missed on the schematic
ff, wcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  112.46 mV  missed on the schematic
ff, wcs passives, 1.32 V, 85 C   Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest high and then started                   1.5559 V   missed on the schematic
ff, wcs passives, 1.32 V, 85 C   Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                              1.386 V    missed on the schematic
===============================  ================================================================================================================================================================================================  =========  =======================
