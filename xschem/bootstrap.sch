v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootstrap: typed out by tools/spice2sch.py from design/bootstrap.cir, edit the source} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=a}
C {iopin.sym} -200 30 0 0 {name=p1 lab=b}
C {ipin.sym} -200 60 0 0 {name=p2 lab=clk}
C {ipin.sym} -200 90 0 0 {name=p3 lab=clkb}
C {iopin.sym} -200 120 0 0 {name=p4 lab=avdd}
C {iopin.sym} -200 150 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mdouble1 model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 220 -30 0 1 {name=lMdouble1_0 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 180 0 0 0 {name=lMdouble1_1 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 30 0 1 {name=lMdouble1_2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 0 0 1 {name=lMdouble1_3 sig_type=std_logic lab=vss}
T {restores n1 to avdd} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mdouble2 model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 620 -30 0 1 {name=lMdouble2_0 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 580 0 0 0 {name=lMdouble2_1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 30 0 1 {name=lMdouble2_2 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 0 0 1 {name=lMdouble2_3 sig_type=std_logic lab=vss}
T {restores n2 to avdd} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=Cdouble1 model=cap_cmim w=5.5u l=5.5u spiceprefix=X m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=lCdouble1_0 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1000 30 0 0 {name=lCdouble1_1 sig_type=std_logic lab=pump1}
T {45 fF, pumps n1 near 1.9 avdd against its wiring at slow} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=Cdouble2 model=cap_cmim w=5.5u l=5.5u spiceprefix=X m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=lCdouble2_0 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1400 30 0 0 {name=lCdouble2_1 sig_type=std_logic lab=pump2}
T {45 fF, n2 near 1.8 avdd while open, so Mcharge fills top to avdd at slow} 1340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=Rdouble1 model=rppd w=0.5u l=9.4u spiceprefix=X body=vss m=1 b=0}
C {lab_pin.sym} 1800 -30 0 0 {name=lRdouble1_0 sig_type=std_logic lab=pump1}
C {lab_pin.sym} 1800 30 0 0 {name=lRdouble1_1 sig_type=std_logic lab=clk}
T {5 kohm, plate edges near 0.25 ns, so that from rest, with both plates at avdd, the falling one is held at avdd} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=Rdouble2 model=rppd w=0.5u l=9.4u spiceprefix=X body=vss m=1 b=0}
C {lab_pin.sym} 2200 -30 0 0 {name=lRdouble2_0 sig_type=std_logic lab=pump2}
C {lab_pin.sym} 2200 30 0 0 {name=lRdouble2_1 sig_type=std_logic lab=clkb}
T {matched} 2140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=Mcharge model=sg13_lv_nmos w=2u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 220 220 0 1 {name=lMcharge_0 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 180 250 0 0 {name=lMcharge_1 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 280 0 1 {name=lMcharge_2 sig_type=std_logic lab=top}
C {lab_pin.sym} 220 250 0 1 {name=lMcharge_3 sig_type=std_logic lab=vss}
T {gate near 1.8 avdd charges top fully, and top follows the slowed n2 where it starts empty} 140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=Mfloor model=sg13_lv_nmos w=0.5u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 620 220 0 1 {name=lMfloor_0 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 250 0 0 {name=lMfloor_1 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 280 0 1 {name=lMfloor_2 sig_type=std_logic lab=top}
C {lab_pin.sym} 620 250 0 1 {name=lMfloor_3 sig_type=std_logic lab=vss}
T {holds top near the input while the supply is down, off once top is charged} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=Mprecharge model=sg13_lv_nmos w=2u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1020 220 0 1 {name=lMprecharge_0 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 250 0 0 {name=lMprecharge_1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 280 0 1 {name=lMprecharge_2 sig_type=std_logic lab=top}
C {lab_pin.sym} 1020 250 0 1 {name=lMprecharge_3 sig_type=std_logic lab=vss}
T {holds top within a threshold of avdd while the boost capacitor is empty, so that the first charge phase after a rest starts with top near avdd and the gate on at rest in track; off in operation, where top is at avdd or above} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 250 0 0 {name=Cboost model=cap_cmim w=35u l=35u spiceprefix=X m=1}
C {lab_pin.sym} 1400 220 0 0 {name=lCboost_0 sig_type=std_logic lab=top}
C {lab_pin.sym} 1400 280 0 0 {name=lCboost_1 sig_type=std_logic lab=bottom}
T {1.88 pF, k near 0.9 against the drawn gate and top wiring with bcs capacitors at fast, Mprotect and the strong tracking path} 1340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=Mground model=sg13_lv_nmos w=2.5u l=0.13u ng=2 spiceprefix=X m=1}
C {lab_pin.sym} 1820 220 0 1 {name=lMground_0 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1780 250 0 0 {name=lMground_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1820 280 0 1 {name=lMground_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 250 0 1 {name=lMground_3 sig_type=std_logic lab=vss}
T {bottom plate falls with the gate, keeping the transfer drain below its well also when the input steps up as the switch opens} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 250 0 0 {name=Cbottom model=cap_cmim w=11.4u l=11.4u spiceprefix=X m=1}
C {lab_pin.sym} 2200 220 0 0 {name=lCbottom_0 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 2200 280 0 0 {name=lCbottom_1 sig_type=std_logic lab=avdd}
T {200 fF, with Cfollow limits the bottom-plate dip as the gate charges, lifts both plates with the supply ramp} 2140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=Cfollow model=cap_cmim w=5.1u l=5.1u spiceprefix=X m=1}
C {lab_pin.sym} 200 470 0 0 {name=lCfollow_0 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 200 530 0 0 {name=lCfollow_1 sig_type=std_logic lab=a}
T {40 fF, the bottom plate follows input steps in track at once, and more lifts it off vss under steps in hold} 140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=Mtrack model=sg13_lv_nmos w=0.6u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 620 470 0 1 {name=lMtrack_0 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 580 500 0 0 {name=lMtrack_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 530 0 1 {name=lMtrack_2 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 500 0 1 {name=lMtrack_3 sig_type=std_logic lab=vss}
T {weak, the gate rises over about 1 ns at fast, past three bottom-plate time constants} 540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=Mtrack_strong model=sg13_lv_nmos w=2u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1020 470 0 1 {name=lMtrack_strong_0 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 980 500 0 0 {name=lMtrack_strong_1 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1020 530 0 1 {name=lMtrack_strong_2 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 500 0 1 {name=lMtrack_strong_3 sig_type=std_logic lab=vss}
T {bottom follows the input in track once drive is up, gate lag near 0.15 ns at slow} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 500 0 0 {name=Rdrive model=rppd w=0.5u l=75u spiceprefix=X body=vss m=1 b=0}
C {lab_pin.sym} 1400 470 0 0 {name=lRdrive_0 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1400 530 0 0 {name=lRdrive_1 sig_type=std_logic lab=gate}
T {40 kohm, with Cdrive delays the strong path past the gate's rise} 1340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 500 0 0 {name=Cdrive model=cap_cmim w=4.5u l=4.5u spiceprefix=X m=1}
C {lab_pin.sym} 1800 470 0 0 {name=lCdrive_0 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1800 530 0 0 {name=lCdrive_1 sig_type=std_logic lab=top}
T {30 fF, to the top plate, which it follows in track, so it draws nothing from the boost capacitor} 1740 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=Mtransfer model=sg13_lv_pmos w=6u l=0.13u ng=3 spiceprefix=X m=1}
C {lab_pin.sym} 2220 530 0 1 {name=lMtransfer_0 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2180 500 0 0 {name=lMtransfer_1 sig_type=std_logic lab=control}
C {lab_pin.sym} 2220 470 0 1 {name=lMtransfer_2 sig_type=std_logic lab=top}
C {lab_pin.sym} 2220 500 0 1 {name=lMtransfer_3 sig_type=std_logic lab=top}
T {keeps the gate on the top plate} 2140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 750 0 0 {name=Mrelease model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 220 720 0 1 {name=lMrelease_0 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 180 750 0 0 {name=lMrelease_1 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 780 0 1 {name=lMrelease_2 sig_type=std_logic lab=control}
C {lab_pin.sym} 220 750 0 1 {name=lMrelease_3 sig_type=std_logic lab=vss}
T {clamps control to avdd while open} 140 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 750 0 0 {name=Ccouple model=cap_cmim w=3.2u l=3.2u spiceprefix=X m=1}
C {lab_pin.sym} 600 720 0 0 {name=lCcouple_0 sig_type=std_logic lab=control}
C {lab_pin.sym} 600 780 0 0 {name=lCcouple_1 sig_type=std_logic lab=bottom}
T {15 fF, control follows the bottom plate while closed} 540 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 750 0 0 {name=Rdelay model=rppd w=0.5u l=75u spiceprefix=X body=vss m=1 b=0}
C {lab_pin.sym} 1000 720 0 0 {name=lRdelay_0 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 1000 780 0 0 {name=lRdelay_1 sig_type=std_logic lab=clkb}
T {40 kohm} 940 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 750 0 0 {name=Cdelay model=cap_cmim w=7.8u l=7.8u spiceprefix=X m=1}
C {lab_pin.sym} 1400 720 0 0 {name=lCdelay_0 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 1400 780 0 0 {name=lCdelay_1 sig_type=std_logic lab=vss}
T {90 fF, pulse near 3 ns keeps control on the bottom plate until the drawn switch's gate has risen at slow} 1340 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 750 0 0 {name=Mpulse_clock model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1820 720 0 1 {name=lMpulse_clock_0 sig_type=std_logic lab=control}
C {lab_pin.sym} 1780 750 0 0 {name=lMpulse_clock_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1820 780 0 1 {name=lMpulse_clock_2 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1820 750 0 1 {name=lMpulse_clock_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 750 0 0 {name=Mpulse_delay model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2220 720 0 1 {name=lMpulse_delay_0 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 2180 750 0 0 {name=lMpulse_delay_1 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 2220 780 0 1 {name=lMpulse_delay_2 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 2220 750 0 1 {name=lMpulse_delay_3 sig_type=std_logic lab=vss}
T {control on the bottom plate until the delayed clkb falls} 2140 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=Mswitch model=sg13_lv_nmos w=24u l=0.13u ng=12 spiceprefix=X m=1}
C {lab_pin.sym} 220 970 0 1 {name=lMswitch_0 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 1000 0 0 {name=lMswitch_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 1030 0 1 {name=lMswitch_2 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 1000 0 1 {name=lMswitch_3 sig_type=std_logic lab=vss}
T {Ron below 100 ohm at ss, 0.8 V} 140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mprotect model=sg13_lv_nmos w=9u l=0.13u ng=3 spiceprefix=X m=1}
C {lab_pin.sym} 620 970 0 1 {name=lMprotect_0 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 1000 0 0 {name=lMprotect_1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 620 1030 0 1 {name=lMprotect_2 sig_type=std_logic lab=middle}
C {lab_pin.sym} 620 1000 0 1 {name=lMprotect_3 sig_type=std_logic lab=vss}
T {keeps the boosted gate off the discharge device, wide enough that middle stays up at ff, -40 C} 540 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=Mdrive_release model=sg13_lv_nmos w=0.5u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1020 970 0 1 {name=lMdrive_release_0 sig_type=std_logic lab=drive}
C {lab_pin.sym} 980 1000 0 0 {name=lMdrive_release_1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 1030 0 1 {name=lMdrive_release_2 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1020 1000 0 1 {name=lMdrive_release_3 sig_type=std_logic lab=vss}
T {takes the strong path off with the gate as the hold starts} 940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=Mdischarge model=sg13_lv_nmos w=1.08u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 970 0 1 {name=lMdischarge_0 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1380 1000 0 0 {name=lMdischarge_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1420 1030 0 1 {name=lMdischarge_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1000 0 1 {name=lMdischarge_3 sig_type=std_logic lab=vss}
T {gate falls no faster than the bottom plate} 1340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=Cmiddle model=cap_cmim w=3.65u l=3.65u spiceprefix=X m=1}
C {lab_pin.sym} 1800 970 0 0 {name=lCmiddle_0 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1800 1030 0 0 {name=lCmiddle_1 sig_type=std_logic lab=vss}
T {20 fF, holds middle above vss as clkb falls} 1740 1050 0 0 0.2 0.2 {}
