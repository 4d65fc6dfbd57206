Crossings
=========

The shortest bench of each block was run once at every crossing of the specification's
ranges: ss and ff, each at 1.08 V and 1.32 V, each at -40 C and 85 C, with the corner's own
passives and with the opposite ones, dvdd equal to avdd. Every row of the configuration that
these benches feed is judged by signoff at each crossing alone, without mismatch samples.
Benches whose circuit holds the ota ran its extracted netlist, which signoff's status
still labels "on the schematic". Every other block is simulated from its schematic.

Run of 2026-12-26, by ``make crossings (python3 tools/crossings.py --jobs 6)``.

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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0147 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0147 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.80495 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.782 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.014 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    92.592 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    75.341 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    71.603 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    91.279 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    80.771 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    138.11 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0355 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.7888 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     111.94 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.321 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.808 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.066852 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.06685 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.06685 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    58.187 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0028 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0028 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.93496 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    76.321 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.402 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    96.362 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.667 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    74.328 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    91.803 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    80.527 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    171.12 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.1009 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     2.407 mV     met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     112.95 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.321 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.808 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.10466 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1047 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1047 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    58.187 ohm   met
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
Third harmonic of the tracked input, full-scale 9.6875 MHz sine, clock stopped in track                                                                                                           at most -76    -101.17 dBc  met on the schematic
================================================================================================================================================================================================  =============  ===========  =======================

ss, wcs passives, 1.32 V, -40 C
-------------------------------

================================================================================================================================================================================================  =============  ===========  =======================
Row                                                                                                                                                                                               Limit          Value        Status
================================================================================================================================================================================================  =============  ===========  =======================
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0082 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0082 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.1412 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    85.622 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.965 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    93.564 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    73.55 deg    met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    69.81 deg    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    80.808 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    73.977 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    134.22 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0268 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     5.4374 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     109.52 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.321 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.808 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.16707 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1671 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1671 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    36.804 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0081 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0081 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.2919 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.438 dB   met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.023 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.485 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    75.512 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    72.349 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    85.008 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    74.506 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    167.18 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0507 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     3.6543 mV   met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     112.27 mV   missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.321 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    80.808 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.2226 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2226 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2226 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    36.804 ohm  met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.015 mV     met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.015 mV     met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.79665 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.729 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.564 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    94.618 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    74.344 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    71.67 deg    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    87.399 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    80.873 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    150.57 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0351 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     3.9136 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     111.53 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.255 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.44 deg    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.058319 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.05832 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.05832 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    60.664 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    68.124 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  5468 ohm     met
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  35191 ohm    met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  35143 ohm    met on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0037 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0037 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.9253 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    76.255 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.991 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    100.48 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    75.779 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    74.372 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    87.962 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    80.477 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    186.63 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.1022 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     0.79794 mV   met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     113.11 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.255 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.44 deg    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.089816 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.08982 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.08982 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    60.664 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    68.124 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  5468 ohm     met
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  35191 ohm    met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  35143 ohm    met on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0066 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0066 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.1291 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    85.584 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.436 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    95.348 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    72.399 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    69.858 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    77.44 deg    met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    74.219 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    146.46 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0293 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.4143 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     107.95 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.255 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.44 deg    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.15935 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1593 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1593 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    37.791 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    33.765 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  1287.8 ohm   met
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  6289.3 ohm   met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  6297.1 ohm   met on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0077 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0077 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.2789 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    80.401 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.563 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    98.509 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    74.526 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    72.376 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    81.491 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    74.619 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    182.43 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0537 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     2.2476 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     111.83 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    76.255 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    77.44 deg    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.21051 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.2105 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.2105 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    37.791 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                            at most 300    33.765 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                             at most 10000  1287.8 ohm   met
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                          at most 50000  6289.3 ohm   met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                            at most 50000  6297.1 ohm   met on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0067 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0067 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.93581 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    81.533 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.664 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    96.21 deg    met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    73.927 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    72.481 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    78.869 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    77.801 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    148.76 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0468 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     3.0481 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     116.36 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.268 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    71.975 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.12643 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1264 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1264 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    48.502 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.021 mV     met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.021 mV     met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.0708 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    77.268 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    84.728 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    99.167 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    75.603 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    75.081 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    82.859 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    77.606 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    184.01 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.1099 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     1.9182 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     118.77 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.268 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    71.975 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.1619 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1619 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1619 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    48.502 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                                                                                        at most 0.39   0.0101 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                                                                                 at most 0.39   0.0101 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                                                                                       at most 2.5    1.3062 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                                                                                              at least 74    85.698 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                                                                                         at least 60    84.233 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                                                                                   at least 45    95.909 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                                                                                  at least 45    71.884 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                                                                                  at least 45    70.843 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                                                                                   at least 45    71.975 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                                                                                   at least 45    72.235 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                                                                                  at most 200    146.7 uV     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device                                                                                                                                                                          at most 1.4    1.375 V      met on the schematic
Largest forward bias of any bootstrapped-switch PMOS junction to its well, 0 when none                                                                                                                                                                             at most 0.1    0.0379 V     met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                                                                                       at most 0.39   0.0299 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                                                                                               at most 10     3.3507 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)                                                                   at most 50     99.989 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                                                                                            at least 74    77.268 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                                                                                             at least 45    71.975 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                                                                                  at most 10     0.21866 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                                                                                       at most 10     0.2187 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                                                                                      at most 10     0.2187 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                                                                                         at most 100    34.537 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                                                                                             at most 300    29.582 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                                                                                              at most 10000  441.82 ohm   met
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                                                                                           at most 50000  2168 ohm     met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                                                                                             at most 50000  2168.7 ohm   met on the schematic
Smallest gate-source voltage of the input switch while on                                                                                                                                                                                                          at least 0.97  1.2068 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low and then started                                                                                     at most 1.4    1.3766 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest high and then started                                                                                    at most 1.4    1.3749 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low with the CMFB node held until t = 0 at its level of the rest-high operating point, and then started  at most 1.4    1.3747 V     met on the schematic
Held differential output of the first hold after a rest in track, against the sixth, full-scale input                                                                                                                                                              at most 0.39   476.68 mV    missed on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up in 20 ns and the clock running from t = 0                                                                                      at most 1.4    1.3746 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                                                                                               at most 1.35   1.375 V      missed on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                                                                                        at most 0.39   0.0034 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                                                                                 at most 0.39   0.0034 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                                                                                       at most 2.5    1.4613 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                                                                                              at least 74    80.977 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                                                                                         at least 60    84.506 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                                                                                   at least 45    97.607 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                                                                                  at least 45    74.478 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                                                                                  at least 45    73.18 deg    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                                                                                   at least 45    77.954 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                                                                                   at least 45    72.504 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                                                                                  at most 200    181.72 uV    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device                                                                                                                                                                          at most 1.4    1.3692 V     met on the schematic
Largest forward bias of any bootstrapped-switch PMOS junction to its well, 0 when none                                                                                                                                                                             at most 0.1    0.0418 V     met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                                                                                       at most 0.39   0.0523 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                                                                                               at most 10     2.9392 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)                                                                   at most 50     108.99 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                                                                                            at least 74    77.268 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                                                                                             at least 45    71.975 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                                                                                  at most 10     0.27063 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                                                                                       at most 10     0.2706 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                                                                                      at most 10     0.2706 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                                                                                         at most 100    34.537 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                                                                                             at most 300    29.582 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                                                                                              at most 10000  441.82 ohm   met
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                                                                                           at most 50000  2168 ohm     met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                                                                                             at most 50000  2168.7 ohm   met on the schematic
Smallest gate-source voltage of the input switch while on                                                                                                                                                                                                          at least 0.97  1.2055 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low and then started                                                                                     at most 1.4    1.3626 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest high and then started                                                                                    at most 1.4    1.3602 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low with the CMFB node held until t = 0 at its level of the rest-high operating point, and then started  at most 1.4    1.3626 V     met on the schematic
Held differential output of the first hold after a rest in track, against the sixth, full-scale input                                                                                                                                                              at most 0.39   17.588 mV    missed on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up in 20 ns and the clock running from t = 0                                                                                      at most 1.4    1.3599 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                                                                                               at most 1.35   1.3692 V     missed on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0088 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0088 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    0.94468 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    81.573 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.133 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    94.338 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    74.948 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    72.426 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    82.283 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    77.611 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    136.24 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.0483 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     4.1574 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     118.5 mV     missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.303 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    75.109 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.13425 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.1342 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.1342 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    47.058 ohm   met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                       at most 0.39   0.0267 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                at most 0.39   0.0267 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                      at most 2.5    1.0805 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                             at least 74    77.303 dB   met on the schematic
Phase margin of the differential hold loop                                                                                                                                                        at least 60    85.139 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                  at least 45    96.078 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                 at least 45    76.485 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                 at least 45    75.049 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                  at least 45    86.382 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                  at least 45    77.535 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                 at most 200    168.46 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                      at most 0.39   0.1118 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                              at most 10     2.8853 mV   met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  at most 50     119.38 mV   missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                           at least 74    77.303 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                            at least 45    75.109 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                 at most 10     0.17402 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                      at most 10     0.174 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                     at most 10     0.174 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                        at most 100    47.058 ohm  met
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                                                                                        at most 0.39   0.0117 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                                                                                 at most 0.39   0.0117 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                                                                                       at most 2.5    1.3194 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                                                                                              at least 74    85.723 dB    met on the schematic
Phase margin of the differential hold loop                                                                                                                                                                                                                         at least 60    84.75 deg    met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                                                                                   at least 45    94.233 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                                                                                  at least 45    73.043 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                                                                                  at least 45    70.799 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                                                                                   at least 45    75.109 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                                                                                   at least 45    71.967 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                                                                                  at most 200    134.22 uV    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device                                                                                                                                                                          at most 1.4    1.385 V      met on the schematic
Largest forward bias of any bootstrapped-switch PMOS junction to its well, 0 when none                                                                                                                                                                             at most 0.1    0.0364 V     met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                                                                                       at most 0.39   0.0284 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                                                                                               at most 10     4.4613 mV    met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)                                                                   at most 50     100.56 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                                                                                            at least 74    77.303 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                                                                                             at least 45    75.109 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                                                                                  at most 10     0.22603 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                                                                                       at most 10     0.226 mV     met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                                                                                      at most 10     0.226 mV     met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                                                                                         at most 100    33.856 ohm   met
Top-plate switch on-resistance at vcmi                                                                                                                                                                                                                             at most 300    29.582 ohm   met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                                                                                              at most 10000  441.82 ohm   met
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                                                                                           at most 50000  2168 ohm     met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                                                                                             at most 50000  2168.8 ohm   met on the schematic
Smallest gate-source voltage of the input switch while on                                                                                                                                                                                                          at least 0.97  1.2244 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low and then started                                                                                     at most 1.4    1.3752 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest high and then started                                                                                    at most 1.4    1.3744 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low with the CMFB node held until t = 0 at its level of the rest-high operating point, and then started  at most 1.4    1.3752 V     met on the schematic
Held differential output of the first hold after a rest in track, against the sixth, full-scale input                                                                                                                                                              at most 0.39   467.31 mV    missed on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up in 20 ns and the clock running from t = 0                                                                                      at most 1.4    1.3911 V     met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                                                                                               at most 1.35   1.385 V      missed on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                                                                                                                                                                        at most 0.39   0.0036 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                                                                                                                                                                 at most 0.39   0.0036 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                                                                                                                                                                       at most 2.5    1.4749 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                                                                                                                                                              at least 74    80.991 dB   met on the schematic
Phase margin of the differential hold loop                                                                                                                                                                                                                         at least 60    84.962 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                                                                                                                                                                   at least 45    95.215 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                                                                                                                                                                  at least 45    75.437 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                                                                                                                                                                  at least 45    73.16 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                                                                                                                                                                   at least 45    81.222 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                                                                                                                                                                   at least 45    72.324 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                                                                                                                                                                  at most 200    166.16 uV   met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device                                                                                                                                                                          at most 1.4    1.3829 V    met on the schematic
Largest forward bias of any bootstrapped-switch PMOS junction to its well, 0 when none                                                                                                                                                                             at most 0.1    0.041 V     met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities                                                                                                                                                       at most 0.39   0.051 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold                                                                                                                                               at most 10     3.6538 mV   met on the schematic
Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)                                                                   at most 50     108.6 mV    missed on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                                                                                                                                                                            at least 74    77.303 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                                                                                                                                                             at least 45    75.109 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                                                                                                                                                                  at most 10     0.28107 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                                                                                                                                                                       at most 10     0.2811 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                                                                                                                                                                      at most 10     0.2811 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                                                                                                                                                                         at most 100    33.856 ohm  met
Top-plate switch on-resistance at vcmi                                                                                                                                                                                                                             at most 300    29.582 ohm  met
Output reset transmission gate on-resistance at 0.6 V                                                                                                                                                                                                              at most 10000  441.82 ohm  met
CMFB refresh switch on-resistance in place, from the channel conductance                                                                                                                                                                                           at most 50000  2168 ohm    met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                                                                                                                                                             at most 50000  2168.8 ohm  met on the schematic
Smallest gate-source voltage of the input switch while on                                                                                                                                                                                                          at least 0.97  1.2231 V    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low and then started                                                                                     at most 1.4    1.3623 V    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest high and then started                                                                                    at most 1.4    1.3598 V    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device from the operating point on settled supplies, the clock at rest low with the CMFB node held until t = 0 at its level of the rest-high operating point, and then started  at most 1.4    1.3623 V    met on the schematic
Held differential output of the first hold after a rest in track, against the sixth, full-scale input                                                                                                                                                              at most 0.39   17.578 mV   missed on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device with every node from 0 V, the supplies up in 20 ns and the clock running from t = 0                                                                                      at most 1.4    1.3599 V    met on the schematic
Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                                                                                               at most 1.35   1.3829 V    missed on the schematic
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
ss, wcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  111.94 mV  missed on the schematic
ss, wcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  112.95 mV  missed on the schematic
ss, wcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  109.52 mV  missed on the schematic
ss, wcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  112.27 mV  missed on the schematic
ss, bcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  111.53 mV  missed on the schematic
ss, bcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  113.11 mV  missed on the schematic
ss, bcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  107.95 mV  missed on the schematic
ss, bcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  111.83 mV  missed on the schematic
ff, bcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  116.36 mV  missed on the schematic
ff, bcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  118.77 mV  missed on the schematic
ff, bcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  99.989 mV  missed on the schematic
ff, bcs passives, 1.32 V, -40 C  Held differential output of the first hold after a rest in track, against the sixth, full-scale input                                                                                             476.68 mV  missed on the schematic
ff, bcs passives, 1.32 V, -40 C  Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                              1.375 V    missed on the schematic
ff, bcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  108.99 mV  missed on the schematic
ff, bcs passives, 1.32 V, 85 C   Held differential output of the first hold after a rest in track, against the sixth, full-scale input                                                                                             17.588 mV  missed on the schematic
ff, bcs passives, 1.32 V, 85 C   Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                              1.3692 V   missed on the schematic
ff, wcs passives, 1.08 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  118.5 mV   missed on the schematic
ff, wcs passives, 1.08 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  119.38 mV  missed on the schematic
ff, wcs passives, 1.32 V, -40 C  Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  100.56 mV  missed on the schematic
ff, wcs passives, 1.32 V, -40 C  Held differential output of the first hold after a rest in track, against the sixth, full-scale input                                                                                             467.31 mV  missed on the schematic
ff, wcs passives, 1.32 V, -40 C  Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                              1.385 V    missed on the schematic
ff, wcs passives, 1.32 V, 85 C   Largest deviation of either folding node from its own level at the end of the tenfold hold, from the p2 rise to the end of that hold, full-scale steps of both polarities (normal hold included)  108.6 mV   missed on the schematic
ff, wcs passives, 1.32 V, 85 C   Held differential output of the first hold after a rest in track, against the sixth, full-scale input                                                                                             17.578 mV  missed on the schematic
ff, wcs passives, 1.32 V, 85 C   Largest gate-source, gate-drain or drain-source voltage of any bootstrapped-switch device, against the stress budget                                                                              1.3829 V   missed on the schematic
===============================  ================================================================================================================================================================================================  =========  =======================
