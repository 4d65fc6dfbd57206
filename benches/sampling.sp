furlock charge sampled from a full-scale 8.75 MHz sine with the clock running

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

* clock, high for track, falling at 25 ns and every 50 ns after
vclock clocksource 0 pulse({dvdd} 0 25n 100p 100p 24.9n 50n)
rclock clocksource clk 50

* input, 7 cycles in 16 samples, away from the 9.375 MHz record so that the
* squared samples change within a few cycles
vinp inpsource 0 sin(0.6 0.2 8.75meg)
vinn innsource 0 sin(0.6 -0.2 8.75meg)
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
save v(clk) v(xdut.p1e) v(inpsource) v(innsource) v(xdut.bp) v(xdut.bn) v(xdut.xp) v(xdut.xn)
tran 50p 580n 0 50p
set wr_singlescale
set wr_vecnames
wrdata sampling.txt v(clk) v(xdut.p1e) v(inpsource) v(innsource) v(xdut.bp) v(xdut.bn) v(xdut.xp) v(xdut.xn)
.endc
.end
