furlock hold settling, full-scale steps of both polarities with tenfold holds

.include $ROOT/spice/sha.spice
* The operating point does not converge at reltol=1e-5, so the 50 ps step limit carries the
* accuracy. rshunt gives the bootstrap nodes, which leak only femtoamperes at -40 C, a dc level,
* and at 1e12 ohm the operating point at slow fails.
.options method=gear reltol=1e-4 maxord=2 rshunt=1e11

* supplies and references
vavdd avsource 0 {vdd}
ravdd avsource avdd 0.5
vdvdd dvsource 0 {dvdd}
rdvdd dvsource dvdd 0.5
iref avdd iref 20u
rref avdd iref 10meg
vvcm vcmsource 0 0.6
rvcm vcmsource vcm 1k
vrun run 0 {dvdd}

* clock, high for track; the hold of the cycles starting at 150 ns and 425 ns lasts 250 ns
vclock clocksource 0 pwl(0 {dvdd} 25n {dvdd} 25.1n 0 50n 0 50.1n {dvdd} 75n {dvdd} 75.1n 0
+ 100n 0 100.1n {dvdd} 125n {dvdd} 125.1n 0 150n 0 150.1n {dvdd} 175n {dvdd} 175.1n 0
+ 425n 0 425.1n {dvdd} 450n {dvdd} 450.1n 0)
rclock clocksource clk 50

* input: -fs, +fs sampled at 175 ns, -fs sampled at 450 ns
vinp inpsource 0 pwl(0 0.4 130n 0.4 130.1n 0.8 300n 0.8 300.1n 0.4)
vinn innsource 0 pwl(0 0.8 130n 0.8 130.1n 0.4 300n 0.4 300.1n 0.8)
rinp inpsource vinp 50
rinn innsource vinn 50

xdut vinp vinn voutp voutn clk run iref vcm avdd dvdd 0 sha
xloadp voutp 0 cap_cmim w=25.8u l=25.8u
xloadn voutn 0 cap_cmim w=25.8u l=25.8u

* floating plates start at their track-phase charge, because no dc path defines them
* The switched-capacitor cmfb holds no dc level. Its control node starts at the refresh
* reference, read from an operating point below, and the outputs at vcm, which is the charge
* it converges to, so the first samples are settled.
.param cmc_start = 0
.ic v(xdut.cmc)={cmc_start} v(voutp)={0.6} v(voutn)={0.6}
.ic v(xdut.xinp.top)={0.4+0.9*vdd} v(xdut.xinp.n1)={1.8*vdd} v(xdut.xinp.n2)={vdd}
.ic v(xdut.xinn.top)={0.8+0.9*vdd} v(xdut.xinn.n1)={1.8*vdd} v(xdut.xinn.n2)={vdd}
.ic v(xdut.xflipp.top)={vdd} v(xdut.xflipp.n1)={vdd} v(xdut.xflipp.n2)={1.8*vdd}
.ic v(xdut.xflipn.top)={vdd} v(xdut.xflipn.n1)={vdd} v(xdut.xflipn.n2)={1.8*vdd}

* the phase generator's p1-p2 loop latches, so its operating point starts from the track state
.nodeset v(xdut.xclock.track)={dvdd} v(xdut.xclock.hold)=0 v(xdut.xclock.runl)={dvdd} v(xdut.p1)={dvdd} v(xdut.p2)=0

.control
op
let refresh_level = v(xdut.xota.cmref)
set cmc_level = $&refresh_level
alterparam cmc_start = $cmc_level
reset
save v(voutp) v(voutn) v(vcm) i(vavdd) i(vdvdd) v(avsource) v(dvsource) v(xdut.cmc)
+ v(xdut.p2) v(xdut.xota.fp) v(xdut.xota.fn)
tran 50p 700n 0 50p

let vout = v(voutp) - v(voutn)
wrdata hold_wave.txt vout
meas tran rise_normal find vout at=200n
meas tran rise_long find vout at=425n
meas tran fall_normal find vout at=475n
meas tran fall_long find vout at=700n
let supply_power = -(i(vavdd)*v(avsource) + i(vdvdd)*v(dvsource))
meas tran average_power avg supply_power from=50n to=150n

let settle_rise = 1000*abs(rise_normal - rise_long)
let settle_fall = 1000*abs(fall_normal - fall_long)
let settle_error_mv = max(settle_rise, settle_fall)
let sample_rise = 1000*abs(rise_long - 0.4)
let sample_fall = 1000*abs(fall_long + 0.4)
let sample_error_mv = max(sample_rise, sample_fall)
let power_mw = 1000*average_power

* output common mode against vcm at the same samples
let cm_error = 0.5*(v(voutp) + v(voutn)) - v(vcm)
meas tran cm_rise_normal find cm_error at=200n
meas tran cm_rise_long find cm_error at=425n
meas tran cm_fall_normal find cm_error at=475n
meas tran cm_fall_long find cm_error at=700n
let cm_rise = max(abs(cm_rise_normal), abs(cm_rise_long))
let cm_fall = max(abs(cm_fall_normal), abs(cm_fall_long))
let held_cm_error_mv = 1000*max(cm_rise, cm_fall)

* folding nodes against their level at the end of each tenfold hold, from the p2 rise on
* Each measure starts at -1, because a failed one keeps its old value.
let p2_drive = v(xdut.p2) - 0.5*v(dvsource)
let p2_rise_first = -1
let p2_rise_second = -1
meas tran p2_rise_first when p2_drive=0 rise=1 td=175n
meas tran p2_rise_second when p2_drive=0 rise=1 td=450n
let fp_end_rise = -1
let fn_end_rise = -1
let fp_end_fall = -1
let fn_end_fall = -1
meas tran fp_end_rise find v(xdut.xota.fp) at=425n
meas tran fn_end_rise find v(xdut.xota.fn) at=425n
meas tran fp_end_fall find v(xdut.xota.fp) at=700n
meas tran fn_end_fall find v(xdut.xota.fn) at=700n
let fp_swing_rise = abs(v(xdut.xota.fp) - fp_end_rise)
let fn_swing_rise = abs(v(xdut.xota.fn) - fn_end_rise)
let fp_swing_fall = abs(v(xdut.xota.fp) - fp_end_fall)
let fn_swing_fall = abs(v(xdut.xota.fn) - fn_end_fall)
let fp_peak_rise = -1
let fn_peak_rise = -1
let fp_peak_fall = -1
let fn_peak_fall = -1
meas tran fp_peak_rise max fp_swing_rise from=$&p2_rise_first to=425n
meas tran fn_peak_rise max fn_swing_rise from=$&p2_rise_first to=425n
meas tran fp_peak_fall max fp_swing_fall from=$&p2_rise_second to=700n
meas tran fn_peak_fall max fn_swing_fall from=$&p2_rise_second to=700n
let fold_found = (p2_rise_first gt 175n) + (p2_rise_second gt 450n)
let fold_found = fold_found + (fp_end_rise gt 0) + (fn_end_rise gt 0) + (fp_end_fall gt 0) + (fn_end_fall gt 0)
let fold_found = fold_found + (fp_peak_rise ge 0) + (fn_peak_rise ge 0) + (fp_peak_fall ge 0) + (fn_peak_fall ge 0)
let fold_rise = max(fp_peak_rise, fn_peak_rise)
let fold_fall = max(fp_peak_fall, fn_peak_fall)
let fold_excursion_mv = 1000*max(fold_rise, fold_fall)

echo "held_rise_normal_v = $&rise_normal"
echo "held_rise_long_v = $&rise_long"
echo "held_fall_normal_v = $&fall_normal"
echo "held_fall_long_v = $&fall_long"
echo "settle_error_mv = $&settle_error_mv"
echo "sample_error_mv = $&sample_error_mv"
echo "power_mw = $&power_mw"
echo "cmc_start_v = $cmc_level"
echo "held_cm_error_mv = $&held_cm_error_mv"
if fold_found = 10
  echo "fold_excursion_mv = $&fold_excursion_mv"
else
  echo "error: $&fold_found of 10 folding-node measures found"
end
.endc
.end
