bootstrapped switch junctions and stress while the supplies ramp from zero

* supplies from zero over 200 ns
Vavdd avdd_src 0 pwl(0 0 200n {vdd})
Ravdd avdd_src avdd 0.5
Vdvdd dvdd_src 0 pwl(0 0 200n {dvdd})
Rdvdd dvdd_src dvdd 0.5

* phases on the ramping dvdd: track high, p1e opens first, p2 after a gap
Vp1e_unit p1e_unit 0 pulse(0 1 1.0n 100p 100p 24.2n 50n)
Vp1_unit p1_unit 0 pulse(0 1 1.0n 100p 100p 24.4n 50n)
Vp2_unit p2_unit 0 pulse(0 1 26.1n 100p 100p 24.2n 50n)
Bp1e p1e_src 0 v = v(dvdd)*v(p1e_unit)
Bp1eb p1eb_src 0 v = v(dvdd)*(1 - v(p1e_unit))
Bp1 p1_src 0 v = v(dvdd)*v(p1_unit)
Bp1b p1b_src 0 v = v(dvdd)*(1 - v(p1_unit))
Bp2 p2_src 0 v = v(dvdd)*v(p2_unit)
Bp2b p2b_src 0 v = v(dvdd)*(1 - v(p2_unit))
Rp1e p1e_src p1e 100
Rp1eb p1eb_src p1eb 100
Rp1 p1_src p1 100
Rp1b p1b_src p1b 100
Rp2 p2_src p2 100
Rp2b p2b_src p2b 100

* inputs held at full scale from the start
Vin vin_src 0 0.775
Rin vin_src vin 50
Vinn vinn_src 0 0.425
Rinn vinn_src bn 50

* output amplifier stand-in: at vcm in track, the sample in hold
Bota ota_src 0 v = 0.6 + 0.175*v(p2_unit)
Rota ota_src outp 500
Xload outp 0 cap_cmim w=25.8u l=25.8u
Votan otan_src 0 0.6
Rotan otan_src outn 500

* amplifier input and top-plate wiring
Xinput_p xp 0 cap_cmim w=16.4u l=16.4u
Xinput_n xn 0 cap_cmim w=16.4u l=16.4u

* references following the supply
Vvcm vcm_src 0 pwl(0 0 200n 0.6)
Rvcm vcm_src vcm 1k
Vvcmi vcmi_src 0 pwl(0 0 200n 0.25)
Rvcmi vcmi_src vcmi 1k

* sampling path
xin vin bp p1 p1b avdd 0 bootstrap
xflip outp bp p2 p2b avdd 0 bootstrap
xsampler bp bn xp xn outp outn vcmi vcm p1e p1eb avdd 0 sampler

.control
save v(p1) v(p1b) v(p2) v(p2b) v(vin) v(bp) v(outp) v(avdd)
+ v(xin.n1) v(xin.n2) v(xin.top) v(xin.bottom) v(xin.gate) v(xin.control) v(xin.middle) v(xin.delayed) v(xin.pulse) v(xin.drive)
+ v(xflip.n1) v(xflip.n2) v(xflip.top) v(xflip.bottom) v(xflip.gate) v(xflip.control) v(xflip.middle) v(xflip.delayed) v(xflip.pulse) v(xflip.drive)
* Every node starts at 0 V with the supplies off. The dead circuit has no operating point at slow,
* and ngspice's transient fallback would leave the floating plates at an arbitrary charge.
tran 10p 400n uic
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(p1) v(p1b) v(p2) v(p2b) v(vin) v(bp) v(outp) v(avdd)
+ v(xin.n1) v(xin.n2) v(xin.top) v(xin.bottom) v(xin.gate) v(xin.control) v(xin.middle) v(xin.delayed) v(xin.pulse) v(xin.drive)
+ v(xflip.n1) v(xflip.n2) v(xflip.top) v(xflip.bottom) v(xflip.gate) v(xflip.control) v(xflip.middle) v(xflip.delayed) v(xflip.pulse) v(xflip.drive)
.endc
.end
