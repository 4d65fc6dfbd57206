furlock tracking of a full-scale 9.6875 MHz sine with the clock stopped in track

.include $ROOT/spice/sha.spice
.options method=gear reltol=1e-4 maxord=2 rshunt=1e12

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

* clock, three cycles to charge every bootstrap, then high (track) from 150 ns
vclock clocksource 0 pwl(0 {dvdd} 25n {dvdd} 25.1n 0 50n 0 50.1n {dvdd} 75n {dvdd} 75.1n 0
+ 100n 0 100.1n {dvdd} 125n {dvdd} 125.1n 0 150n 0 150.1n {dvdd})
rclock clocksource clk 50

* input, 31 cycles in 64 samples at 20 MS/s, read over two periods from 170 ns
vinp inpsource 0 sin(0.6 0.2 9.6875meg)
vinn innsource 0 sin(0.6 -0.2 9.6875meg)
rinp inpsource vinp 50
rinn innsource vinn 50

xdut vinp vinn voutp voutn clk run iref vcm avdd dvdd 0 sha
xloadp voutp 0 cap_cmim w=25.8u l=25.8u
xloadn voutn 0 cap_cmim w=25.8u l=25.8u

* floating plates start at their track-phase charge, as in the hold bench
.param cmc_start = 0
.ic v(xdut.cmc)={cmc_start} v(voutp)={0.6} v(voutn)={0.6}
.ic v(xdut.xinp.top)={0.6+0.9*vdd} v(xdut.xinp.n1)={1.8*vdd} v(xdut.xinp.n2)={vdd}
.ic v(xdut.xinn.top)={0.6+0.9*vdd} v(xdut.xinn.n1)={1.8*vdd} v(xdut.xinn.n2)={vdd}
.ic v(xdut.xflipp.top)={vdd} v(xdut.xflipp.n1)={vdd} v(xdut.xflipp.n2)={1.8*vdd}
.ic v(xdut.xflipn.top)={vdd} v(xdut.xflipn.n1)={vdd} v(xdut.xflipn.n2)={1.8*vdd}
.nodeset v(xdut.xclock.track)={dvdd} v(xdut.xclock.hold)=0 v(xdut.xclock.runl)={dvdd} v(xdut.p1)={dvdd} v(xdut.p2)=0

.control
op
let refresh_level = v(xdut.xota.cmref)
set cmc_level = $&refresh_level
alterparam cmc_start = $cmc_level
reset
save v(clk) v(inpsource) v(innsource) v(vinp) v(vinn) v(xdut.bp) v(xdut.bn) v(xdut.xp) v(xdut.xn)
+ v(xdut.xinp.gate) v(xdut.xinn.gate)
tran 25p 380n 0 25p
set wr_singlescale
set wr_vecnames
wrdata tracking.txt v(clk) v(inpsource) v(innsource) v(vinp) v(vinn) v(xdut.bp) v(xdut.bn) v(xdut.xp) v(xdut.xn)
+ v(xdut.xinp.gate) v(xdut.xinn.gate)
.endc
.end
