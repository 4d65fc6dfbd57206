* sampling capacitors, top-plate and output reset switches
.subckt sampler bp bn xp xn outp outn vcmi vcm p1e p1eb avdd vss
*@ in p1e p1eb

* sampling capacitors, units interleaved in a common centroid
Csample_p1 xp bp cap_cmim w=12.86u l=12.86u $ 0.25 pF unit, eight make the 2 pF that kT/C asks at fast with bcs
Csample_p2 xp bp cap_cmim w=12.86u l=12.86u $ unit
Csample_p3 xp bp cap_cmim w=12.86u l=12.86u $ unit
Csample_p4 xp bp cap_cmim w=12.86u l=12.86u $ unit
Csample_p5 xp bp cap_cmim w=12.86u l=12.86u $ unit
Csample_p6 xp bp cap_cmim w=12.86u l=12.86u $ unit
Csample_p7 xp bp cap_cmim w=12.86u l=12.86u $ unit
Csample_p8 xp bp cap_cmim w=12.86u l=12.86u $ unit
Csample_n1 xn bn cap_cmim w=12.86u l=12.86u $ 0.25 pF unit, eight make the 2 pF that kT/C asks at fast with bcs
Csample_n2 xn bn cap_cmim w=12.86u l=12.86u $ unit
Csample_n3 xn bn cap_cmim w=12.86u l=12.86u $ unit
Csample_n4 xn bn cap_cmim w=12.86u l=12.86u $ unit
Csample_n5 xn bn cap_cmim w=12.86u l=12.86u $ unit
Csample_n6 xn bn cap_cmim w=12.86u l=12.86u $ unit
Csample_n7 xn bn cap_cmim w=12.86u l=12.86u $ unit
Csample_n8 xn bn cap_cmim w=12.86u l=12.86u $ unit

* top-plate switches
Mtop_p xp p1e vcmi vss sg13_lv_nmos w=30u l=0.13u ng=15 $ top plate stays near vcmi under a full-scale 9.7 MHz input, whose drop otherwise adds a third harmonic at the sampling instant
Mtop_n xn p1e vcmi vss sg13_lv_nmos w=30u l=0.13u ng=15 $ matched to Mtop_p

* output reset
Mreset_n outp p1e outn vss sg13_lv_nmos w=4u l=0.13u ng=2 $ below 10 kohm at 0.6 V, ss
Mreset_p outp p1eb outn avdd sg13_lv_pmos w=12u l=0.13u ng=6 $ carries most of the current at ss

* noise bandwidth, outside the drawn amplifier
Cband_p outp vss cap_cmim w=25.8u l=25.8u $ 1 pF narrows the hold noise bandwidth, settling keeps margin
Cband_n outn vss cap_cmim w=25.8u l=25.8u $ matched

* reference decoupling
Cdecouple_cm vcm vss cap_cmim w=44.7u l=44.7u $ 3 pF
Cdecouple_cmi vcmi vss cap_cmim w=63.2u l=63.2u $ 6 pF halves the kick that the sampling capacitors bring to vcmi as track starts
.ends
