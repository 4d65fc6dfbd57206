bootstrapped switch stress, one side of the sampling path with an amplifier stand-in

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* phases: track high, p1e opens first, p2 after a gap
Vp1e p1e_src 0 pulse(0 {dvdd} 1.0n 100p 100p 24.2n 50n)
Vp1eb p1eb_src 0 pulse({dvdd} 0 1.0n 100p 100p 24.2n 50n)
Vp1 p1_src 0 pulse(0 {dvdd} 1.0n 100p 100p 24.4n 50n)
Vp1b p1b_src 0 pulse({dvdd} 0 1.0n 100p 100p 24.4n 50n)
Vp2 p2_src 0 pulse(0 {dvdd} 26.1n 100p 100p 24.2n 50n)
Vp2b p2b_src 0 pulse({dvdd} 0 26.1n 100p 100p 24.2n 50n)
Rp1e p1e_src p1e 100
Rp1eb p1eb_src p1eb 100
Rp1 p1_src p1 100
Rp1b p1b_src p1b 100
Rp2 p2_src p2 100
Rp2b p2b_src p2b 100

* input alternating between full scales, stepping in hold
Vin vin_src 0 pwl(0 0.8 30n 0.8 31n 0.4 80n 0.4 81n 0.8 130n 0.8 131n 0.4
+ 180n 0.4 181n 0.8 230n 0.8 231n 0.4 280n 0.4 281n 0.8)
Rin vin_src vin 50

* output amplifier stand-in: at vcm in track, the last sample in hold
Vota ota_src 0 pwl(0 0.6 26.1n 0.6 29n 0.8 51n 0.8 53n 0.6
+ 76.1n 0.6 79n 0.4 101n 0.4 103n 0.6 126.1n 0.6 129n 0.8 151n 0.8 153n 0.6
+ 176.1n 0.6 179n 0.4 201n 0.4 203n 0.6 226.1n 0.6 229n 0.8 251n 0.8 253n 0.6
+ 276.1n 0.6 279n 0.4)
Rota ota_src outp 500
Xload outp 0 cap_cmim w=25.8u l=25.8u
Vidle idle_src 0 0.6
Ridle_out idle_src outn 500
Ridle_in idle_src bn 50

* amplifier input and top-plate wiring
Xinput_p xp 0 cap_cmim w=16.4u l=16.4u
Xinput_n xn 0 cap_cmim w=16.4u l=16.4u

* references
Vvcm vcm_src 0 0.6
Rvcm vcm_src vcm 1k
Vvcmi vcmi_src 0 0.25
Rvcmi vcmi_src vcmi 1k

* sampling path
xin vin bp p1 p1b avdd 0 bootstrap
xflip outp bp p2 p2b avdd 0 bootstrap
xsampler bp bn xp xn outp outn vcmi vcm p1e p1eb avdd 0 sampler

.control
* the first period starts from the operating point with the boost and doubler
* capacitors uncharged, so stress.py judges from 50 ns on
save v(p1) v(vin) v(bp) v(outp) v(avdd)
+ v(xin.n1) v(xin.n2) v(xin.top) v(xin.bottom) v(xin.gate) v(xin.control) v(xin.middle) v(xin.delayed) v(xin.pulse) v(xin.drive)
+ v(xflip.n1) v(xflip.n2) v(xflip.top) v(xflip.bottom) v(xflip.gate) v(xflip.control) v(xflip.middle) v(xflip.delayed) v(xflip.pulse) v(xflip.drive)
+ v(p1b) v(p2) v(p2b)
tran 10p 300n
set wr_singlescale
set wr_vecnames
wrdata stress.txt v(p1) v(vin) v(bp) v(outp) v(avdd) v(p1b) v(p2) v(p2b)
+ v(xin.n1) v(xin.n2) v(xin.top) v(xin.bottom) v(xin.gate) v(xin.control) v(xin.middle) v(xin.delayed) v(xin.pulse) v(xin.drive)
+ v(xflip.n1) v(xflip.n2) v(xflip.top) v(xflip.bottom) v(xflip.gate) v(xflip.control) v(xflip.middle) v(xflip.delayed) v(xflip.pulse) v(xflip.drive)
.endc
.end
