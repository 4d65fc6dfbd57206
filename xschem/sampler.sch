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
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Csample_p model=cap_cmim w=36.5u l=36.5u spiceprefix=X m=1}
C {lab_pin.sym} 200 -30 0 0 {name=lCsample_p_0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 200 30 0 0 {name=lCsample_p_1 sig_type=std_logic lab=bp}
T {2 pF, kT/C at fast with bcs} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Csample_n model=cap_cmim w=36.5u l=36.5u spiceprefix=X m=1}
C {lab_pin.sym} 600 -30 0 0 {name=lCsample_n_0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 600 30 0 0 {name=lCsample_n_1 sig_type=std_logic lab=bn}
T {2 pF, kT/C at fast with bcs} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mtop_p model=sg13_lv_nmos w=10u l=0.13u ng=5 spiceprefix=X m=1}
C {lab_pin.sym} 1020 -30 0 1 {name=lMtop_p_0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 980 0 0 0 {name=lMtop_p_1 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1020 30 0 1 {name=lMtop_p_2 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1020 0 0 1 {name=lMtop_p_3 sig_type=std_logic lab=vss}
T {below 300 ohm at vcmi, ss} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Mtop_n model=sg13_lv_nmos w=10u l=0.13u ng=5 spiceprefix=X m=1}
C {lab_pin.sym} 1420 -30 0 1 {name=lMtop_n_0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1380 0 0 0 {name=lMtop_n_1 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1420 30 0 1 {name=lMtop_n_2 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1420 0 0 1 {name=lMtop_n_3 sig_type=std_logic lab=vss}
T {below 300 ohm at vcmi, ss} 1340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mreset_n model=sg13_lv_nmos w=4u l=0.13u ng=2 spiceprefix=X m=1}
C {lab_pin.sym} 1820 -30 0 1 {name=lMreset_n_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 0 0 0 {name=lMreset_n_1 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1820 30 0 1 {name=lMreset_n_2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1820 0 0 1 {name=lMreset_n_3 sig_type=std_logic lab=vss}
T {below 10 kohm at 0.6 V, ss} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=Mreset_p model=sg13_lv_pmos w=12u l=0.13u ng=6 spiceprefix=X m=1}
C {lab_pin.sym} 2220 30 0 1 {name=lMreset_p_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2180 0 0 0 {name=lMreset_p_1 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 2220 -30 0 1 {name=lMreset_p_2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2220 0 0 1 {name=lMreset_p_3 sig_type=std_logic lab=avdd}
T {carries most of the current at ss} 2140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 250 0 0 {name=Cband_p model=cap_cmim w=25.8u l=25.8u spiceprefix=X m=1}
C {lab_pin.sym} 200 220 0 0 {name=lCband_p_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 280 0 0 {name=lCband_p_1 sig_type=std_logic lab=vss}
T {1 pF narrows the hold noise bandwidth, settling keeps margin} 140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=Cband_n model=cap_cmim w=25.8u l=25.8u spiceprefix=X m=1}
C {lab_pin.sym} 600 220 0 0 {name=lCband_n_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 280 0 0 {name=lCband_n_1 sig_type=std_logic lab=vss}
T {matched} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 250 0 0 {name=Cdecouple_cm model=cap_cmim w=44.7u l=44.7u spiceprefix=X m=1}
C {lab_pin.sym} 1000 220 0 0 {name=lCdecouple_cm_0 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1000 280 0 0 {name=lCdecouple_cm_1 sig_type=std_logic lab=vss}
T {3 pF} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 250 0 0 {name=Cdecouple_cmi model=cap_cmim w=44.7u l=44.7u spiceprefix=X m=1}
C {lab_pin.sym} 1400 220 0 0 {name=lCdecouple_cmi_0 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1400 280 0 0 {name=lCdecouple_cmi_1 sig_type=std_logic lab=vss}
T {3 pF} 1340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 250 0 0 {name=Cwire_xp model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 220 0 0 {name=lCwire_xp_0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1800 280 0 0 {name=lCwire_xp_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 250 0 0 {name=Cwire_xn model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 220 0 0 {name=lCwire_xn_0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2200 280 0 0 {name=lCwire_xn_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=Cwire_bp model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=lCwire_bp_0 sig_type=std_logic lab=bp}
C {lab_pin.sym} 200 530 0 0 {name=lCwire_bp_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=Cwire_bn model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=lCwire_bn_0 sig_type=std_logic lab=bn}
C {lab_pin.sym} 600 530 0 0 {name=lCwire_bn_1 sig_type=std_logic lab=vss}
