ota open-loop gain at mid-swing

* rshunt gives the floating nodes of a mismatch sample a dc level, so the operating point converges
.options rshunt=1e10

* supplies and references
vavdd avdd 0 {vdd}
iref avdd iref 20u
rref avdd iref 10meg
vvcm vcmsource 0 0.6
rvcm vcmsource vcm 1k

* hold phase held static
vp1 p1 0 0
vp1b p1b 0 {dvdd}
vp2 p2 0 {dvdd}
vp2b p2b 0 0

xbias iref vcmi vbp vbn vcp vcn avdd 0 bias
xota xp xn outp outn p1 p1b p2 p2b vcm cmc vbp vbn vcp vcn avdd 0 ota

* inputs held at vcmi at dc, driven through the sampling capacitors at ac
* The differential servo moves the inputs apart until the outputs balance, so the gain is
* read at each mismatch sample's own operating point and not against a rail.
bdmservo dmservo 0 v = 10*(v(outp) - v(outn))
bxp xpservo 0 v = v(vcmi) + 0.5*v(dmservo)
bxn xnservo 0 v = v(vcmi) - 0.5*v(dmservo)
lxp xpservo xp 1e9
lxn xnservo xn 1e9
xcsp xp bp cap_cmim w=36.5u l=36.5u
xcsn xn bn cap_cmim w=36.5u l=36.5u
vinp bp 0 dc 0.6 ac 0.5
vinn bn 0 dc 0.6 ac -0.5

* output cm servo on the cmfb control node
bservo servo 0 v = v(vbn) + 0.4*tanh(300*(0.5*(v(outp)+v(outn)) - v(vcm)))
lservo servo cmc 1e9

* loads: the sampler's noise-bandwidth capacitors and the 1 pF output load
xcbp outp 0 cap_cmim w=25.8u l=25.8u
xcbn outn 0 cap_cmim w=25.8u l=25.8u
xclp outp 0 cap_cmim w=25.8u l=25.8u
xcln outn 0 cap_cmim w=25.8u l=25.8u

.control
op
let xcm_error = 1000*abs(0.5*(v(xp)+v(xn)) - v(vcmi))
let ocm_error = 1000*abs(0.5*(v(outp)+v(outn)) - v(vcm))
let odm_error = 1000*abs(v(outp) - v(outn))
let op_error_mv = max(max(xcm_error, ocm_error), odm_error)
echo "op_error_mv = $&op_error_mv"
print v(vcmi) v(vbp) v(vbn) v(vcp) v(vcn) v(cmc) v(outp) v(outn)
print v(xota.fp) v(xota.up) v(xota.ts) v(xota.gnp) v(xota.gpp) v(xota.bncm) v(xota.bpcm) v(xota.bnkp) v(xota.bphp)
print v(dmservo)
ac dec 20 1 10g
let gain = (v(outp)-v(outn))/(v(xp)-v(xn))
let gain_db = vdb(gain)
let gain_phase = 180/pi*cph(gain)
wrdata gain.txt gain_db gain_phase
meas ac dc_gain_db find vdb(gain) at=10
meas ac ugf_hz when vdb(gain)=0
meas ac phase_ugf find gain_phase when gain_db=0
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
