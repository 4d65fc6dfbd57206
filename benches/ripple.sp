furlock supply ripple, 30 mVpp at 1 MHz on avdd against the settled output before it

.include $ROOT/spice/sha.spice
* The operating point does not converge at reltol=1e-5, so the step limit carries the accuracy.
* Held samples at slow moved by less than 1 uV between 50 ps and 100 ps limits, so 100 ps is used.
* rshunt gives the bootstrap nodes, which leak only femtoamperes at -40 C, a dc level.
.options method=gear reltol=1e-4 maxord=2 rshunt=1e12

* the ripple stays inside 1.08 to 1.32 V at the pins, so its mean sits 16 mV inside a corner at
* the range's end, which leaves room for the drop across the supply resistance
.param mean = {min(max(vdd, 1.096), 1.304)}
vavdd avsource 0 dc {mean} sin({mean} 0.015 1meg 350n)
ravdd avsource avdd 0.5
vdvdd dvsource 0 {dvdd}
rdvdd dvsource dvdd 0.5
iref avdd iref 20u
rref avdd iref 10meg
vvcm vcmsource 0 0.6
rvcm vcmsource vcm 1k
vrun run 0 {dvdd}

vclock clocksource 0 pulse({dvdd} 0 25n 100p 100p 24.9n 50n)
rclock clocksource clk 50

* zero input for the offset, then 0.35 V differential from the sample at 175 ns
vinp inpsource 0 pwl(0 0.6 155n 0.6 155.1n 0.775)
vinn innsource 0 pwl(0 0.6 155n 0.6 155.1n 0.425)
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
.ic v(xdut.xinp.top)={0.6+0.9*mean} v(xdut.xinp.n1)={1.8*mean} v(xdut.xinp.n2)={mean}
.ic v(xdut.xinn.top)={0.6+0.9*mean} v(xdut.xinn.n1)={1.8*mean} v(xdut.xinn.n2)={mean}
.ic v(xdut.xflipp.top)={mean} v(xdut.xflipp.n1)={mean} v(xdut.xflipp.n2)={1.8*mean}
.ic v(xdut.xflipn.top)={mean} v(xdut.xflipn.n1)={mean} v(xdut.xflipn.n2)={1.8*mean}
* the phase generator's p1-p2 loop latches, so its operating point starts from the track state
.nodeset v(xdut.xclock.track)={dvdd} v(xdut.xclock.hold)=0 v(xdut.xclock.runl)={dvdd} v(xdut.p1)={dvdd} v(xdut.p2)=0

.control
op
let refresh_level = v(xdut.xota.cmref)
set cmc_level = $&refresh_level
alterparam cmc_start = $cmc_level
reset
save v(voutp) v(voutn) v(avdd)
tran 50p 1350.5n 0 100p
let vout = v(voutp) - v(voutn)

* offset from the zero-input sample, reference from three settled samples
meas tran zero find vout at=150n
meas tran settled1 find vout at=250n
meas tran settled2 find vout at=300n
meas tran settled3 find vout at=350n
let reference = settled3
let spread = max(max(abs(settled1 - settled3), abs(settled2 - settled3)), abs(settled1 - settled2))

* every held output over one full ripple period
let held = vector(20)
let index = 0
while index < 20
  let edge = 400n + 50n*index
  meas tran sample find vout at=$&edge
  let held[index] = sample
  let index = index + 1
end
meas tran supply_low min v(avdd) from=350n to=1350n
meas tran supply_high max v(avdd) from=350n to=1350n

let offset_mv = 1000*zero
let reference_spread_uv = 1e6*spread
let deviation_mv = 1000*vecmax(abs(held - reference))
echo "offset_mv = $&offset_mv"
echo "reference_v = $&reference"
echo "reference_spread_uv = $&reference_spread_uv"
echo "supply_low_v = $&supply_low"
echo "supply_high_v = $&supply_high"
echo "deviation_mv = $&deviation_mv"
.endc
.end
