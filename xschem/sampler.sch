v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler: typed out by tools/spice2sch.py from design/sampler.cir, edit the source} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=bp}
C {iopin.sym} -200 30 0 0 {name=p1 lab=bn}
C {iopin.sym} -200 60 0 0 {name=p2 lab=xp}
C {iopin.sym} -200 90 0 0 {name=p3 lab=xn}
C {iopin.sym} -200 120 0 0 {name=p4 lab=outp}
C {iopin.sym} -200 150 0 0 {name=p5 lab=outn}
C {iopin.sym} -200 180 0 0 {name=p6 lab=vcmi}
C {iopin.sym} -200 210 0 0 {name=p7 lab=vcm}
C {ipin.sym} -200 240 0 0 {name=p8 lab=p1e}
C {ipin.sym} -200 270 0 0 {name=p9 lab=p1eb}
C {iopin.sym} -200 300 0 0 {name=p10 lab=avdd}
C {iopin.sym} -200 330 0 0 {name=p11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Csample_p1 model=cap_cmim w=12.86u l=12.86u spiceprefix=X m=1}
C {lab_pin.sym} 200 -30 0 0 {name=lCsample_p1_0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 200 30 0 0 {name=lCsample_p1_1 sig_type=std_logic lab=bp}
T {0.25 pF unit, eight make the 2 pF that kT/C asks at fast with bcs} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Csample_p2 model=cap_cmim w=12.86u l=12.86u spiceprefix=X m=1}
C {lab_pin.sym} 600 -30 0 0 {name=lCsample_p2_0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 600 30 0 0 {name=lCsample_p2_1 sig_type=std_logic lab=bp}
T {unit} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=Csample_p3 model=cap_cmim w=12.86u l=12.86u spiceprefix=X m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=lCsample_p3_0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1000 30 0 0 {name=lCsample_p3_1 sig_type=std_logic lab=bp}
T {unit} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=Csample_p4 model=cap_cmim w=12.86u l=12.86u spiceprefix=X m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=lCsample_p4_0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1400 30 0 0 {name=lCsample_p4_1 sig_type=std_logic lab=bp}
T {unit} 1340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=Csample_p5 model=cap_cmim w=12.86u l=12.86u spiceprefix=X m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=lCsample_p5_0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1800 30 0 0 {name=lCsample_p5_1 sig_type=std_logic lab=bp}
T {unit} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=Csample_p6 model=cap_cmim w=12.86u l=12.86u spiceprefix=X m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=lCsample_p6_0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2200 30 0 0 {name=lCsample_p6_1 sig_type=std_logic lab=bp}
T {unit} 2140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 250 0 0 {name=Csample_p7 model=cap_cmim w=12.86u l=12.86u spiceprefix=X m=1}
C {lab_pin.sym} 200 220 0 0 {name=lCsample_p7_0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 200 280 0 0 {name=lCsample_p7_1 sig_type=std_logic lab=bp}
T {unit} 140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=Csample_p8 model=cap_cmim w=12.86u l=12.86u spiceprefix=X m=1}
C {lab_pin.sym} 600 220 0 0 {name=lCsample_p8_0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 600 280 0 0 {name=lCsample_p8_1 sig_type=std_logic lab=bp}
T {unit} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 250 0 0 {name=Csample_n1 model=cap_cmim w=12.86u l=12.86u spiceprefix=X m=1}
C {lab_pin.sym} 1000 220 0 0 {name=lCsample_n1_0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1000 280 0 0 {name=lCsample_n1_1 sig_type=std_logic lab=bn}
T {0.25 pF unit, eight make the 2 pF that kT/C asks at fast with bcs} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 250 0 0 {name=Csample_n2 model=cap_cmim w=12.86u l=12.86u spiceprefix=X m=1}
C {lab_pin.sym} 1400 220 0 0 {name=lCsample_n2_0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1400 280 0 0 {name=lCsample_n2_1 sig_type=std_logic lab=bn}
T {unit} 1340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 250 0 0 {name=Csample_n3 model=cap_cmim w=12.86u l=12.86u spiceprefix=X m=1}
C {lab_pin.sym} 1800 220 0 0 {name=lCsample_n3_0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1800 280 0 0 {name=lCsample_n3_1 sig_type=std_logic lab=bn}
T {unit} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 250 0 0 {name=Csample_n4 model=cap_cmim w=12.86u l=12.86u spiceprefix=X m=1}
C {lab_pin.sym} 2200 220 0 0 {name=lCsample_n4_0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2200 280 0 0 {name=lCsample_n4_1 sig_type=std_logic lab=bn}
T {unit} 2140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=Csample_n5 model=cap_cmim w=12.86u l=12.86u spiceprefix=X m=1}
C {lab_pin.sym} 200 470 0 0 {name=lCsample_n5_0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 200 530 0 0 {name=lCsample_n5_1 sig_type=std_logic lab=bn}
T {unit} 140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=Csample_n6 model=cap_cmim w=12.86u l=12.86u spiceprefix=X m=1}
C {lab_pin.sym} 600 470 0 0 {name=lCsample_n6_0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 600 530 0 0 {name=lCsample_n6_1 sig_type=std_logic lab=bn}
T {unit} 540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=Csample_n7 model=cap_cmim w=12.86u l=12.86u spiceprefix=X m=1}
C {lab_pin.sym} 1000 470 0 0 {name=lCsample_n7_0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1000 530 0 0 {name=lCsample_n7_1 sig_type=std_logic lab=bn}
T {unit} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 500 0 0 {name=Csample_n8 model=cap_cmim w=12.86u l=12.86u spiceprefix=X m=1}
C {lab_pin.sym} 1400 470 0 0 {name=lCsample_n8_0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1400 530 0 0 {name=lCsample_n8_1 sig_type=std_logic lab=bn}
T {unit} 1340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=Mtop_p model=sg13_lv_nmos w=30u l=0.13u ng=15 spiceprefix=X m=1}
C {lab_pin.sym} 1820 470 0 1 {name=lMtop_p_0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1780 500 0 0 {name=lMtop_p_1 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1820 530 0 1 {name=lMtop_p_2 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1820 500 0 1 {name=lMtop_p_3 sig_type=std_logic lab=vss}
T {top plate stays near vcmi under a full-scale 9.7 MHz input, whose drop otherwise adds a third harmonic at the sampling instant} 1740 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=Mtop_n model=sg13_lv_nmos w=30u l=0.13u ng=15 spiceprefix=X m=1}
C {lab_pin.sym} 2220 470 0 1 {name=lMtop_n_0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2180 500 0 0 {name=lMtop_n_1 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 2220 530 0 1 {name=lMtop_n_2 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2220 500 0 1 {name=lMtop_n_3 sig_type=std_logic lab=vss}
T {matched to Mtop_p} 2140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 750 0 0 {name=Mreset_n model=sg13_lv_nmos w=4u l=0.13u ng=2 spiceprefix=X m=1}
C {lab_pin.sym} 220 720 0 1 {name=lMreset_n_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 750 0 0 {name=lMreset_n_1 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 220 780 0 1 {name=lMreset_n_2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 750 0 1 {name=lMreset_n_3 sig_type=std_logic lab=vss}
T {below 10 kohm at 0.6 V, ss} 140 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=Mreset_p model=sg13_lv_pmos w=12u l=0.13u ng=6 spiceprefix=X m=1}
C {lab_pin.sym} 620 780 0 1 {name=lMreset_p_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 750 0 0 {name=lMreset_p_1 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 620 720 0 1 {name=lMreset_p_2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 750 0 1 {name=lMreset_p_3 sig_type=std_logic lab=avdd}
T {carries most of the current at ss} 540 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 750 0 0 {name=Cband_p model=cap_cmim w=25.8u l=25.8u spiceprefix=X m=1}
C {lab_pin.sym} 1000 720 0 0 {name=lCband_p_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 780 0 0 {name=lCband_p_1 sig_type=std_logic lab=vss}
T {1 pF narrows the hold noise bandwidth, settling keeps margin} 940 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 750 0 0 {name=Cband_n model=cap_cmim w=25.8u l=25.8u spiceprefix=X m=1}
C {lab_pin.sym} 1400 720 0 0 {name=lCband_n_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1400 780 0 0 {name=lCband_n_1 sig_type=std_logic lab=vss}
T {matched} 1340 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 750 0 0 {name=Cdecouple_cm model=cap_cmim w=44.7u l=44.7u spiceprefix=X m=1}
C {lab_pin.sym} 1800 720 0 0 {name=lCdecouple_cm_0 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1800 780 0 0 {name=lCdecouple_cm_1 sig_type=std_logic lab=vss}
T {3 pF} 1740 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 750 0 0 {name=Cdecouple_cmi model=cap_cmim w=63.2u l=63.2u spiceprefix=X m=1}
C {lab_pin.sym} 2200 720 0 0 {name=lCdecouple_cmi_0 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2200 780 0 0 {name=lCdecouple_cmi_1 sig_type=std_logic lab=vss}
T {6 pF halves the kick that the sampling capacitors bring to vcmi as track starts} 2140 800 0 0 0.2 0.2 {}
