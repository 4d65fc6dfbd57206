v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen: typed out by tools/spice2sch.py from design/clkgen.cir, edit the source} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=clk}
C {ipin.sym} -200 30 0 0 {name=p1 lab=run}
C {opin.sym} -200 60 0 0 {name=p2 lab=p1e}
C {opin.sym} -200 90 0 0 {name=p3 lab=p1eb}
C {opin.sym} -200 120 0 0 {name=p4 lab=p1}
C {opin.sym} -200 150 0 0 {name=p5 lab=p1b}
C {opin.sym} -200 180 0 0 {name=p6 lab=p2}
C {opin.sym} -200 210 0 0 {name=p7 lab=p2b}
C {iopin.sym} -200 240 0 0 {name=p8 lab=dvdd}
C {iopin.sym} -200 270 0 0 {name=p9 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 200 0 0 0 {name=Xckb VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 0 0 1 {name=lXckb_0 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 160 0 0 0 {name=lXckb_1 sig_type=std_logic lab=clk}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 600 0 0 0 {name=Xck VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 640 0 0 1 {name=lXck_0 sig_type=std_logic lab=ck}
C {lab_pin.sym} 560 0 0 0 {name=lXck_1 sig_type=std_logic lab=ckb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 0 0 0 {name=Xtrack VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 0 0 1 {name=lXtrack_0 sig_type=std_logic lab=track}
C {lab_pin.sym} 940 -20 0 0 {name=lXtrack_1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 940 20 0 0 {name=lXtrack_2 sig_type=std_logic lab=p2late}
T {track only after p2 is down} 940 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1400 0 0 0 {name=Xhold1 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 0 0 1 {name=lXhold1_0 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1340 -20 0 0 {name=lXhold1_1 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1340 20 0 0 {name=lXhold1_2 sig_type=std_logic lab=p1lateb}
T {hold only after p1 is down} 1340 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1800 0 0 0 {name=Xhold2 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1860 0 0 1 {name=lXhold2_0 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1740 -20 0 0 {name=lXhold2_1 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1740 20 0 0 {name=lXhold2_2 sig_type=std_logic lab=p1lateb}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2200 0 0 0 {name=Xp2late VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2240 0 0 1 {name=lXp2late_0 sig_type=std_logic lab=p2late}
C {lab_pin.sym} 2160 0 0 0 {name=lXp2late_1 sig_type=std_logic lab=p2}
T {p2 to p1 gap} 2140 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 200 250 0 0 {name=Xp1late VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 250 0 1 {name=lXp1late_0 sig_type=std_logic lab=p1late}
C {lab_pin.sym} 160 250 0 0 {name=lXp1late_1 sig_type=std_logic lab=p1}
T {p1 to p2 gap} 140 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 250 0 0 {name=Xp1lated VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 640 250 0 1 {name=lXp1lated_0 sig_type=std_logic lab=p1lated}
C {lab_pin.sym} 560 250 0 0 {name=lXp1lated_1 sig_type=std_logic lab=p1late}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 250 0 0 {name=Xp1lateb VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 250 0 1 {name=lXp1lateb_0 sig_type=std_logic lab=p1lateb}
C {lab_pin.sym} 960 250 0 0 {name=lXp1lateb_1 sig_type=std_logic lab=p1lated}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1400 250 0 0 {name=Xrun VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1490 230 0 1 {name=lXrun_0 sig_type=std_logic lab=runl}
C {lab_pin.sym} 1310 270 0 0 {name=lXrun_1 sig_type=std_logic lab=run}
C {lab_pin.sym} 1310 230 0 0 {name=lXrun_2 sig_type=std_logic lab=track}
T {closes as track falls, so run edges act on the next cycle only} 1340 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1800 250 0 0 {name=Xtrackb VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1840 250 0 1 {name=lXtrackb_0 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 1760 250 0 0 {name=lXtrackb_1 sig_type=std_logic lab=track}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2200 250 0 0 {name=Xearly1 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2260 250 0 1 {name=lXearly1_0 sig_type=std_logic lab=early}
C {lab_pin.sym} 2140 230 0 0 {name=lXearly1_1 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 2140 270 0 0 {name=lXearly1_2 sig_type=std_logic lab=runl}
T {held high while run is low} 2140 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 200 500 0 0 {name=Xearly2 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 500 0 1 {name=lXearly2_0 sig_type=std_logic lab=early}
C {lab_pin.sym} 140 480 0 0 {name=lXearly2_1 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 140 520 0 0 {name=lXearly2_2 sig_type=std_logic lab=runl}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 600 500 0 0 {name=Xtrackd1 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 640 500 0 1 {name=lXtrackd1_0 sig_type=std_logic lab=trackd1}
C {lab_pin.sym} 560 500 0 0 {name=lXtrackd1_1 sig_type=std_logic lab=track}
T {p1e to p1 lead} 540 550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 500 0 0 {name=Xtrackd2 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 500 0 1 {name=lXtrackd2_0 sig_type=std_logic lab=trackd2}
C {lab_pin.sym} 960 500 0 0 {name=lXtrackd2_1 sig_type=std_logic lab=trackd1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 500 0 0 {name=Xtrackd3 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 500 0 1 {name=lXtrackd3_0 sig_type=std_logic lab=trackd3}
C {lab_pin.sym} 1360 500 0 0 {name=lXtrackd3_1 sig_type=std_logic lab=trackd2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 500 0 0 {name=Xtrackdb VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1840 500 0 1 {name=lXtrackdb_0 sig_type=std_logic lab=trackdb}
C {lab_pin.sym} 1760 500 0 0 {name=lXtrackdb_1 sig_type=std_logic lab=trackd3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 500 0 0 {name=Xtracklate VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2240 500 0 1 {name=lXtracklate_0 sig_type=std_logic lab=tracklate}
C {lab_pin.sym} 2160 500 0 0 {name=lXtracklate_1 sig_type=std_logic lab=track}
T {weak, so p1 rises just after p1e} 2140 550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 200 750 0 0 {name=Xlate1 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 750 0 1 {name=lXlate1_0 sig_type=std_logic lab=late}
C {lab_pin.sym} 140 730 0 0 {name=lXlate1_1 sig_type=std_logic lab=tracklate}
C {lab_pin.sym} 140 770 0 0 {name=lXlate1_2 sig_type=std_logic lab=trackdb}
T {rises with track, falls with the delayed copy} 140 800 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 600 750 0 0 {name=Xlate2 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 750 0 1 {name=lXlate2_0 sig_type=std_logic lab=late}
C {lab_pin.sym} 540 730 0 0 {name=lXlate2_1 sig_type=std_logic lab=tracklate}
C {lab_pin.sym} 540 770 0 0 {name=lXlate2_2 sig_type=std_logic lab=trackdb}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1000 750 0 0 {name=Xp1epre VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 750 0 1 {name=lXp1epre_0 sig_type=std_logic lab=p1epre}
C {lab_pin.sym} 960 750 0 0 {name=lXp1epre_1 sig_type=std_logic lab=early}
T {smaller than the complement rail so that both rails arrive together} 940 800 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1400 750 0 0 {name=Xp1eout1 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 750 0 1 {name=lXp1eout1_0 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1360 750 0 0 {name=lXp1eout1_1 sig_type=std_logic lab=p1epre}
T {0.4 pF of top-plate and reset switches} 1340 800 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1800 750 0 0 {name=Xp1eout2 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1840 750 0 1 {name=lXp1eout2_0 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1760 750 0 0 {name=lXp1eout2_1 sig_type=std_logic lab=p1epre}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2200 750 0 0 {name=Xp1ebmid VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2240 750 0 1 {name=lXp1ebmid_0 sig_type=std_logic lab=p1ebmid}
C {lab_pin.sym} 2160 750 0 0 {name=lXp1ebmid_1 sig_type=std_logic lab=early}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 200 1000 0 0 {name=Xp1ebpre VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 1000 0 1 {name=lXp1ebpre_0 sig_type=std_logic lab=p1ebpre}
C {lab_pin.sym} 160 1000 0 0 {name=lXp1ebpre_1 sig_type=std_logic lab=p1ebmid}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 600 1000 0 0 {name=Xp1ebout1 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 640 1000 0 1 {name=lXp1ebout1_0 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 560 1000 0 0 {name=lXp1ebout1_1 sig_type=std_logic lab=p1ebpre}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1000 1000 0 0 {name=Xp1ebout2 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 1000 0 1 {name=lXp1ebout2_0 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 960 1000 0 0 {name=lXp1ebout2_1 sig_type=std_logic lab=p1ebpre}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1400 1000 0 0 {name=Xp1ealign VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 1000 0 1 {name=lXp1ealign_0 sig_type=std_logic lab=p1ebpre}
C {lab_pin.sym} 1360 1000 0 0 {name=lXp1ealign_1 sig_type=std_logic lab=p1epre}
T {cross-coupled pair holds the rails in step} 1340 1050 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1800 1000 0 0 {name=Xp1ebalign VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1840 1000 0 1 {name=lXp1ebalign_0 sig_type=std_logic lab=p1epre}
C {lab_pin.sym} 1760 1000 0 0 {name=lXp1ebalign_1 sig_type=std_logic lab=p1ebpre}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2200 1000 0 0 {name=Xp1pre VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2240 1000 0 1 {name=lXp1pre_0 sig_type=std_logic lab=p1pre}
C {lab_pin.sym} 2160 1000 0 0 {name=lXp1pre_1 sig_type=std_logic lab=late}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 200 1250 0 0 {name=Xp1out1 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 1250 0 1 {name=lXp1out1_0 sig_type=std_logic lab=p1}
C {lab_pin.sym} 160 1250 0 0 {name=lXp1out1_1 sig_type=std_logic lab=p1pre}
T {0.3 pF of input bootstraps and cmfb refresh} 140 1300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 600 1250 0 0 {name=Xp1out2 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 640 1250 0 1 {name=lXp1out2_0 sig_type=std_logic lab=p1}
C {lab_pin.sym} 560 1250 0 0 {name=lXp1out2_1 sig_type=std_logic lab=p1pre}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 1250 0 0 {name=Xp1bmid VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 1250 0 1 {name=lXp1bmid_0 sig_type=std_logic lab=p1bmid}
C {lab_pin.sym} 960 1250 0 0 {name=lXp1bmid_1 sig_type=std_logic lab=late}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1400 1250 0 0 {name=Xp1bpre VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 1250 0 1 {name=lXp1bpre_0 sig_type=std_logic lab=p1bpre}
C {lab_pin.sym} 1360 1250 0 0 {name=lXp1bpre_1 sig_type=std_logic lab=p1bmid}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1800 1250 0 0 {name=Xp1bout1 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1840 1250 0 1 {name=lXp1bout1_0 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1760 1250 0 0 {name=lXp1bout1_1 sig_type=std_logic lab=p1bpre}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 2200 1250 0 0 {name=Xp1bout2 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2240 1250 0 1 {name=lXp1bout2_0 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2160 1250 0 0 {name=lXp1bout2_1 sig_type=std_logic lab=p1bpre}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 200 1500 0 0 {name=Xp1align VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 1500 0 1 {name=lXp1align_0 sig_type=std_logic lab=p1bpre}
C {lab_pin.sym} 160 1500 0 0 {name=lXp1align_1 sig_type=std_logic lab=p1pre}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 600 1500 0 0 {name=Xp1balign VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 640 1500 0 1 {name=lXp1balign_0 sig_type=std_logic lab=p1pre}
C {lab_pin.sym} 560 1500 0 0 {name=lXp1balign_1 sig_type=std_logic lab=p1bpre}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1000 1500 0 0 {name=Xp2pre VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 1500 0 1 {name=lXp2pre_0 sig_type=std_logic lab=p2pre}
C {lab_pin.sym} 960 1500 0 0 {name=lXp2pre_1 sig_type=std_logic lab=hold}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1400 1500 0 0 {name=Xp2out1 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 1500 0 1 {name=lXp2out1_0 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1360 1500 0 0 {name=lXp2out1_1 sig_type=std_logic lab=p2pre}
T {0.3 pF of flip bootstraps and cmfb share} 1340 1550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1800 1500 0 0 {name=Xp2out2 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1840 1500 0 1 {name=lXp2out2_0 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1760 1500 0 0 {name=lXp2out2_1 sig_type=std_logic lab=p2pre}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2200 1500 0 0 {name=Xp2bmid VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2240 1500 0 1 {name=lXp2bmid_0 sig_type=std_logic lab=p2bmid}
C {lab_pin.sym} 2160 1500 0 0 {name=lXp2bmid_1 sig_type=std_logic lab=hold}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 200 1750 0 0 {name=Xp2bpre VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 1750 0 1 {name=lXp2bpre_0 sig_type=std_logic lab=p2bpre}
C {lab_pin.sym} 160 1750 0 0 {name=lXp2bpre_1 sig_type=std_logic lab=p2bmid}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 600 1750 0 0 {name=Xp2bout1 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 640 1750 0 1 {name=lXp2bout1_0 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 560 1750 0 0 {name=lXp2bout1_1 sig_type=std_logic lab=p2bpre}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1000 1750 0 0 {name=Xp2bout2 VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 1750 0 1 {name=lXp2bout2_0 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 960 1750 0 0 {name=lXp2bout2_1 sig_type=std_logic lab=p2bpre}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1400 1750 0 0 {name=Xp2align VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 1750 0 1 {name=lXp2align_0 sig_type=std_logic lab=p2bpre}
C {lab_pin.sym} 1360 1750 0 0 {name=lXp2align_1 sig_type=std_logic lab=p2pre}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1800 1750 0 0 {name=Xp2balign VDD=dvdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1840 1750 0 1 {name=lXp2balign_0 sig_type=std_logic lab=p2pre}
C {lab_pin.sym} 1760 1750 0 0 {name=lXp2balign_1 sig_type=std_logic lab=p2bpre}
C {sg13g2_pr/cap_cpara.sym} 2200 1750 0 0 {name=Cwp1e model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 1720 0 0 {name=lCwp1e_0 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 2200 1780 0 0 {name=lCwp1e_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 2000 0 0 {name=Cwp1eb model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 1970 0 0 {name=lCwp1eb_0 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 200 2030 0 0 {name=lCwp1eb_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2000 0 0 {name=Cwp1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=lCwp1_0 sig_type=std_logic lab=p1}
C {lab_pin.sym} 600 2030 0 0 {name=lCwp1_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2000 0 0 {name=Cwp1b model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 0 {name=lCwp1b_0 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1000 2030 0 0 {name=lCwp1b_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 2000 0 0 {name=Cwp2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 1970 0 0 {name=lCwp2_0 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1400 2030 0 0 {name=lCwp2_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2000 0 0 {name=Cwp2b model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 0 {name=lCwp2b_0 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1800 2030 0 0 {name=lCwp2b_1 sig_type=std_logic lab=vss}
