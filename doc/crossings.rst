Crossings
=========

The shortest bench of each block was run once at every crossing of the specification's
ranges: ss and ff, each at 1.08 V and 1.32 V, each at -40 C and 85 C, with the corner's own
passives and with the opposite ones, dvdd equal to avdd. Every row of the configuration that
these benches feed is judged by signoff at each crossing alone, without mismatch samples.
Benches whose circuit holds the ota ran its extracted netlist, which signoff's status
still labels "on the schematic". Every other block is simulated from its schematic.

Run of 2026-12-25, by ``make crossings (python3 tools/crossings.py --jobs 6)``.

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
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0218 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0218 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.67863 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    83.095 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    83.909 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    93.222 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    76.148 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    61.706 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    90.045 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    69.133 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    130.61 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0311 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     2.1173 mV    met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    78.541 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    78.965 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.070839 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.07084 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.07084 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    58.551 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    205.19 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  5468 ohm     met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  35191 ohm    met on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0036 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0036 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.78632 mW  met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    78.541 dB   met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    84.506 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    97.228 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    77.354 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    65.23 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    90.618 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    68.967 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    160.99 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0703 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     2.3701 mV   met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    78.541 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    78.965 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.10611 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.1061 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.1061 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    58.551 ohm  met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    205.19 ohm  met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  5468 ohm    met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  35191 ohm   met on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0207 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0207 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.96043 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    87.912 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    84.294 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    93.739 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    75.064 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    59.611 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    78.965 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    61.715 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    126.01 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0261 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     2.673 mV     met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    78.541 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    78.965 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.17043 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.1704 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.1704 mV    met on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0268 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0268 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    1.0849 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    82.482 dB   met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    84.203 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    95.874 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    76.57 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    62.898 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    83.417 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    62.342 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    156.9 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0401 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     1.8746 mV   met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    78.541 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    78.965 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.22425 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.2242 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.2242 mV   met on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0066 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0066 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.67124 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    83.064 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    83.104 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    95.035 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    75.068 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    61.794 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    85.878 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    69.495 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    143.05 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0284 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     2.4089 mV    met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    78.5 dB      met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    75.172 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.060073 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.06007 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.06007 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    60.316 ohm   met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    205.19 ohm   met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  5468 ohm     met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  35191 ohm    met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  35140 ohm    met on the schematic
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

====================================================================================================================  =============  ==========  ====================
Row                                                                                                                   Limit          Value       Status
====================================================================================================================  =============  ==========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0052 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0052 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.77783 mW  met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    78.5 dB     met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    83.775 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    101.38 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    76.376 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    65.295 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    86.532 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    69.143 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    176.35 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0702 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     5.3832 mV   met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    78.5 dB     met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    75.172 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.0874 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.0874 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.0874 mV   met on the schematic
Bootstrapped switch on-resistance, worst over 0.4 to 0.8 V                                                            at most 100    60.316 ohm  met on the schematic
Top-plate switch on-resistance at vcmi                                                                                at most 300    205.19 ohm  met on the schematic
Output reset transmission gate on-resistance at 0.6 V                                                                 at most 10000  5468 ohm    met on the schematic
CMFB refresh switch on-resistance in place, from the channel conductance                                              at most 50000  35191 ohm   met on the schematic
CMFB share switch on-resistance in place, from the channel conductance                                                at most 50000  35140 ohm   met on the schematic
Smallest delay from p1 falling to p2 rising over every cycle, with run toggled asynchronously                         at least 0.3   0.79785 ns  met on the schematic
Largest delay from p1 falling to p2 rising                                                                            at most 1      0.79888 ns  met on the schematic
Smallest delay from p2 falling to p1 rising                                                                           at least 0.3   0.94407 ns  met on the schematic
Smallest delay from p1e falling to p2 rising, cycles with run high                                                    at least 0.3   1.2375 ns   met on the schematic
Smallest delay from p2 falling to p1e rising, cycles with run high                                                    at least 0.3   0.88897 ns  met on the schematic
Smallest lead of the p1e fall over the p1 fall                                                                        at least 0.15  0.43963 ns  met on the schematic
Time with p1 and p2 both above 10 % of dvdd                                                                           at most 0      0 ns        met on the schematic
Time with p1e and p2 both above 10 % of dvdd in cycles with run high                                                  at most 0      0 ns        met on the schematic
Time p1e is still low after p1 rises                                                                                  at most 0      0 ns        met on the schematic
Cycles whose p1e does not follow run at the falling clock edge                                                        at most 0      0           met on the schematic
Run edges that landed inside a p1 to p2 gap, so the gap case was exercised                                            at least 2     5           met on the schematic
Run edges inside a p1 to p2 gap, ff at 1.08 V                                                                         at least 2     5           met on the schematic
Run edges inside a p1 to p2 gap, ss at 1.32 V                                                                         at least 2     3           met on the schematic
Slowest 10 to 90 % edge of any phase at its load                                                                      at most 0.2    0.13476 ns  met on the schematic
====================================================================================================================  =============  ==========  ====================

ss, bcs passives, 1.32 V, -40 C
-------------------------------

====================================================================================================================  =============  ===========  ====================
Row                                                                                                                   Limit          Value        Status
====================================================================================================================  =============  ===========  ====================
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0131 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0131 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.94975 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    87.891 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    83.435 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    95.1 deg     met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    73.821 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    59.681 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    75.172 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    62.135 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    138.14 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0246 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     1.0659 mV    met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    78.5 dB      met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    75.172 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.16073 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.1607 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.1607 mV    met on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0215 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0215 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    1.0736 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    82.466 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    83.413 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    98.765 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    75.481 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    62.95 deg    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    79.564 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    62.64 deg    met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    171.97 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0402 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     2.7358 mV    met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    78.5 dB      met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    75.172 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.20904 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.209 mV     met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.209 mV     met on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0078 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0078 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.78912 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    83.988 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    83.538 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    95.999 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    74.852 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    62.759 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    76.535 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    66.151 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    140.78 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0337 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     1.333 mV     met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    79.541 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    69.338 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.12805 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.1281 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.1281 mV    met on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0233 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0233 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.90192 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    79.541 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    83.535 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    99.393 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    76.237 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    66.191 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    80.95 deg    met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    66.023 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    173.89 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0754 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     4.6046 mV    met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    79.541 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    69.338 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.16016 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.1601 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.1601 mV    met on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0162 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0162 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    1.0996 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    87.965 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    83.165 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    95.006 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    73.363 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    60.82 deg    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    69.338 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    60.033 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    138.41 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0225 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     1.8462 mV    met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    79.541 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    69.338 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.22084 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.2208 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.2208 mV    met on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0229 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0229 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    1.2299 mW    met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    82.989 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    83.319 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    97.409 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    75.4 deg     met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    63.922 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    75.743 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    60.404 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    171.52 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0412 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     3.0002 mV    met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    79.541 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    69.338 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.27006 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.2701 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.2701 mV    met on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0142 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0142 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.797 mW     met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    84.009 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    84.344 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    94.532 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    75.978 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    62.685 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    80.36 deg    met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    65.766 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    128.31 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0359 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     2.1935 mV    met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    79.555 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    72.958 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.13788 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.1379 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.1379 mV    met on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0298 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0298 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    0.91039 mW  met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    79.555 dB   met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    84.285 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    96.44 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    77.229 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    66.136 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    84.818 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    65.755 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    158.46 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0763 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     2.0511 mV   met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    79.555 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    72.958 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.1754 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.1754 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.1754 mV   met on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0189 mV    met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0189 mV    met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    1.111 mW     met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    87.973 dB    met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    84.022 deg   met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    93.848 deg   met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    74.625 deg   met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    60.755 deg   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    72.958 deg   met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    59.604 deg   met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    126.04 uV    met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0249 mV    met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     3.2504 mV    met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    79.555 dB    met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    72.958 deg   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.2301 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.2301 mV    met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.2301 mV    met on the schematic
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
Full-scale step, held output at end of hold against a tenfold hold, typical                                           at most 0.39   0.0246 mV   met on the schematic
Full-scale step, held output at end of hold against a tenfold hold                                                    at most 0.39   0.0246 mV   met on the schematic
Total supply power while sampling at 20 MS/s                                                                          at most 2.5    1.2413 mW   met on the schematic
OTA differential DC gain at mid-swing                                                                                 at least 74    82.984 dB   met on the schematic
Phase margin of the differential hold loop                                                                            at least 60    84.117 deg  met on the schematic
Phase margin of the OTA common-mode loop through the switched-capacitor feedback                                      at least 45    95.284 deg  met on the schematic
Phase margin of the differential loop of the NMOS-cascode booster                                                     at least 45    76.473 deg  met on the schematic
Phase margin of the differential loop of the PMOS-cascode booster                                                     at least 45    63.877 deg  met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster                                                      at least 45    79.431 deg  met on the schematic
Phase margin of the common-mode loop of the PMOS-cascode booster                                                      at least 45    60.057 deg  met on the schematic
Output-referred integrated noise, estimated from .noise plus kT/C                                                     at most 200    156.12 uV   met on the schematic
Held differential output after a tenfold hold against the sampled input, full-scale steps of both polarities          at most 0.39   0.0407 mV   met on the schematic
Largest offset of the held output common mode from vcm, full-scale steps of both polarities, normal and tenfold hold  at most 10     1.2967 mV   met on the schematic
OTA differential DC gain at mid-swing, low supply at both ends of the temperature range                               at least 74    79.555 dB   met on the schematic
Phase margin of the common-mode loop of the NMOS-cascode booster, high supply at -40 C                                at least 45    72.958 deg  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the open-loop bench                     at most 10     0.28318 mV  met on the schematic
Largest offset of the amplifier input or output common mode from its level in the loop bench                          at most 10     0.2832 mV   met on the schematic
Largest offset of the amplifier input or output common mode from its level in the noise bench                         at most 10     0.2832 mV   met on the schematic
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
