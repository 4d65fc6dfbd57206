Shortened hold, attempt 6: tail-node charge and the cascode limit
=================================================================

Attempts 4 and 5 left the transistors ahead of the model in the first
nanosecond, and the hold-bench probe showed the input pair delivering more
than its tail current while the tail node falls. This attempt gave the
model's input stage two terms, each taken from a block run and none from the
whole-circuit run it is compared with:

- the tail node follows the input that takes the tail once the pair is
  steered beyond I_t/g_m, and the charge of its capacitance C_t passes
  through that input as current beyond I_t, with the time constant
  C_t/(sqrt(2) g_m);
- the side that takes the tail gives at most its cascode current I_b, so
  the slew is (I_t/2 + min(I_t/2 + i_e, I_b))/C_L,eff.

C_t was read in the open-loop configuration with both inputs moved together
at 100 MHz, from the current that the pair sends into the cascodes, so the
pair's gate-source capacitances carry nothing. I_b is the cascode current at
that operating point.

=======  =======  =======  ======  =====================  ===============  ============
Corner   C_t      I_t      I_b     Transistors, 8 ns      Model with/out   Difference
=======  =======  =======  ======  =====================  ===============  ============
typical  160 fF   250 uA   173 uA  -5.53 / +5.34 mV       -8.46 / -8.20    58.4 / 53.6 %
slow     158 fF   199 uA   89 uA   -15.76 / +15.04 mV     -18.92 / -17.01  25.8 / 13.1 %
fast     159 fF   297 uA   209 uA  -2.39 / +2.23 mV       -3.33 / -3.24    49.0 / 45.3 %
=======  =======  =======  ======  =====================  ===============  ============

Typical and fast are from ``signoff sim signoff/furlock.toml model`` with the
terms (2026-12-26, extracted ota, bootstrap and sampler); the model without
them is the same saved parameters with both terms taken out. The slow row
applies the terms to the saved parameters of a model-bench run at slow on the
same circuit, with C_t and I_b from the open-loop block run at slow. The
differences are for the worse polarity.

Both terms move the model away from the transistors. The tail node gives its
charge while it falls and takes it back as the pair returns to its linear
range, so the term leads the model by a few millivolts during the slew and
leaves almost nothing 8 ns after turn-on. At slow the cascode carries 89 uA
against a tail of 199 uA in the open-loop configuration, so the side that
takes the tail cuts off, which the cascode row confirms (share 0.000), and
the limit slows the model, while the transistors are faster than the model
at every corner. The 8 ns difference amounts to the transistors leading the
model's linear settling by about 0.75 ns at typical, and none of the terms tried in
attempts 4 to 6 accounts for it. The terms were taken out of the model again.

Attempts 4, 5 and 6 were made on the repaired amplifier, so the row stands
in ``signoff/pending`` as out of reach with the best figures of the model
without the terms.
