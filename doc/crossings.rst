Crossings
=========

The shortest bench of each block was run once at every crossing of the specification's
ranges: ss and ff, each at 1.08 V and 1.32 V, each at -40 C and 85 C, with the corner's own
passives and with the opposite ones, dvdd equal to avdd. Every row of the configuration that
these benches feed is judged by signoff at each crossing alone, without mismatch samples.
Figures are from the schematic unless the row says extracted.

Run of 2026-12-25, by ``make crossings (python3 tools/crossings.py --jobs 3)``.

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

====================================================================================================================  =============  ===========  ====================
Row                                                                                                                   Limit          Value        Status
====================================================================================================================  =============  ===========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0149 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0149 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.67848 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    83.098 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    84.073 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    92.879 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    77.089 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    69.147 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    92.43 deg    met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    77.765 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    132.33 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.03 mV      met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     1.9821 mV    met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    78.543 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    80.905 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.070724 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.07072 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.07072 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    58.551 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    205.19 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  5468 ohm     met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  35184 ohm    met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  35130 ohm    met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                         at least 0.3   0.80216 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                            at most 1      0.80322 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                           at least 0.3   0.95339 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                    at least 0.3   1.2254 ns    met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                    at least 0.3   0.90016 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                        at least 0.15  0.42319 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                           at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                  at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                  at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                        at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                            at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                         at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                         at least 2     4            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                      at most 0.2    0.14629 ns   met on the schematic
====================================================================================================================  =============  ===========  ====================

ss, wcs passives, 1.08 V, 85 C
------------------------------

====================================================================================================================  =============  ==========  ====================
Row                                                                                                                   Limit          Value       Status
====================================================================================================================  =============  ==========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0049 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0049 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.78612 mW  met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    78.543 dB   met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    84.591 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    96.748 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    78.195 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    72.244 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    93.243 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    77.401 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    163.21 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0715 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     1.2938 mV   met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    78.543 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    80.905 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.10594 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.1059 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.1059 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    58.551 ohm  met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    205.19 ohm  met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  5468 ohm    met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  35184 ohm   met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  35130 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                         at least 0.3   0.8126 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                            at most 1      0.81323 ns  met on the schematic
Smallest delay from p2 falling to p1 rising                                                                           at least 0.3   0.95835 ns  met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                    at least 0.3   1.2502 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                    at least 0.3   0.90573 ns  met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                        at least 0.15  0.43759 ns  met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                           at most 0      0 ns        met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                  at most 0      0 ns        met on the schematic
Time p1e is still low after p1 rises                                                                                  at most 0      0 ns        met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                        at most 0      0           met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                            at least 2     5           met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                         at least 2     5           met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                         at least 2     3           met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                      at most 0.2    0.15733 ns  met on the schematic
====================================================================================================================  =============  ==========  ====================

ss, wcs passives, 1.32 V, -40 C
-------------------------------

====================================================================================================================  =============  ===========  ====================
Row                                                                                                                   Limit          Value        Status
====================================================================================================================  =============  ===========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0211 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0211 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.96037 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    87.915 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    84.451 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    93.177 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    76.373 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    67.187 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    80.905 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    70.926 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    127.79 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0262 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     2.2819 mV    met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    78.543 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    80.905 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.17028 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.1703 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.1703 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    37.103 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    101.37 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  1287.8 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  6289.3 ohm   met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  6297.5 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                         at least 0.3   0.4908 ns    met on the schematic
Largest delay from p1 falling to p2 rising                                                                            at most 1      0.49223 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                           at least 0.3   0.57998 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                    at least 0.3   0.75415 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                    at least 0.3   0.5474 ns    met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                        at least 0.15  0.26327 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                           at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                  at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                  at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                        at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                            at least 2     4            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                         at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                         at least 2     4            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                      at most 0.2    0.097751 ns  met on the schematic
====================================================================================================================  =============  ===========  ====================

ss, wcs passives, 1.32 V, 85 C
------------------------------

====================================================================================================================  =============  ==========  ====================
Row                                                                                                                   Limit          Value       Status
====================================================================================================================  =============  ==========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0282 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0282 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    1.0847 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    82.484 dB   met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    84.357 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    95.275 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    77.648 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    70.092 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    85.778 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    71.222 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    159.17 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0407 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     1.4778 mV   met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    78.543 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    80.905 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.22403 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.224 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.224 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    37.103 ohm  met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    101.37 ohm  met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  1287.8 ohm  met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  6289.3 ohm  met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  6297.5 ohm  met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                         at least 0.3   0.53948 ns  met on the schematic
Largest delay from p1 falling to p2 rising                                                                            at most 1      0.54074 ns  met on the schematic
Smallest delay from p2 falling to p1 rising                                                                           at least 0.3   0.63213 ns  met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                    at least 0.3   0.83218 ns  met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                    at least 0.3   0.59776 ns  met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                        at least 0.15  0.29188 ns  met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                           at most 0      0 ns        met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                  at most 0      0 ns        met on the schematic
Time p1e is still low after p1 rises                                                                                  at most 0      0 ns        met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                        at most 0      0           met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                            at least 2     3           met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                         at least 2     5           met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                         at least 2     3           met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                      at most 0.2    0.11239 ns  met on the schematic
====================================================================================================================  =============  ==========  ====================

ss, bcs passives, 1.08 V, -40 C
-------------------------------

====================================================================================================================  =============  ===========  ====================
Row                                                                                                                   Limit          Value        Status
====================================================================================================================  =============  ===========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0046 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0046 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.67108 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    83.067 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    83.354 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    94.548 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    76.035 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    69.463 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    88.406 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    78.123 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    142.33 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0281 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     1.0721 mV    met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    78.502 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    77.191 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.059959 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.05996 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.05996 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    60.316 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    205.19 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  5468 ohm     met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  35172 ohm    met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  35139 ohm    met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                         at least 0.3   0.78806 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                            at most 1      0.78905 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                           at least 0.3   0.93984 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                    at least 0.3   1.2131 ns    met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                    at least 0.3   0.88429 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                        at least 0.15  0.42507 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                           at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                  at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                  at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                        at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                            at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                         at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                         at least 2     4            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                      at most 0.2    0.12531 ns   met on the schematic
====================================================================================================================  =============  ===========  ====================

ss, bcs passives, 1.08 V, 85 C
------------------------------

====================================================================================================================  =============  ===========  ====================
Row                                                                                                                   Limit          Value        Status
====================================================================================================================  =============  ===========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0049 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0049 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.7776 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    78.502 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    83.933 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    100.65 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    77.24 deg    met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    72.522 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    89.487 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    77.61 deg    met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    175.53 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0712 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     3.994 mV     met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    78.502 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    77.191 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.087233 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.08723 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.08723 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    60.316 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    205.19 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  5468 ohm     met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  35172 ohm    met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  35139 ohm    met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                         at least 0.3   0.79785 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                            at most 1      0.79888 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                           at least 0.3   0.94407 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                    at least 0.3   1.2375 ns    met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                    at least 0.3   0.88897 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                        at least 0.15  0.43963 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                           at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                  at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                  at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                        at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                            at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                         at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                         at least 2     3            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                      at most 0.2    0.13476 ns   met on the schematic
====================================================================================================================  =============  ===========  ====================

ss, bcs passives, 1.32 V, -40 C
-------------------------------

====================================================================================================================  =============  ===========  ====================
Row                                                                                                                   Limit          Value        Status
====================================================================================================================  =============  ===========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0135 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0135 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.94967 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    87.894 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    83.687 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    94.379 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    75.167 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    67.506 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    77.191 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    71.374 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    137.38 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0229 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     0.63965 mV   met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    78.502 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    77.191 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.16057 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.1606 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.1606 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    37.861 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    101.37 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  1287.8 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  6289.3 ohm   met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  6297 ohm     met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                         at least 0.3   0.48241 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                            at most 1      0.48432 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                           at least 0.3   0.57161 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                    at least 0.3   0.7461 ns    met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                    at least 0.3   0.53801 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                        at least 0.15  0.26369 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                           at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                  at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                  at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                        at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                            at least 2     4            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                         at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                         at least 2     4            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                      at most 0.2    0.086075 ns  met on the schematic
====================================================================================================================  =============  ===========  ====================

ss, bcs passives, 1.32 V, 85 C
------------------------------

====================================================================================================================  =============  ===========  ====================
Row                                                                                                                   Limit          Value        Status
====================================================================================================================  =============  ===========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0224 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0224 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    1.0734 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    82.468 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    83.656 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    97.964 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    76.59 deg    met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    70.377 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    82.198 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    71.565 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    171.13 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0411 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     1.5971 mV    met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    78.502 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    77.191 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.20882 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.2088 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.2088 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    37.861 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    101.37 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  1287.8 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  6289.3 ohm   met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  6297 ohm     met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                         at least 0.3   0.52992 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                            at most 1      0.53141 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                           at least 0.3   0.6226 ns    met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                    at least 0.3   0.82446 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                    at least 0.3   0.58604 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                        at least 0.15  0.2932 ns    met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                           at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                  at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                  at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                        at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                            at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                         at least 2     5            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                         at least 2     3            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                      at most 0.2    0.097088 ns  met on the schematic
====================================================================================================================  =============  ===========  ====================

ff, bcs passives, 1.08 V, -40 C
-------------------------------

====================================================================================================================  =============  ===========  ====================
Row                                                                                                                   Limit          Value        Status
====================================================================================================================  =============  ===========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0077 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0077 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.78903 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    83.988 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    83.669 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    95.375 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    75.874 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    70.418 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    78.21 deg    met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    75.186 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    140.35 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.034 mV     met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     0.35795 mV   met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    79.537 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    70.718 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.12792 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.1279 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.1279 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    48.695 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    139.48 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  877.87 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  5200.1 ohm   met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  5195.7 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                         at least 0.3   0.50756 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                            at most 1      0.5086 ns    met on the schematic
Smallest delay from p2 falling to p1 rising                                                                           at least 0.3   0.59771 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                    at least 0.3   0.78583 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                    at least 0.3   0.56129 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                        at least 0.15  0.27801 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                           at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                  at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                  at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                        at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                            at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                         at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                         at least 2     2            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                      at most 0.2    0.084641 ns  met on the schematic
====================================================================================================================  =============  ===========  ====================

ff, bcs passives, 1.08 V, 85 C
------------------------------

====================================================================================================================  =============  ===========  ====================
Row                                                                                                                   Limit          Value        Status
====================================================================================================================  =============  ===========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.024 mV     met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.024 mV     met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.90174 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    79.537 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    83.676 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    98.698 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    77.128 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    73.403 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    83.408 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    74.789 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    173.55 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0764 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     3.1622 mV    met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    79.537 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    70.718 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.15997 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.16 mV      met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.16 mV      met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    48.695 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    139.48 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  877.87 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  5200.1 ohm   met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  5195.7 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                         at least 0.3   0.51767 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                            at most 1      0.5184 ns    met on the schematic
Smallest delay from p2 falling to p1 rising                                                                           at least 0.3   0.60403 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                    at least 0.3   0.80731 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                    at least 0.3   0.56866 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                        at least 0.15  0.28904 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                           at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                  at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                  at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                        at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                            at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                         at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                         at least 2     3            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                      at most 0.2    0.090511 ns  met on the schematic
====================================================================================================================  =============  ===========  ====================

ff, bcs passives, 1.32 V, -40 C
-------------------------------

====================================================================================================================  =============  ===========  ====================
Row                                                                                                                   Limit          Value        Status
====================================================================================================================  =============  ===========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0163 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0163 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    1.0996 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    87.964 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    83.394 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    94.1 deg     met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    74.736 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    68.591 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    70.718 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    69.467 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    138.06 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.022 mV     met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     1.4395 mV    met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    79.537 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    70.718 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.22069 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.2207 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.2207 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    34.739 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    88.783 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  441.82 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  2168 ohm     met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  2168.7 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                         at least 0.3   0.34273 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                            at most 1      0.34612 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                           at least 0.3   0.4027 ns    met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                    at least 0.3   0.53508 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                    at least 0.3   0.3791 ns    met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                        at least 0.15  0.19119 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                           at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                  at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                  at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                        at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                            at least 2     2            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                         at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                         at least 2     2            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                      at most 0.2    0.062015 ns  met on the schematic
====================================================================================================================  =============  ===========  ====================

ff, bcs passives, 1.32 V, 85 C
------------------------------

====================================================================================================================  =============  ===========  ====================
Row                                                                                                                   Limit          Value        Status
====================================================================================================================  =============  ===========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.024 mV     met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.024 mV     met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    1.2297 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    82.982 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    83.52 deg    met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    96.656 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    76.516 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    71.314 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    78 deg       met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    69.5 deg     met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    171.29 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0422 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     1.6756 mV    met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    79.537 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    70.718 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.26982 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.2698 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.2698 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    34.739 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    88.783 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  441.82 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  2168 ohm     met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  2168.7 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                         at least 0.3   0.3736 ns    met on the schematic
Largest delay from p1 falling to p2 rising                                                                            at most 1      0.37626 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                           at least 0.3   0.43457 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                    at least 0.3   0.58371 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                    at least 0.3   0.40969 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                        at least 0.15  0.20969 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                           at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                  at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                  at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                        at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                            at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                         at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                         at least 2     3            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                      at most 0.2    0.069808 ns  met on the schematic
====================================================================================================================  =============  ===========  ====================

ff, wcs passives, 1.08 V, -40 C
-------------------------------

====================================================================================================================  =============  ===========  ====================
Row                                                                                                                   Limit          Value        Status
====================================================================================================================  =============  ===========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0138 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0138 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.79692 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    84.009 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    84.401 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    94.04 deg    met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    76.971 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    70.115 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    81.945 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    74.791 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    130.28 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0356 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     1.8324 mV    met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    79.552 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    74.304 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.13775 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.1378 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.1378 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    47.569 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    139.48 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  877.87 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  5200.1 ohm   met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  5195.4 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                         at least 0.3   0.51599 ns   met on the schematic
Largest delay from p1 falling to p2 rising                                                                            at most 1      0.51707 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                           at least 0.3   0.60649 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                    at least 0.3   0.79303 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                    at least 0.3   0.57134 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                        at least 0.15  0.27677 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                           at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                  at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                  at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                        at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                            at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                         at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                         at least 2     3            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                      at most 0.2    0.095811 ns  met on the schematic
====================================================================================================================  =============  ===========  ====================

ff, wcs passives, 1.08 V, 85 C
------------------------------

====================================================================================================================  =============  ==========  ====================
Row                                                                                                                   Limit          Value       Status
====================================================================================================================  =============  ==========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0312 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0312 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.91024 mW  met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    79.552 dB   met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    84.351 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    95.919 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    78.094 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    73.138 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    87.074 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    74.493 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    161.04 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0773 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     0.92337 mV  met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    79.552 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    74.304 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.17521 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.1752 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.1752 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    47.569 ohm  met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    139.48 ohm  met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  877.87 ohm  met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  5200.1 ohm  met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  5195.4 ohm  met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                         at least 0.3   0.52563 ns  met on the schematic
Largest delay from p1 falling to p2 rising                                                                            at most 1      0.52713 ns  met on the schematic
Smallest delay from p2 falling to p1 rising                                                                           at least 0.3   0.61308 ns  met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                    at least 0.3   0.81499 ns  met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                    at least 0.3   0.57896 ns  met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                        at least 0.15  0.28786 ns  met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                           at most 0      0 ns        met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                  at most 0      0 ns        met on the schematic
Time p1e is still low after p1 rises                                                                                  at most 0      0 ns        met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                        at most 0      0           met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                            at least 2     3           met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                         at least 2     3           met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                         at least 2     3           met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                      at most 0.2    0.10444 ns  met on the schematic
====================================================================================================================  =============  ==========  ====================

ff, wcs passives, 1.32 V, -40 C
-------------------------------

====================================================================================================================  =============  ===========  ====================
Row                                                                                                                   Limit          Value        Status
====================================================================================================================  =============  ===========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0196 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0196 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    1.1109 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    87.972 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    84.159 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    93.115 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    75.966 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    68.282 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    74.304 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    69.01 deg    met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    128.1 uV     met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.022 mV     met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     2.864 mV     met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    79.552 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    74.304 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.22994 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.2299 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.2299 mV    met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    34.182 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    88.783 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  441.82 ohm   met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  2168 ohm     met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  2168.8 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                         at least 0.3   0.3495 ns    met on the schematic
Largest delay from p1 falling to p2 rising                                                                            at most 1      0.35231 ns   met on the schematic
Smallest delay from p2 falling to p1 rising                                                                           at least 0.3   0.40896 ns   met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                    at least 0.3   0.54028 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                    at least 0.3   0.38678 ns   met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                        at least 0.15  0.19058 ns   met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                           at most 0      0 ns         met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                  at most 0      0 ns         met on the schematic
Time p1e is still low after p1 rises                                                                                  at most 0      0 ns         met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                        at most 0      0            met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                            at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                         at least 2     3            met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                         at least 2     3            met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                      at most 0.2    0.070893 ns  met on the schematic
====================================================================================================================  =============  ===========  ====================

ff, wcs passives, 1.32 V, 85 C
------------------------------

====================================================================================================================  =============  ==========  ====================
Row                                                                                                                   Limit          Value       Status
====================================================================================================================  =============  ==========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0267 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0267 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    1.2412 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    82.978 dB   met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    84.231 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    94.688 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    77.552 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    71.04 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    81.552 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    69.11 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    158.83 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0417 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     1.1508 mV   met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    79.552 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    74.304 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.28294 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.2829 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.2829 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    34.182 ohm  met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    88.783 ohm  met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  441.82 ohm  met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  2168 ohm    met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  2168.8 ohm  met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                         at least 0.3   0.38084 ns  met on the schematic
Largest delay from p1 falling to p2 rising                                                                            at most 1      0.38234 ns  met on the schematic
Smallest delay from p2 falling to p1 rising                                                                           at least 0.3   0.44023 ns  met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                    at least 0.3   0.59044 ns  met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                    at least 0.3   0.41653 ns  met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                        at least 0.15  0.20946 ns  met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                           at most 0      0 ns        met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                  at most 0      0 ns        met on the schematic
Time p1e is still low after p1 rises                                                                                  at most 0      0 ns        met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                        at most 0      0           met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                            at least 2     3           met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                         at least 2     3           met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                         at least 2     3           met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                      at most 0.2    0.07846 ns  met on the schematic
====================================================================================================================  =============  ==========  ====================

Misses
------

Every row was met at every crossing.
