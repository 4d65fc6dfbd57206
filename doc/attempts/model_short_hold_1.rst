Shortened hold, attempt 1: the model as built
=============================================

The model is a two-pole loop with the booster's doublet at the NMOS-cascode
booster's crossing, its spacing from the hold-loop gain, and slewing at
I_t/C_L,eff, every parameter from the block runs of the ``model`` bench at its
own corner. Model and transistors are read 8 ns after the measured flip-switch
turn-on (``signoff sim signoff/furlock.toml model``, 2026-12-25, extracted
OTA).

=======  ====================  ============  ==========
Corner   Transistors           Model         Difference
=======  ====================  ============  ==========
typical  +2.57 mV              -3.69 mV      248 %
slow     +10.04 mV             -14.17 mV     244 %
fast     +0.76 mV              -0.46 mV      162 %
=======  ====================  ============  ==========

The model still approaches from below where the transistors have overshot.
