Crossings
=========

The shortest bench of each block was run once at every crossing of the specification's
ranges: ss and ff, each at 1.08 V and 1.32 V, each at -40 C and 85 C, with the corner's own
passives and with the opposite ones, dvdd equal to avdd. Every row of the configuration that
these benches feed is judged by signoff at each crossing alone, without mismatch samples.
Benches whose circuit holds the ota ran its extracted netlist, which signoff's status
still labels "on the schematic". Every other block is simulated from its schematic.

Run of 2026-12-26, by ``make crossings (python3 tools/crossings.py --jobs 7)``.

Benches
-------

================  ==============================================================
Bench             Block
================  ==============================================================
clkgen            clkgen
cmfb_switches     ota switches
hold              whole circuit
loops             ota with its boosters and CMFB, in the hold configuration
noise             hold configuration
ota_ac            ota, bias
sampler_switches  sampler
switches          bootstrap
tracking          whole circuit, clock stopped in track, at ss_wcs_1v08_85 alone
================  ==============================================================

ss, wcs passives, 1.08 V, -40 C
-------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0141 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0141 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.80454 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.787 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.182 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    92.538 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.279 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    67.474 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    91.048 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    78.222 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    138.1 uV     met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0382 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     6.0348 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     107.96 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.325 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.598 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.066852 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.06685 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.06685 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    60.02 ohm    met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0034 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0034 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.93486 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    76.325 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.55 deg    met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    96.151 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    78.468 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    70.452 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    91.438 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    78.004 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    171.1 uV     met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.1001 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     2.2175 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     110.9 mV     missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.325 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.598 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.10466 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1047 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1047 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    60.02 ohm    met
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
Third harmonic of the tracked input, full-scale 9.6875 MHz sine, clock stopped in track                                                                                                           at most -76    -101.08 dBc  met on the schematic
================================================================================================================================================================================================  =============  ===========  =======================

ss, wcs passives, 1.32 V, -40 C
-------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0085 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0085 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.1404 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    85.63 dB     met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.149 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    93.351 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    75.736 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    65.422 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    80.598 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    71.061 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    134.22 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0289 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     6.6888 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     112.11 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.325 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.598 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.16707 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1671 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1671 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    37.247 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0121 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0121 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.2915 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.444 dB   met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.192 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.237 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.467 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    68.199 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    84.625 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    71.662 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    167.18 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0513 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     2.827 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     114.95 mV   missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.325 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.598 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.2226 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2226 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2226 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    37.247 ohm  met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0139 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0139 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.79643 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.734 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.762 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    94.469 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.42 deg    met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    67.546 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    87.14 deg    met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    78.342 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    150.55 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0352 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     5.2273 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     105.39 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.258 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.187 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.058319 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.05832 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.05832 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    63.105 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0038 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0038 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.92548 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    76.258 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.163 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    100.1 deg    met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.709 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    70.5 deg     met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    87.564 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    77.971 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    186.62 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.1016 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.6022 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     110.29 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.258 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.187 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.089816 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.08982 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.08982 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    63.105 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0064 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0064 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.129 mW     met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    85.592 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.655 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.063 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    74.739 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    65.475 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    77.187 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    71.322 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    146.46 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.03 mV      met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     5.7796 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     109.92 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.258 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.187 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.15935 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1593 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1593 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    38.357 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0121 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0121 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.2791 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.407 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.76 deg    met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    98.138 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.615 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    68.229 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    81.065 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    71.792 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    182.44 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0573 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     2.9917 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     114.18 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.258 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.187 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.21051 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2105 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2105 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    38.357 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.007 mV     met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.007 mV     met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.9355 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    81.539 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.861 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.928 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.055 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    68.45 deg    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    78.674 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    75.207 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    148.76 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0481 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.0575 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     117.06 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.272 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    71.797 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.12643 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1264 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1264 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    49.358 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0251 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0251 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.0707 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    77.272 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.914 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    98.789 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.541 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    71.309 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    82.558 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    75.075 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    184.03 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.1078 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     6.4372 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     121.39 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.272 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    71.797 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.1619 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1619 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1619 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    49.358 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0108 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0108 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.3053 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    85.707 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.474 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.596 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    74.278 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    66.579 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    71.797 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    69.341 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    146.7 uV     met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0316 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.3968 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     104.27 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.272 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    71.797 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.21866 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2187 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2187 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    34.899 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    29.582 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  441.82 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0077 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0077 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.4607 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.983 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.713 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    97.254 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.557 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    69.144 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    77.688 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    69.696 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    181.74 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0592 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     5.8344 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     113.76 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.272 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    71.797 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.27063 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2706 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2706 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    34.899 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    29.582 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  441.82 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0097 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0097 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.94394 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    81.579 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.299 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    94.127 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.936 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    68.39 deg    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    82.129 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    74.995 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    136.24 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0501 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     5.0349 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     119.84 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.308 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    74.974 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.13425 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1342 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1342 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    47.737 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0301 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0301 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.0799 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    77.308 dB   met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.298 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.825 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    78.3 deg    met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    71.273 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    86.114 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    74.989 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    168.46 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.1056 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.2044 mV   met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     121.95 mV   missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.308 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    74.974 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.17402 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.174 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.174 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    47.737 ohm  met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0126 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0126 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.3175 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    85.732 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.953 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    93.971 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    75.284 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    66.531 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    74.974 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    69.054 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    134.21 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0295 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     5.3193 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     105.68 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.308 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    74.974 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.22603 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2261 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2261 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    34.138 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    29.582 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  441.82 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0069 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0069 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.4734 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.997 dB   met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.14 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    94.953 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    77.389 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    69.122 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    80.995 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    69.499 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    166.17 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.052 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     3.715 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     113.96 mV   missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.308 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    74.974 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.28107 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2811 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2811 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    34.138 ohm  met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    29.582 ohm  met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  441.82 ohm  met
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
ss, wcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  107.96 mV  missed on the schematic
ss, wcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  110.9 mV   missed on the schematic
ss, wcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  112.11 mV  missed on the schematic
ss, wcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  114.95 mV  missed on the schematic
ss, bcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  105.39 mV  missed on the schematic
ss, bcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  110.29 mV  missed on the schematic
ss, bcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  109.92 mV  missed on the schematic
ss, bcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  114.18 mV  missed on the schematic
ff, bcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  117.06 mV  missed on the schematic
ff, bcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  121.39 mV  missed on the schematic
ff, bcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  104.27 mV  missed on the schematic
ff, bcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  113.76 mV  missed on the schematic
ff, wcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  119.84 mV  missed on the schematic
ff, wcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  121.95 mV  missed on the schematic
ff, wcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  105.68 mV  missed on the schematic
ff, wcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  113.96 mV  missed on the schematic
===============================  ================================================================================================================================================================================================  =========  =======================
