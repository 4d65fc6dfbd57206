v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: typed out by tools/spice2sch.py from design/ota.cir, edit the source} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=xp}
C {ipin.sym} -200 30 0 0 {name=p1 lab=xn}
C {opin.sym} -200 60 0 0 {name=p2 lab=outp}
C {opin.sym} -200 90 0 0 {name=p3 lab=outn}
C {ipin.sym} -200 120 0 0 {name=p4 lab=p1}
C {ipin.sym} -200 150 0 0 {name=p5 lab=p1b}
C {ipin.sym} -200 180 0 0 {name=p6 lab=p2}
C {ipin.sym} -200 210 0 0 {name=p7 lab=p2b}
C {ipin.sym} -200 240 0 0 {name=p8 lab=vcm}
C {iopin.sym} -200 270 0 0 {name=p9 lab=cmc}
C {ipin.sym} -200 300 0 0 {name=p10 lab=vbp}
C {ipin.sym} -200 330 0 0 {name=p11 lab=vbn}
C {ipin.sym} -200 360 0 0 {name=p12 lab=vcp}
C {ipin.sym} -200 390 0 0 {name=p13 lab=vcn}
C {iopin.sym} -200 420 0 0 {name=p14 lab=avdd}
C {iopin.sym} -200 450 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mtail model=sg13_lv_pmos w=260u l=0.5u ng=26 spiceprefix=X m=1}
C {lab_pin.sym} 220 30 0 1 {name=lMtail_0 sig_type=std_logic lab=ts}
C {lab_pin.sym} 180 0 0 0 {name=lMtail_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -30 0 1 {name=lMtail_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 220 0 0 1 {name=lMtail_3 sig_type=std_logic lab=avdd}
T {260 uA at 1 uA/um, more input gm against the sink and top noise} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M1 model=sg13_lv_pmos w=60u l=0.2u ng=6 spiceprefix=X m=1}
C {lab_pin.sym} 620 30 0 1 {name=lM1_0 sig_type=std_logic lab=fp}
C {lab_pin.sym} 580 0 0 0 {name=lM1_1 sig_type=std_logic lab=xp}
C {lab_pin.sym} 620 -30 0 1 {name=lM1_2 sig_type=std_logic lab=ts}
C {lab_pin.sym} 620 0 0 1 {name=lM1_3 sig_type=std_logic lab=avdd}
T {gm above 1.04 mS at slow, short l keeps Cin small} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M2 model=sg13_lv_pmos w=60u l=0.2u ng=6 spiceprefix=X m=1}
C {lab_pin.sym} 1020 30 0 1 {name=lM2_0 sig_type=std_logic lab=fn}
C {lab_pin.sym} 980 0 0 0 {name=lM2_1 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1020 -30 0 1 {name=lM2_2 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1020 0 0 1 {name=lM2_3 sig_type=std_logic lab=avdd}
T {matched to M1} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Msink1 model=sg13_lv_nmos w=42u l=0.5u ng=6 spiceprefix=X m=1}
C {lab_pin.sym} 1420 -30 0 1 {name=lMsink1_0 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1380 0 0 0 {name=lMsink1_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 30 0 1 {name=lMsink1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=lMsink1_3 sig_type=std_logic lab=vss}
T {fixed part of the 310 uA sink, 4 uA/um as the vbn diode} 1340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Msink2 model=sg13_lv_nmos w=42u l=0.5u ng=6 spiceprefix=X m=1}
C {lab_pin.sym} 1820 -30 0 1 {name=lMsink2_0 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1780 0 0 0 {name=lMsink2_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 30 0 1 {name=lMsink2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=lMsink2_3 sig_type=std_logic lab=vss}
T {matched to Msink1} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=Mcmfb1 model=sg13_lv_nmos w=35u l=0.5u ng=5 spiceprefix=X m=1}
C {lab_pin.sym} 2220 -30 0 1 {name=lMcmfb1_0 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2180 0 0 0 {name=lMcmfb1_1 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2220 30 0 1 {name=lMcmfb1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=lMcmfb1_3 sig_type=std_logic lab=vss}
T {sink part steered by the CMFB, large so cmc moves little} 2140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=Mcmfb2 model=sg13_lv_nmos w=35u l=0.5u ng=5 spiceprefix=X m=1}
C {lab_pin.sym} 220 220 0 1 {name=lMcmfb2_0 sig_type=std_logic lab=fn}
C {lab_pin.sym} 180 250 0 0 {name=lMcmfb2_1 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 220 280 0 1 {name=lMcmfb2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=lMcmfb2_3 sig_type=std_logic lab=vss}
T {matched to Mcmfb1} 140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=Mcasn1 model=sg13_lv_nmos w=60u l=0.3u ng=6 spiceprefix=X m=1}
C {lab_pin.sym} 620 220 0 1 {name=lMcasn1_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 250 0 0 {name=lMcasn1_1 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 620 280 0 1 {name=lMcasn1_2 sig_type=std_logic lab=fp}
C {lab_pin.sym} 620 250 0 1 {name=lMcasn1_3 sig_type=std_logic lab=vss}
T {180 uA, over 2/3 of the tail so it keeps current in a full-scale slew. 3 uA/um keeps the folding nodes clear of sink saturation under mismatch at slow} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=Mcasn2 model=sg13_lv_nmos w=60u l=0.3u ng=6 spiceprefix=X m=1}
C {lab_pin.sym} 1020 220 0 1 {name=lMcasn2_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 250 0 0 {name=lMcasn2_1 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 1020 280 0 1 {name=lMcasn2_2 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1020 250 0 1 {name=lMcasn2_3 sig_type=std_logic lab=vss}
T {matched to Mcasn1} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 250 0 0 {name=Mcasp1 model=sg13_lv_pmos w=120u l=0.3u ng=12 spiceprefix=X m=1}
C {lab_pin.sym} 1420 280 0 1 {name=lMcasp1_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1380 250 0 0 {name=lMcasp1_1 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 1420 220 0 1 {name=lMcasp1_2 sig_type=std_logic lab=up}
C {lab_pin.sym} 1420 250 0 1 {name=lMcasp1_3 sig_type=std_logic lab=avdd}
T {1.5 uA/um keeps vsd near 0.13 V at slow} 1340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=Mcasp2 model=sg13_lv_pmos w=120u l=0.3u ng=12 spiceprefix=X m=1}
C {lab_pin.sym} 1820 280 0 1 {name=lMcasp2_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1780 250 0 0 {name=lMcasp2_1 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 1820 220 0 1 {name=lMcasp2_2 sig_type=std_logic lab=un}
C {lab_pin.sym} 1820 250 0 1 {name=lMcasp2_3 sig_type=std_logic lab=avdd}
T {matched to Mcasp1} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 250 0 0 {name=Mtop1 model=sg13_lv_pmos w=180u l=0.5u ng=18 spiceprefix=X m=1}
C {lab_pin.sym} 2220 280 0 1 {name=lMtop1_0 sig_type=std_logic lab=up}
C {lab_pin.sym} 2180 250 0 0 {name=lMtop1_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2220 220 0 1 {name=lMtop1_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2220 250 0 1 {name=lMtop1_3 sig_type=std_logic lab=avdd}
T {180 uA from the vbp mirror, the cascode current} 2140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=Mtop2 model=sg13_lv_pmos w=180u l=0.5u ng=18 spiceprefix=X m=1}
C {lab_pin.sym} 220 530 0 1 {name=lMtop2_0 sig_type=std_logic lab=un}
C {lab_pin.sym} 180 500 0 0 {name=lMtop2_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 470 0 1 {name=lMtop2_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 220 500 0 1 {name=lMtop2_3 sig_type=std_logic lab=avdd}
T {matched to Mtop1} 140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=Mbntail model=sg13_lv_pmos w=20u l=0.5u ng=2 spiceprefix=X m=1}
C {lab_pin.sym} 620 530 0 1 {name=lMbntail_0 sig_type=std_logic lab=bnts}
C {lab_pin.sym} 580 500 0 0 {name=lMbntail_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 470 0 1 {name=lMbntail_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 620 500 0 1 {name=lMbntail_3 sig_type=std_logic lab=avdd}
T {20 uA tail} 540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=Mbnin1 model=sg13_lv_pmos w=5u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1020 530 0 1 {name=lMbnin1_0 sig_type=std_logic lab=bnkp}
C {lab_pin.sym} 980 500 0 0 {name=lMbnin1_1 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1020 470 0 1 {name=lMbnin1_2 sig_type=std_logic lab=bnts}
C {lab_pin.sym} 1020 500 0 1 {name=lMbnin1_3 sig_type=std_logic lab=avdd}
T {senses the folding node near 0.2 V} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=Mbnin2 model=sg13_lv_pmos w=5u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 530 0 1 {name=lMbnin2_0 sig_type=std_logic lab=bnkn}
C {lab_pin.sym} 1380 500 0 0 {name=lMbnin2_1 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1420 470 0 1 {name=lMbnin2_2 sig_type=std_logic lab=bnts}
C {lab_pin.sym} 1420 500 0 1 {name=lMbnin2_3 sig_type=std_logic lab=avdd}
T {matched to Mbnin1} 1340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=Mbnsink1 model=sg13_lv_nmos w=5u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1820 470 0 1 {name=lMbnsink1_0 sig_type=std_logic lab=bnkp}
C {lab_pin.sym} 1780 500 0 0 {name=lMbnsink1_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 530 0 1 {name=lMbnsink1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 500 0 1 {name=lMbnsink1_3 sig_type=std_logic lab=vss}
T {20 uA} 1740 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=Mbnsink2 model=sg13_lv_nmos w=5u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2220 470 0 1 {name=lMbnsink2_0 sig_type=std_logic lab=bnkn}
C {lab_pin.sym} 2180 500 0 0 {name=lMbnsink2_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2220 530 0 1 {name=lMbnsink2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 500 0 1 {name=lMbnsink2_3 sig_type=std_logic lab=vss}
T {matched} 2140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 750 0 0 {name=Mbncas1 model=sg13_lv_nmos w=10u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 220 720 0 1 {name=lMbncas1_0 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 180 750 0 0 {name=lMbncas1_1 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 220 780 0 1 {name=lMbncas1_2 sig_type=std_logic lab=bnkp}
C {lab_pin.sym} 220 750 0 1 {name=lMbncas1_3 sig_type=std_logic lab=vss}
T {low density lifts bnkp, so Mbnsink1 stays saturated} 140 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=Mbncas2 model=sg13_lv_nmos w=10u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 620 720 0 1 {name=lMbncas2_0 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 580 750 0 0 {name=lMbncas2_1 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 620 780 0 1 {name=lMbncas2_2 sig_type=std_logic lab=bnkn}
C {lab_pin.sym} 620 750 0 1 {name=lMbncas2_3 sig_type=std_logic lab=vss}
T {matched} 540 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=Mbnload1 model=sg13_lv_pmos w=10u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1020 780 0 1 {name=lMbnload1_0 sig_type=std_logic lab=bnlp}
C {lab_pin.sym} 980 750 0 0 {name=lMbnload1_1 sig_type=std_logic lab=bncm}
C {lab_pin.sym} 1020 720 0 1 {name=lMbnload1_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 750 0 1 {name=lMbnload1_3 sig_type=std_logic lab=avdd}
T {4 to 8 uA, mirrored from Mbncmd} 940 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 750 0 0 {name=Mbnload2 model=sg13_lv_pmos w=10u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 780 0 1 {name=lMbnload2_0 sig_type=std_logic lab=bnln}
C {lab_pin.sym} 1380 750 0 0 {name=lMbnload2_1 sig_type=std_logic lab=bncm}
C {lab_pin.sym} 1420 720 0 1 {name=lMbnload2_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1420 750 0 1 {name=lMbnload2_3 sig_type=std_logic lab=avdd}
T {matched} 1340 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 750 0 0 {name=Mbnlc1 model=sg13_lv_pmos w=7u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1820 780 0 1 {name=lMbnlc1_0 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 1780 750 0 0 {name=lMbnlc1_1 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1820 720 0 1 {name=lMbnlc1_2 sig_type=std_logic lab=bnlp}
C {lab_pin.sym} 1820 750 0 1 {name=lMbnlc1_3 sig_type=std_logic lab=avdd}
T {cascoded load for booster gain, on vcp as Mcasp1} 1740 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 750 0 0 {name=Mbnlc2 model=sg13_lv_pmos w=7u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2220 780 0 1 {name=lMbnlc2_0 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 2180 750 0 0 {name=lMbnlc2_1 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2220 720 0 1 {name=lMbnlc2_2 sig_type=std_logic lab=bnln}
C {lab_pin.sym} 2220 750 0 1 {name=lMbnlc2_3 sig_type=std_logic lab=avdd}
T {matched} 2140 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=Mbncmt1 model=sg13_lv_nmos w=2.5u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 220 970 0 1 {name=lMbncmt1_0 sig_type=std_logic lab=bncs1}
C {lab_pin.sym} 180 1000 0 0 {name=lMbncmt1_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 1030 0 1 {name=lMbncmt1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=lMbncmt1_3 sig_type=std_logic lab=vss}
T {10 uA} 140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mbncmt2 model=sg13_lv_nmos w=2.5u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 620 970 0 1 {name=lMbncmt2_0 sig_type=std_logic lab=bncs2}
C {lab_pin.sym} 580 1000 0 0 {name=lMbncmt2_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 1030 0 1 {name=lMbncmt2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=lMbncmt2_3 sig_type=std_logic lab=vss}
T {10 uA} 540 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=Mbncm1 model=sg13_lv_nmos w=2u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1020 970 0 1 {name=lMbncm1_0 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 1000 0 0 {name=lMbncm1_1 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 1020 1030 0 1 {name=lMbncm1_2 sig_type=std_logic lab=bncs1}
C {lab_pin.sym} 1020 1000 0 1 {name=lMbncm1_3 sig_type=std_logic lab=vss}
T {senses gnp} 940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=Mbncm2 model=sg13_lv_nmos w=2u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 970 0 1 {name=lMbncm2_0 sig_type=std_logic lab=bncm}
C {lab_pin.sym} 1380 1000 0 0 {name=lMbncm2_1 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1420 1030 0 1 {name=lMbncm2_2 sig_type=std_logic lab=bncs1}
C {lab_pin.sym} 1420 1000 0 1 {name=lMbncm2_3 sig_type=std_logic lab=vss}
T {reference side} 1340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=Mbncm3 model=sg13_lv_nmos w=2u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1820 970 0 1 {name=lMbncm3_0 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1780 1000 0 0 {name=lMbncm3_1 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 1820 1030 0 1 {name=lMbncm3_2 sig_type=std_logic lab=bncs2}
C {lab_pin.sym} 1820 1000 0 1 {name=lMbncm3_3 sig_type=std_logic lab=vss}
T {senses gnn} 1740 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=Mbncm4 model=sg13_lv_nmos w=2u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2220 970 0 1 {name=lMbncm4_0 sig_type=std_logic lab=bncm}
C {lab_pin.sym} 2180 1000 0 0 {name=lMbncm4_1 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2220 1030 0 1 {name=lMbncm4_2 sig_type=std_logic lab=bncs2}
C {lab_pin.sym} 2220 1000 0 1 {name=lMbncm4_3 sig_type=std_logic lab=vss}
T {reference side} 2140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1250 0 0 {name=Mbncmd model=sg13_lv_pmos w=10u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 220 1280 0 1 {name=lMbncmd_0 sig_type=std_logic lab=bncm}
C {lab_pin.sym} 180 1250 0 0 {name=lMbncmd_1 sig_type=std_logic lab=bncm}
C {lab_pin.sym} 220 1220 0 1 {name=lMbncmd_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 220 1250 0 1 {name=lMbncmd_3 sig_type=std_logic lab=avdd}
T {sets the load gates} 140 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1250 0 0 {name=Cbnff1 model=cap_cmim w=7u l=7u spiceprefix=X m=1}
C {lab_pin.sym} 600 1220 0 0 {name=lCbnff1_0 sig_type=std_logic lab=bncm}
C {lab_pin.sym} 600 1280 0 0 {name=lCbnff1_1 sig_type=std_logic lab=gnp}
T {75 fF feeds the cm loop past the sense pair, and damps the booster recovery at slow} 540 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1250 0 0 {name=Cbnff2 model=cap_cmim w=7u l=7u spiceprefix=X m=1}
C {lab_pin.sym} 1000 1220 0 0 {name=lCbnff2_0 sig_type=std_logic lab=bncm}
C {lab_pin.sym} 1000 1280 0 0 {name=lCbnff2_1 sig_type=std_logic lab=gnn}
T {matched} 940 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1250 0 0 {name=Mbptail model=sg13_lv_nmos w=5u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 1220 0 1 {name=lMbptail_0 sig_type=std_logic lab=bpts}
C {lab_pin.sym} 1380 1250 0 0 {name=lMbptail_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 1280 0 1 {name=lMbptail_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1250 0 1 {name=lMbptail_3 sig_type=std_logic lab=vss}
T {20 uA tail} 1340 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1250 0 0 {name=Mbpin1 model=sg13_lv_nmos w=4u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1820 1220 0 1 {name=lMbpin1_0 sig_type=std_logic lab=bphp}
C {lab_pin.sym} 1780 1250 0 0 {name=lMbpin1_1 sig_type=std_logic lab=up}
C {lab_pin.sym} 1820 1280 0 1 {name=lMbpin1_2 sig_type=std_logic lab=bpts}
C {lab_pin.sym} 1820 1250 0 1 {name=lMbpin1_3 sig_type=std_logic lab=vss}
T {senses the folded node near avdd} 1740 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1250 0 0 {name=Mbpin2 model=sg13_lv_nmos w=4u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2220 1220 0 1 {name=lMbpin2_0 sig_type=std_logic lab=bphn}
C {lab_pin.sym} 2180 1250 0 0 {name=lMbpin2_1 sig_type=std_logic lab=un}
C {lab_pin.sym} 2220 1280 0 1 {name=lMbpin2_2 sig_type=std_logic lab=bpts}
C {lab_pin.sym} 2220 1250 0 1 {name=lMbpin2_3 sig_type=std_logic lab=vss}
T {matched to Mbpin1} 2140 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=Mbpsrc1 model=sg13_lv_pmos w=20u l=0.5u ng=2 spiceprefix=X m=1}
C {lab_pin.sym} 220 1530 0 1 {name=lMbpsrc1_0 sig_type=std_logic lab=bphp}
C {lab_pin.sym} 180 1500 0 0 {name=lMbpsrc1_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 1470 0 1 {name=lMbpsrc1_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 220 1500 0 1 {name=lMbpsrc1_3 sig_type=std_logic lab=avdd}
T {20 uA} 140 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=Mbpsrc2 model=sg13_lv_pmos w=20u l=0.5u ng=2 spiceprefix=X m=1}
C {lab_pin.sym} 620 1530 0 1 {name=lMbpsrc2_0 sig_type=std_logic lab=bphn}
C {lab_pin.sym} 580 1500 0 0 {name=lMbpsrc2_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 1470 0 1 {name=lMbpsrc2_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 620 1500 0 1 {name=lMbpsrc2_3 sig_type=std_logic lab=avdd}
T {matched} 540 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=Mbpcas1 model=sg13_lv_pmos w=7u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1020 1530 0 1 {name=lMbpcas1_0 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 980 1500 0 0 {name=lMbpcas1_1 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1020 1470 0 1 {name=lMbpcas1_2 sig_type=std_logic lab=bphp}
C {lab_pin.sym} 1020 1500 0 1 {name=lMbpcas1_3 sig_type=std_logic lab=avdd}
T {same density as Mcasp1} 940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=Mbpcas2 model=sg13_lv_pmos w=7u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 1530 0 1 {name=lMbpcas2_0 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 1380 1500 0 0 {name=lMbpcas2_1 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1420 1470 0 1 {name=lMbpcas2_2 sig_type=std_logic lab=bphn}
C {lab_pin.sym} 1420 1500 0 1 {name=lMbpcas2_3 sig_type=std_logic lab=avdd}
T {matched} 1340 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=Mbpload1 model=sg13_lv_nmos w=5u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1820 1470 0 1 {name=lMbpload1_0 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 1780 1500 0 0 {name=lMbpload1_1 sig_type=std_logic lab=bpcm}
C {lab_pin.sym} 1820 1530 0 1 {name=lMbpload1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1500 0 1 {name=lMbpload1_3 sig_type=std_logic lab=vss}
T {10 uA, mirrored from Mbpcmd, l=1u for gain without slowing the cm loop} 1740 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1500 0 0 {name=Mbpload2 model=sg13_lv_nmos w=5u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2220 1470 0 1 {name=lMbpload2_0 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 2180 1500 0 0 {name=lMbpload2_1 sig_type=std_logic lab=bpcm}
C {lab_pin.sym} 2220 1530 0 1 {name=lMbpload2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1500 0 1 {name=lMbpload2_3 sig_type=std_logic lab=vss}
T {matched} 2140 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1750 0 0 {name=Mbpcmt1 model=sg13_lv_pmos w=10u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 220 1780 0 1 {name=lMbpcmt1_0 sig_type=std_logic lab=bpcs1}
C {lab_pin.sym} 180 1750 0 0 {name=lMbpcmt1_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 1720 0 1 {name=lMbpcmt1_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 220 1750 0 1 {name=lMbpcmt1_3 sig_type=std_logic lab=avdd}
T {10 uA} 140 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1750 0 0 {name=Mbpcmt2 model=sg13_lv_pmos w=10u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 620 1780 0 1 {name=lMbpcmt2_0 sig_type=std_logic lab=bpcs2}
C {lab_pin.sym} 580 1750 0 0 {name=lMbpcmt2_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 1720 0 1 {name=lMbpcmt2_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 620 1750 0 1 {name=lMbpcmt2_3 sig_type=std_logic lab=avdd}
T {10 uA} 540 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1750 0 0 {name=Mbpcm1 model=sg13_lv_pmos w=4u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1020 1780 0 1 {name=lMbpcm1_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1750 0 0 {name=lMbpcm1_1 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 1020 1720 0 1 {name=lMbpcm1_2 sig_type=std_logic lab=bpcs1}
C {lab_pin.sym} 1020 1750 0 1 {name=lMbpcm1_3 sig_type=std_logic lab=avdd}
T {senses gpp} 940 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1750 0 0 {name=Mbpcm2 model=sg13_lv_pmos w=4u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 1780 0 1 {name=lMbpcm2_0 sig_type=std_logic lab=bpcm}
C {lab_pin.sym} 1380 1750 0 0 {name=lMbpcm2_1 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1420 1720 0 1 {name=lMbpcm2_2 sig_type=std_logic lab=bpcs1}
C {lab_pin.sym} 1420 1750 0 1 {name=lMbpcm2_3 sig_type=std_logic lab=avdd}
T {reference side} 1340 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1750 0 0 {name=Mbpcm3 model=sg13_lv_pmos w=4u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1820 1780 0 1 {name=lMbpcm3_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1750 0 0 {name=lMbpcm3_1 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 1820 1720 0 1 {name=lMbpcm3_2 sig_type=std_logic lab=bpcs2}
C {lab_pin.sym} 1820 1750 0 1 {name=lMbpcm3_3 sig_type=std_logic lab=avdd}
T {senses gpn} 1740 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1750 0 0 {name=Mbpcm4 model=sg13_lv_pmos w=4u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2220 1780 0 1 {name=lMbpcm4_0 sig_type=std_logic lab=bpcm}
C {lab_pin.sym} 2180 1750 0 0 {name=lMbpcm4_1 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2220 1720 0 1 {name=lMbpcm4_2 sig_type=std_logic lab=bpcs2}
C {lab_pin.sym} 2220 1750 0 1 {name=lMbpcm4_3 sig_type=std_logic lab=avdd}
T {reference side} 2140 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=Mbpcmd model=sg13_lv_nmos w=5u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 220 1970 0 1 {name=lMbpcmd_0 sig_type=std_logic lab=bpcm}
C {lab_pin.sym} 180 2000 0 0 {name=lMbpcmd_1 sig_type=std_logic lab=bpcm}
C {lab_pin.sym} 220 2030 0 1 {name=lMbpcmd_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2000 0 1 {name=lMbpcmd_3 sig_type=std_logic lab=vss}
T {sets the load gates, sized as Mbpload1} 140 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=Mrtop model=sg13_lv_pmos w=62u l=0.5u ng=6 spiceprefix=X m=1}
C {lab_pin.sym} 620 2030 0 1 {name=lMrtop_0 sig_type=std_logic lab=rup}
C {lab_pin.sym} 580 2000 0 0 {name=lMrtop_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 1970 0 1 {name=lMrtop_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 620 2000 0 1 {name=lMrtop_3 sig_type=std_logic lab=avdd}
T {62 uA, a fifth of the tail half and Mtop1, same density} 540 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=Mrcasp model=sg13_lv_pmos w=42u l=0.3u ng=4 spiceprefix=X m=1}
C {lab_pin.sym} 1020 2030 0 1 {name=lMrcasp_0 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 980 2000 0 0 {name=lMrcasp_1 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1020 1970 0 1 {name=lMrcasp_2 sig_type=std_logic lab=rup}
C {lab_pin.sym} 1020 2000 0 1 {name=lMrcasp_3 sig_type=std_logic lab=avdd}
T {density of Mcasp1, so rup sits at the up level} 940 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2000 0 0 {name=Mrcasn1 model=sg13_lv_nmos w=10u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 1970 0 1 {name=lMrcasn1_0 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1380 2000 0 0 {name=lMrcasn1_1 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 1420 2030 0 1 {name=lMrcasn1_2 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1420 2000 0 1 {name=lMrcasn1_3 sig_type=std_logic lab=vss}
T {half on each boosted gate, so rs tracks the folding node} 1340 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=Mrcasn2 model=sg13_lv_nmos w=10u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1820 1970 0 1 {name=lMrcasn2_0 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1780 2000 0 0 {name=lMrcasn2_1 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 1820 2030 0 1 {name=lMrcasn2_2 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1820 2000 0 1 {name=lMrcasn2_3 sig_type=std_logic lab=vss}
T {matched to Mrcasn1} 1740 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2000 0 0 {name=Mrsink model=sg13_lv_nmos w=8.4u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2220 1970 0 1 {name=lMrsink_0 sig_type=std_logic lab=rs}
C {lab_pin.sym} 2180 2000 0 0 {name=lMrsink_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2220 2030 0 1 {name=lMrsink_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 2000 0 1 {name=lMrsink_3 sig_type=std_logic lab=vss}
T {a fifth of Msink1} 2140 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2250 0 0 {name=Mrcmfb model=sg13_lv_nmos w=6.9u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 220 2220 0 1 {name=lMrcmfb_0 sig_type=std_logic lab=rs}
C {lab_pin.sym} 180 2250 0 0 {name=lMrcmfb_1 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 220 2280 0 1 {name=lMrcmfb_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2250 0 1 {name=lMrcmfb_3 sig_type=std_logic lab=vss}
T {a fifth of Mcmfb1 less 0.1 um, centres the held cm on vcm over the corners} 140 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2250 0 0 {name=Ccmref model=cap_cmim w=10u l=10u spiceprefix=X m=1}
C {lab_pin.sym} 600 2220 0 0 {name=lCcmref_0 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 600 2280 0 0 {name=lCcmref_1 sig_type=std_logic lab=vss}
T {150 fF against the refresh charge} 540 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2250 0 0 {name=Csense1 model=cap_cmim w=10u l=10u spiceprefix=X m=1}
C {lab_pin.sym} 1000 2220 0 0 {name=lCsense1_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 2280 0 0 {name=lCsense1_1 sig_type=std_logic lab=cmc}
T {150 fF, within the hold-load budget} 940 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2250 0 0 {name=Csense2 model=cap_cmim w=10u l=10u spiceprefix=X m=1}
C {lab_pin.sym} 1400 2220 0 0 {name=lCsense2_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1400 2280 0 0 {name=lCsense2_1 sig_type=std_logic lab=cmc}
T {matched} 1340 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2250 0 0 {name=Crefresh1 model=cap_cmim w=6u l=6u spiceprefix=X m=1}
C {lab_pin.sym} 1800 2220 0 0 {name=lCrefresh1_0 sig_type=std_logic lab=cra1}
C {lab_pin.sym} 1800 2280 0 0 {name=lCrefresh1_1 sig_type=std_logic lab=crb1}
T {55 fF, a third of Csense for a few-cycle refresh} 1740 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 2250 0 0 {name=Crefresh2 model=cap_cmim w=6u l=6u spiceprefix=X m=1}
C {lab_pin.sym} 2200 2220 0 0 {name=lCrefresh2_0 sig_type=std_logic lab=cra2}
C {lab_pin.sym} 2200 2280 0 0 {name=lCrefresh2_1 sig_type=std_logic lab=crb2}
T {matched} 2140 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2500 0 0 {name=Mra1n model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 220 2470 0 1 {name=lMra1n_0 sig_type=std_logic lab=cra1}
C {lab_pin.sym} 180 2500 0 0 {name=lMra1n_1 sig_type=std_logic lab=p1}
C {lab_pin.sym} 220 2530 0 1 {name=lMra1n_2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 2500 0 1 {name=lMra1n_3 sig_type=std_logic lab=vss}
T {refresh to vcm, kohm duty only} 140 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2500 0 0 {name=Mra1p model=sg13_lv_pmos w=2u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 620 2530 0 1 {name=lMra1p_0 sig_type=std_logic lab=cra1}
C {lab_pin.sym} 580 2500 0 0 {name=lMra1p_1 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 620 2470 0 1 {name=lMra1p_2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 2500 0 1 {name=lMra1p_3 sig_type=std_logic lab=avdd}
T {pmos half} 540 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2500 0 0 {name=Mrb1n model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1020 2470 0 1 {name=lMrb1n_0 sig_type=std_logic lab=crb1}
C {lab_pin.sym} 980 2500 0 0 {name=lMrb1n_1 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1020 2530 0 1 {name=lMrb1n_2 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1020 2500 0 1 {name=lMrb1n_3 sig_type=std_logic lab=vss}
T {refresh to the replica level} 940 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2500 0 0 {name=Mra2n model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 2470 0 1 {name=lMra2n_0 sig_type=std_logic lab=cra2}
C {lab_pin.sym} 1380 2500 0 0 {name=lMra2n_1 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1420 2530 0 1 {name=lMra2n_2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1420 2500 0 1 {name=lMra2n_3 sig_type=std_logic lab=vss}
T {as Mra1n} 1340 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2500 0 0 {name=Mra2p model=sg13_lv_pmos w=2u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1820 2530 0 1 {name=lMra2p_0 sig_type=std_logic lab=cra2}
C {lab_pin.sym} 1780 2500 0 0 {name=lMra2p_1 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1820 2470 0 1 {name=lMra2p_2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1820 2500 0 1 {name=lMra2p_3 sig_type=std_logic lab=avdd}
T {as Mra1p} 1740 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2500 0 0 {name=Mrb2n model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2220 2470 0 1 {name=lMrb2n_0 sig_type=std_logic lab=crb2}
C {lab_pin.sym} 2180 2500 0 0 {name=lMrb2n_1 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2220 2530 0 1 {name=lMrb2n_2 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 2220 2500 0 1 {name=lMrb2n_3 sig_type=std_logic lab=vss}
T {as Mrb1n} 2140 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2750 0 0 {name=Msa1n model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 220 2720 0 1 {name=lMsa1n_0 sig_type=std_logic lab=cra1}
C {lab_pin.sym} 180 2750 0 0 {name=lMsa1n_1 sig_type=std_logic lab=p2}
C {lab_pin.sym} 220 2780 0 1 {name=lMsa1n_2 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 2750 0 1 {name=lMsa1n_3 sig_type=std_logic lab=vss}
T {share with outp} 140 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2750 0 0 {name=Msa1p model=sg13_lv_pmos w=2u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 620 2780 0 1 {name=lMsa1p_0 sig_type=std_logic lab=cra1}
C {lab_pin.sym} 580 2750 0 0 {name=lMsa1p_1 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 620 2720 0 1 {name=lMsa1p_2 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 2750 0 1 {name=lMsa1p_3 sig_type=std_logic lab=avdd}
T {pmos half} 540 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2750 0 0 {name=Msb1n model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1020 2720 0 1 {name=lMsb1n_0 sig_type=std_logic lab=crb1}
C {lab_pin.sym} 980 2750 0 0 {name=lMsb1n_1 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1020 2780 0 1 {name=lMsb1n_2 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1020 2750 0 1 {name=lMsb1n_3 sig_type=std_logic lab=vss}
T {share with cmc} 940 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2750 0 0 {name=Msa2n model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 2720 0 1 {name=lMsa2n_0 sig_type=std_logic lab=cra2}
C {lab_pin.sym} 1380 2750 0 0 {name=lMsa2n_1 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 2780 0 1 {name=lMsa2n_2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1420 2750 0 1 {name=lMsa2n_3 sig_type=std_logic lab=vss}
T {as Msa1n} 1340 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2750 0 0 {name=Msa2p model=sg13_lv_pmos w=2u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1820 2780 0 1 {name=lMsa2p_0 sig_type=std_logic lab=cra2}
C {lab_pin.sym} 1780 2750 0 0 {name=lMsa2p_1 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1820 2720 0 1 {name=lMsa2p_2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1820 2750 0 1 {name=lMsa2p_3 sig_type=std_logic lab=avdd}
T {as Msa1p} 1740 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2750 0 0 {name=Msb2n model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2220 2720 0 1 {name=lMsb2n_0 sig_type=std_logic lab=crb2}
C {lab_pin.sym} 2180 2750 0 0 {name=lMsb2n_1 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2220 2780 0 1 {name=lMsb2n_2 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2220 2750 0 1 {name=lMsb2n_3 sig_type=std_logic lab=vss}
T {as Msb1n} 2140 2800 0 0 0.2 0.2 {}
