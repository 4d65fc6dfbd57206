.subckt clkgen clk run p1e p1eb p1 p1b p2 p2b dvdd vss
*@ in clk run
*@ out p1e p1eb p1 p1b p2 p2b

* clock input
Xckb ckb clk dvdd vss sg13g2_inv_2
Xck ck ckb dvdd vss sg13g2_inv_2

* non-overlap core
Xtrack track ckb p2late dvdd vss sg13g2_nor2_1 $ track only after p2 is down
Xhold1 hold ck p1lateb dvdd vss sg13g2_nor2_2 $ hold only after p1 is down
Xhold2 hold ck p1lateb dvdd vss sg13g2_nor2_2
Xp2late p2late p2 dvdd vss sg13g2_dlygate4sd2_1 $ p2 to p1 gap
Xp1late p1late p1 dvdd vss sg13g2_dlygate4sd2_1 $ p1 to p2 gap
Xp1lated p1lated p1late dvdd vss sg13g2_inv_1
Xp1lateb p1lateb p1lated dvdd vss sg13g2_inv_1

* run sampled while track is high
Xrun runl run track dvdd vss sg13g2_dlhq_1 $ closes as track falls, so run edges act on the next cycle only

* early and late track
Xtrackb trackb track dvdd vss sg13g2_inv_2
Xearly1 early trackb runl dvdd vss sg13g2_nand2_2 $ held high while run is low
Xearly2 early trackb runl dvdd vss sg13g2_nand2_2
Xtrackd1 trackd1 track dvdd vss sg13g2_dlygate4sd2_1 $ p1e to p1 lead
Xtrackd2 trackd2 trackd1 dvdd vss sg13g2_inv_1
Xtrackd3 trackd3 trackd2 dvdd vss sg13g2_inv_1
Xtrackdb trackdb trackd3 dvdd vss sg13g2_inv_1
Xtracklate tracklate track dvdd vss sg13g2_inv_1 $ weak, so p1 rises just after p1e
Xlate1 late tracklate trackdb dvdd vss sg13g2_nand2_2 $ rises with track, falls with the delayed copy
Xlate2 late tracklate trackdb dvdd vss sg13g2_nand2_2

* p1e driver
Xp1epre p1epre early dvdd vss sg13g2_inv_8 $ smaller than the complement rail so that both rails arrive together
Xp1eout1 p1e p1epre dvdd vss sg13g2_inv_16 $ 0.4 pF of top-plate and reset switches
Xp1eout2 p1e p1epre dvdd vss sg13g2_inv_16
Xp1ebmid p1ebmid early dvdd vss sg13g2_inv_4
Xp1ebpre p1ebpre p1ebmid dvdd vss sg13g2_inv_16
Xp1ebout1 p1eb p1ebpre dvdd vss sg13g2_inv_16
Xp1ebout2 p1eb p1ebpre dvdd vss sg13g2_inv_16
Xp1ealign p1ebpre p1epre dvdd vss sg13g2_inv_4 $ cross-coupled pair holds the rails in step
Xp1ebalign p1epre p1ebpre dvdd vss sg13g2_inv_4

* p1 driver
Xp1pre p1pre late dvdd vss sg13g2_inv_8
Xp1out1 p1 p1pre dvdd vss sg13g2_inv_16 $ 0.3 pF of input bootstraps and cmfb refresh
Xp1out2 p1 p1pre dvdd vss sg13g2_inv_16
Xp1bmid p1bmid late dvdd vss sg13g2_inv_4
Xp1bpre p1bpre p1bmid dvdd vss sg13g2_inv_16
Xp1bout1 p1b p1bpre dvdd vss sg13g2_inv_16
Xp1bout2 p1b p1bpre dvdd vss sg13g2_inv_16
Xp1align p1bpre p1pre dvdd vss sg13g2_inv_4
Xp1balign p1pre p1bpre dvdd vss sg13g2_inv_4

* p2 driver
Xp2pre p2pre hold dvdd vss sg13g2_inv_8
Xp2out1 p2 p2pre dvdd vss sg13g2_inv_16 $ 0.3 pF of flip bootstraps and cmfb share
Xp2out2 p2 p2pre dvdd vss sg13g2_inv_16
Xp2bmid p2bmid hold dvdd vss sg13g2_inv_4
Xp2bpre p2bpre p2bmid dvdd vss sg13g2_inv_16
Xp2bout1 p2b p2bpre dvdd vss sg13g2_inv_16
Xp2bout2 p2b p2bpre dvdd vss sg13g2_inv_16
Xp2align p2bpre p2pre dvdd vss sg13g2_inv_4
Xp2balign p2pre p2bpre dvdd vss sg13g2_inv_4

* wire loads
Cwp1e p1e vss cparasitic C=20f
Cwp1eb p1eb vss cparasitic C=20f
Cwp1 p1 vss cparasitic C=20f
Cwp1b p1b vss cparasitic C=20f
Cwp2 p2 vss cparasitic C=20f
Cwp2b p2b vss cparasitic C=20f
.ends
