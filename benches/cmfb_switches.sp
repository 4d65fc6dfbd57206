on-resistance of the cmfb refresh and share switches in place, from the channel conductance

vavdd avdd 0 {vdd}
iref avdd iref 20u
rref avdd iref 10meg
vvcm vcmsource 0 0.6
rvcm vcmsource vcm 1k

* refresh phase first, share phase by alter of vshare
vdvdd dvdd 0 {dvdd}
vshare share 0 0
bp1 p1 0 v = (1 - v(share))*v(dvdd)
bp1b p1b 0 v = v(share)*v(dvdd)
bp2 p2 0 v = v(share)*v(dvdd)
bp2b p2b 0 v = (1 - v(share))*v(dvdd)

xbias iref vcmi vbp vbn vcp vcn avdd 0 bias
xota xp xn outp outn p1 p1b p2 p2b vcm cmc vbp vbn vcp vcn avdd 0 ota
lxp vcmi xp 1e12
lxn vcmi xn 1e12
bservo servo 0 v = v(vbn) + 0.4*tanh(300*(0.5*(v(outp)+v(outn)) - v(vcm)))
lservo servo cmc 1e12
xclp outp 0 cap_cmim w=25.8u l=25.8u
xcln outn 0 cap_cmim w=25.8u l=25.8u

.control
op
let refresh_vcm_p = 1/(@n.xota.xmra1n.nsg13_lv_nmos[gds] + @n.xota.xmra1p.nsg13_lv_pmos[gds])
let refresh_vcm_n = 1/(@n.xota.xmra2n.nsg13_lv_nmos[gds] + @n.xota.xmra2p.nsg13_lv_pmos[gds])
let refresh_vbn_p = 1/@n.xota.xmrb1n.nsg13_lv_nmos[gds]
let refresh_vbn_n = 1/@n.xota.xmrb2n.nsg13_lv_nmos[gds]
let ron_refresh_ohm = max(max(refresh_vcm_p, refresh_vcm_n), max(refresh_vbn_p, refresh_vbn_n))
echo "ron_refresh_ohm = $&ron_refresh_ohm"

alter vshare dc=1
op
let share_out_p = 1/(@n.xota.xmsa1n.nsg13_lv_nmos[gds] + @n.xota.xmsa1p.nsg13_lv_pmos[gds])
let share_out_n = 1/(@n.xota.xmsa2n.nsg13_lv_nmos[gds] + @n.xota.xmsa2p.nsg13_lv_pmos[gds])
let share_cmc_p = 1/@n.xota.xmsb1n.nsg13_lv_nmos[gds]
let share_cmc_n = 1/@n.xota.xmsb2n.nsg13_lv_nmos[gds]
let ron_share_ohm = max(max(share_out_p, share_out_n), max(share_cmc_p, share_cmc_n))
echo "ron_share_ohm = $&ron_share_ohm"
.endc
.end
