furlock start-up from dead supplies, held outputs from ready on against an already started run

.include $ROOT/spice/sha.spice
* the operating point does not converge at reltol=1e-5, so the step limit carries the accuracy
.options method=gear reltol=1e-4 maxord=2 rshunt=1e12

* supplies ramp from zero over 200 ns in the first run and are up from the start in the second
.param started = 0
.param ramp = {started > 0.5 ? 1p : 200n}
vavdd avsource 0 pwl(0 {started*vdd} {ramp} {vdd})
ravdd avsource avdd 0.5
vdvdd dvsource 0 pwl(0 {started*dvdd} {ramp} {dvdd})
rdvdd dvsource dvdd 0.5
iref avdd iref 20u
rref avdd iref 10meg
vvcm vcmsource 0 pwl(0 {started*0.6} {ramp} 0.6)
rvcm vcmsource vcm 1k

* clock from the dvdd domain, high for track
vclockunit clockunit 0 pulse(1 0 25n 100p 100p 24.9n 50n)
bclock clocksource 0 v = v(clockunit)*v(dvsource)
rclock clocksource clk 50

* run registered on the rising edge at 400 ns, four cycles after the slowest corner is in range
vrununit rununit 0 pwl(0 0 {started > 0.5 ? 0 : 400.2n} {started} {started > 0.5 ? 1p : 400.3n} 1)
brun runsource 0 v = v(rununit)*v(dvsource)
rrun runsource run 50

* constant input of 0.35 V differential
vinp inpsource 0 pwl(0 {started*0.775} {ramp} 0.775)
vinn innsource 0 pwl(0 {started*0.425} {ramp} 0.425)
rinp inpsource vinp 50
rinn innsource vinn 50

xdut vinp vinn voutp voutn clk run iref vcm avdd dvdd 0 sha
xloadp voutp 0 cap_cmim w=25.8u l=25.8u
xloadn voutn 0 cap_cmim w=25.8u l=25.8u

* floating plates start empty on dead supplies and at their track-phase charge when started
* The switched-capacitor cmfb holds no dc level. Its control node starts at the refresh
* reference, read from an operating point below, and the outputs at vcm, which is the charge
* it converges to, so the first samples are settled.
.param cmc_start = 0
.ic v(xdut.cmc)={started*cmc_start} v(voutp)={started*0.6} v(voutn)={started*0.6}
.ic v(xdut.xinp.top)={started*(0.775+0.9*vdd)} v(xdut.xinp.n1)={started*1.8*vdd} v(xdut.xinp.n2)={started*vdd}
.ic v(xdut.xinn.top)={started*(0.425+0.9*vdd)} v(xdut.xinn.n1)={started*1.8*vdd} v(xdut.xinn.n2)={started*vdd}
.ic v(xdut.xflipp.top)={started*vdd} v(xdut.xflipp.n1)={started*vdd} v(xdut.xflipp.n2)={started*1.8*vdd}
.ic v(xdut.xflipn.top)={started*vdd} v(xdut.xflipn.n1)={started*vdd} v(xdut.xflipn.n2)={started*1.8*vdd}

* the phase generator's p1-p2 loop latches, so its operating point starts from the track state
.nodeset v(xdut.xclock.track)={started*dvdd} v(xdut.xclock.hold)=0 v(xdut.xclock.runl)={started*dvdd} v(xdut.p1)={started*dvdd} v(xdut.p2)=0

.control
save v(voutp) v(voutn) v(avdd) v(avsource) v(xdut.p1) v(vinp) v(vinn)
+ v(xdut.xinp.gate) v(xdut.xinp.top) v(xdut.xinn.gate) v(xdut.xinn.top)
+ v(xdut.xflipp.gate) v(xdut.xflipp.top) v(xdut.xflipn.gate) v(xdut.xflipn.top)
tran 50p 2300n 0 50p

* supplies in range and the input switch's drive in the init cycles
meas tran in_range when v(avsource)=1.0799 rise=1
let vout = v(voutp) - v(voutn)
let drive = v(xdut.xinp.gate) - v(vinp)
meas tran init_drive min drive from=310n to=320n
meas tran init_supply find v(avdd) at=315n
let init_vgs_ratio = init_drive/init_supply

* junctions of the transfer devices over the whole ramp
let forward_inp = v(xdut.xinp.gate) - v(xdut.xinp.top)
let forward_inn = v(xdut.xinn.gate) - v(xdut.xinn.top)
let forward_flipp = v(xdut.xflipp.gate) - v(xdut.xflipp.top)
let forward_flipn = v(xdut.xflipn.gate) - v(xdut.xflipn.top)
meas tran fw1 max forward_inp
meas tran fw2 max forward_inn
meas tran fw3 max forward_flipp
meas tran fw4 max forward_flipn
let ramp_forward = max(max(fw1, fw2), max(fw3, fw4))
let ramp_well_forward_v = ramp_forward > 0 ? ramp_forward : 0

* held outputs at the rising clock edges from ready (1200 ns) to 40 cycles after in range
let held = vector(21)
let index = 0
while index < 21
  let edge = 1200n + 50n*index
  meas tran sample find vout at=$&edge
  let held[index] = sample
  let index = index + 1
end
let first_ready = held[0]
let last_held = held[20]
echo "in_range_ns = $&in_range"
echo "init_vgs_ratio = $&init_vgs_ratio"
echo "ramp_well_forward_v = $&ramp_well_forward_v"
echo "first_ready_v = $&first_ready"
echo "last_held_v = $&last_held"

* settling profile for the design notes
let cycle = 0
while cycle < 44
  let edge = 100n + 50n*cycle
  meas tran profile find vout at=$&edge
  echo "profile $&edge $&profile"
  let cycle = cycle + 1
end

* reference: the same circuit started with its supplies up, read after four cycles
alterparam started = 1
reset
op
let refresh_level = v(xdut.xota.cmref)
set cmc_level = $&refresh_level
alterparam cmc_start = $cmc_level
reset
save v(voutp) v(voutn)
tran 50p 200.5n 0 50p
let vout = v(voutp) - v(voutn)
meas tran reference find vout at=200n

let start_error_mv = 1000*vecmax(abs(tran1.held - reference))
echo "reference_v = $&reference"
echo "start_error_mv = $&start_error_mv"
.endc
.end
