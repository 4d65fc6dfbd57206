v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmkeep: typed out by tools/spice2sch.py from design/cmkeep.cir, edit the source} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=outp}
C {ipin.sym} -200 30 0 0 {name=p1 lab=outn}
C {ipin.sym} -200 60 0 0 {name=p2 lab=vcm}
C {opin.sym} -200 90 0 0 {name=p3 lab=cmc}
C {ipin.sym} -200 120 0 0 {name=p4 lab=vbn}
C {iopin.sym} -200 150 0 0 {name=p5 lab=avdd}
C {iopin.sym} -200 180 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mkas model=sg13_lv_nmos w=0.5u l=5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 220 -30 0 1 {name=lMkas_0 sig_type=std_logic lab=ks}
C {lab_pin.sym} 180 0 0 0 {name=lMkas_1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 30 0 1 {name=lMkas_2 sig_type=std_logic lab=ta}
C {lab_pin.sym} 220 0 0 1 {name=lMkas_3 sig_type=std_logic lab=vss}
T {outp against vcm; long for matching, as the pairs cancel a difference even where each saturates} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mkar model=sg13_lv_nmos w=0.5u l=5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 620 -30 0 1 {name=lMkar_0 sig_type=std_logic lab=kr}
C {lab_pin.sym} 580 0 0 0 {name=lMkar_1 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 30 0 1 {name=lMkar_2 sig_type=std_logic lab=ta}
C {lab_pin.sym} 620 0 0 1 {name=lMkar_3 sig_type=std_logic lab=vss}
T {vcm side of the outp pair} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mkbs model=sg13_lv_nmos w=0.5u l=5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1020 -30 0 1 {name=lMkbs_0 sig_type=std_logic lab=ks}
C {lab_pin.sym} 980 0 0 0 {name=lMkbs_1 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 30 0 1 {name=lMkbs_2 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1020 0 0 1 {name=lMkbs_3 sig_type=std_logic lab=vss}
T {outn against vcm, matched to Mkas} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Mkbr model=sg13_lv_nmos w=0.5u l=5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 -30 0 1 {name=lMkbr_0 sig_type=std_logic lab=kr}
C {lab_pin.sym} 1380 0 0 0 {name=lMkbr_1 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1420 30 0 1 {name=lMkbr_2 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1420 0 0 1 {name=lMkbr_3 sig_type=std_logic lab=vss}
T {vcm side of the outn pair} 1340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mkta model=sg13_lv_nmos w=0.5u l=8u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1820 -30 0 1 {name=lMkta_0 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1780 0 0 0 {name=lMkta_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 30 0 1 {name=lMkta_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=lMkta_3 sig_type=std_logic lab=vss}
T {tail of the outp pair, about 0.4 uA from vbn; long for matching and output resistance} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=Mktb model=sg13_lv_nmos w=0.5u l=8u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2220 -30 0 1 {name=lMktb_0 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2180 0 0 0 {name=lMktb_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2220 30 0 1 {name=lMktb_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=lMktb_3 sig_type=std_logic lab=vss}
T {tail of the outn pair, matched to Mkta} 2140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=Mkds model=sg13_lv_pmos w=8u l=1u ng=8 spiceprefix=X m=1}
C {lab_pin.sym} 220 280 0 1 {name=lMkds_0 sig_type=std_logic lab=ks}
C {lab_pin.sym} 180 250 0 0 {name=lMkds_1 sig_type=std_logic lab=ks}
C {lab_pin.sym} 220 220 0 1 {name=lMkds_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 220 250 0 1 {name=lMkds_3 sig_type=std_logic lab=avdd}
T {sense diode, eight fingers of Mkm's width so the ratio holds at every corner} 140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=Mkm model=sg13_lv_pmos w=1u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 620 280 0 1 {name=lMkm_0 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 580 250 0 0 {name=lMkm_1 sig_type=std_logic lab=ks}
C {lab_pin.sym} 620 220 0 1 {name=lMkm_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 620 250 0 1 {name=lMkm_3 sig_type=std_logic lab=avdd}
T {an eighth of the sense current into cmc} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=Mkdr model=sg13_lv_pmos w=8u l=1u ng=8 spiceprefix=X m=1}
C {lab_pin.sym} 1020 280 0 1 {name=lMkdr_0 sig_type=std_logic lab=kr}
C {lab_pin.sym} 980 250 0 0 {name=lMkdr_1 sig_type=std_logic lab=kr}
C {lab_pin.sym} 1020 220 0 1 {name=lMkdr_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 250 0 1 {name=lMkdr_3 sig_type=std_logic lab=avdd}
T {reference diode, as Mkds} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 250 0 0 {name=Mkc model=sg13_lv_pmos w=7u l=1u ng=7 spiceprefix=X m=1}
C {lab_pin.sym} 1420 280 0 1 {name=lMkc_0 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1380 250 0 0 {name=lMkc_1 sig_type=std_logic lab=kr}
C {lab_pin.sym} 1420 220 0 1 {name=lMkc_2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1420 250 0 1 {name=lMkc_3 sig_type=std_logic lab=avdd}
T {copies the reference current; a finger short, for the extra vds of Mkc and Mkn over their diodes} 1340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=Mknd model=sg13_lv_nmos w=4u l=1u ng=8 spiceprefix=X m=1}
C {lab_pin.sym} 1820 220 0 1 {name=lMknd_0 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1780 250 0 0 {name=lMknd_1 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1820 280 0 1 {name=lMknd_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 250 0 1 {name=lMknd_3 sig_type=std_logic lab=vss}
T {turns it round, eight fingers of Mkn's width} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 250 0 0 {name=Mkn model=sg13_lv_nmos w=0.5u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2220 220 0 1 {name=lMkn_0 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2180 250 0 0 {name=lMkn_1 sig_type=std_logic lab=kd}
C {lab_pin.sym} 2220 280 0 1 {name=lMkn_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 250 0 1 {name=lMkn_3 sig_type=std_logic lab=vss}
T {sinks an eighth of the reference current from cmc} 2140 300 0 0 0.2 0.2 {}
