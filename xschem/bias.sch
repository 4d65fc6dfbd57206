v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: typed out by tools/spice2sch.py from design/bias.cir, edit the source} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=iref}
C {opin.sym} -200 30 0 0 {name=p1 lab=vcmi}
C {opin.sym} -200 60 0 0 {name=p2 lab=vbp}
C {opin.sym} -200 90 0 0 {name=p3 lab=vbn}
C {opin.sym} -200 120 0 0 {name=p4 lab=vcp}
C {opin.sym} -200 150 0 0 {name=p5 lab=vcn}
C {iopin.sym} -200 180 0 0 {name=p6 lab=avdd}
C {iopin.sym} -200 210 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mref model=sg13_lv_nmos w=5u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 220 -30 0 1 {name=lMref_0 sig_type=std_logic lab=iref}
C {lab_pin.sym} 180 0 0 0 {name=lMref_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 30 0 1 {name=lMref_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=lMref_3 sig_type=std_logic lab=vss}
T {20 uA at 4 uA/um, density of every vbn sink} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mhelp model=sg13_lv_nmos w=2u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 620 -30 0 1 {name=lMhelp_0 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 580 0 0 0 {name=lMhelp_1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 620 30 0 1 {name=lMhelp_2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 0 0 1 {name=lMhelp_3 sig_type=std_logic lab=vss}
T {follower closes the reference loop and drives the vbn gates} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mbleed model=sg13_lv_nmos w=0.5u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1020 -30 0 1 {name=lMbleed_0 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 0 0 0 {name=lMbleed_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 30 0 1 {name=lMbleed_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=lMbleed_3 sig_type=std_logic lab=vss}
T {a few uA keep the follower on} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=Cdvbn model=cap_cmim w=20u l=20u spiceprefix=X m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=lCdvbn_0 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1400 30 0 0 {name=lCdvbn_1 sig_type=std_logic lab=vss}
T {0.6 pF holds vbn against gate kickback} 1340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mnbp model=sg13_lv_nmos w=5u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1820 -30 0 1 {name=lMnbp_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1780 0 0 0 {name=lMnbp_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 30 0 1 {name=lMnbp_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=lMnbp_3 sig_type=std_logic lab=vss}
T {20 uA into the vbp diode} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=Mbp model=sg13_lv_pmos w=20u l=0.5u ng=2 spiceprefix=X m=1}
C {lab_pin.sym} 2220 30 0 1 {name=lMbp_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2180 0 0 0 {name=lMbp_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2220 -30 0 1 {name=lMbp_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2220 0 0 1 {name=lMbp_3 sig_type=std_logic lab=avdd}
T {1 uA/um, density of every vbp source} 2140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 250 0 0 {name=Cdvbp model=cap_cmim w=20u l=20u spiceprefix=X m=1}
C {lab_pin.sym} 200 220 0 0 {name=lCdvbp_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 200 280 0 0 {name=lCdvbp_1 sig_type=std_logic lab=avdd}
T {referred to avdd so ripple reaches source and gate alike} 140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=Mpcn model=sg13_lv_pmos w=10u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 620 280 0 1 {name=lMpcn_0 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 580 250 0 0 {name=lMpcn_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 220 0 1 {name=lMpcn_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 620 250 0 1 {name=lMpcn_3 sig_type=std_logic lab=avdd}
T {10 uA} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=Mcn model=sg13_lv_nmos w=0.6u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1020 220 0 1 {name=lMcn_0 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 980 250 0 0 {name=lMcn_1 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1020 280 0 1 {name=lMcn_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 250 0 1 {name=lMcn_3 sig_type=std_logic lab=vss}
T {narrow diode keeps the folding node at 0.13 to 0.26 V, sinks saturated hot} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 250 0 0 {name=Cdvcn model=cap_cmim w=14u l=14u spiceprefix=X m=1}
C {lab_pin.sym} 1400 220 0 0 {name=lCdvcn_0 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1400 280 0 0 {name=lCdvcn_1 sig_type=std_logic lab=vss}
T {0.3 pF} 1340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=Mncp model=sg13_lv_nmos w=2.5u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1820 220 0 1 {name=lMncp_0 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1780 250 0 0 {name=lMncp_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 280 0 1 {name=lMncp_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 250 0 1 {name=lMncp_3 sig_type=std_logic lab=vss}
T {10 uA} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 250 0 0 {name=Mcp model=sg13_lv_pmos w=2u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2220 280 0 1 {name=lMcp_0 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2180 250 0 0 {name=lMcp_1 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2220 220 0 1 {name=lMcp_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2220 250 0 1 {name=lMcp_3 sig_type=std_logic lab=avdd}
T {low-density diode sets the folded node near avdd - 0.15 V} 2140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=Cdvcp model=cap_cmim w=14u l=14u spiceprefix=X m=1}
C {lab_pin.sym} 200 470 0 0 {name=lCdvcp_0 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 200 530 0 0 {name=lCdvcp_1 sig_type=std_logic lab=avdd}
T {0.3 pF to avdd} 140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=Mncmi model=sg13_lv_nmos w=5u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 620 470 0 1 {name=lMncmi_0 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 580 500 0 0 {name=lMncmi_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 530 0 1 {name=lMncmi_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=lMncmi_3 sig_type=std_logic lab=vss}
T {20 uA} 540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=Mcmi model=sg13_lv_pmos w=12u l=0.2u ng=2 spiceprefix=X m=1}
C {lab_pin.sym} 1020 530 0 1 {name=lMcmi_0 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 980 500 0 0 {name=lMcmi_1 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1020 470 0 1 {name=lMcmi_2 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1020 500 0 1 {name=lMcmi_3 sig_type=std_logic lab=avdd}
T {input-pair density, so vcmi + vsg tracks the tail node} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 500 0 0 {name=Rhead model=rppd w=0.5u l=19u spiceprefix=X body=vss m=1 b=0}
C {lab_pin.sym} 1400 470 0 0 {name=lRhead_0 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1400 530 0 0 {name=lRhead_1 sig_type=std_logic lab=vcmt}
T {about 10 kohm, 0.2 V of tail headroom at 20 uA} 1340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 500 0 0 {name=Cwvbp model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=lCwvbp_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1800 530 0 0 {name=lCwvbp_1 sig_type=std_logic lab=vss}
T {bias lines run the length of the amplifier} 1740 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 500 0 0 {name=Cwvbn model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 470 0 0 {name=lCwvbn_0 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2200 530 0 0 {name=lCwvbn_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 750 0 0 {name=Cwvcp model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 720 0 0 {name=lCwvcp_0 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 200 780 0 0 {name=lCwvcp_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 750 0 0 {name=Cwvcn model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=lCwvcn_0 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 600 780 0 0 {name=lCwvcn_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 750 0 0 {name=Cwvcmi model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 720 0 0 {name=lCwvcmi_0 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1000 780 0 0 {name=lCwvcmi_1 sig_type=std_logic lab=vss}
