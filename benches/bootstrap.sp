furlock bootstrapped switch stress, full-scale input steps arriving in hold and in track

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

* clock, high for track
vclock clocksource 0 pulse({dvdd} 0 25n 100p 100p 24.9n 50n)
rclock clocksource clk 50

* input steps (p side, n side mirrored); at fast p1 rises 0.63 ns after the clock
* and falls 0.52 ns after it
*   37.5n    up, in hold, so the switch turns on with 0.4 V across it
*   62n      down, mid-track
*   73n      up, late track
*   87.5n    down, in hold, so the switch turns on with -0.4 V across it
*   112n     up, mid-track
*   123n     down, late track
*   150.8n   up, just after the switch closes
*   200.8n   down, just after the switch closes
*   225.45n  up, as the switch opens
*   251.5n   down, as the boosted gate settles
*   301.5n   up, as the boosted gate settles
*   325.45n  down, as the switch opens
vinp inpsource 0 pwl(0 0.4 37.5n 0.4 37.6n 0.8 62n 0.8 62.1n 0.4 73n 0.4 73.1n 0.8
+ 87.5n 0.8 87.6n 0.4 112n 0.4 112.1n 0.8 123n 0.8 123.1n 0.4 150.8n 0.4 150.9n 0.8
+ 200.8n 0.8 200.9n 0.4 225.45n 0.4 225.55n 0.8 251.5n 0.8 251.6n 0.4 301.5n 0.4
+ 301.6n 0.8 325.45n 0.8 325.55n 0.4)
vinn innsource 0 pwl(0 0.8 37.5n 0.8 37.6n 0.4 62n 0.4 62.1n 0.8 73n 0.8 73.1n 0.4
+ 87.5n 0.4 87.6n 0.8 112n 0.8 112.1n 0.4 123n 0.4 123.1n 0.8 150.8n 0.8 150.9n 0.4
+ 200.8n 0.4 200.9n 0.8 225.45n 0.8 225.55n 0.4 251.5n 0.4 251.6n 0.8 301.5n 0.8
+ 301.6n 0.4 325.45n 0.4 325.55n 0.8)
rinp inpsource vinp 50
rinn innsource vinn 50

xdut vinp vinn voutp voutn clk run iref vcm avdd dvdd 0 sha
xloadp voutp 0 cap_cmim w=25.8u l=25.8u
xloadn voutn 0 cap_cmim w=25.8u l=25.8u

* floating plates start at their track-phase charge, as in the hold bench
.param cmc_start = {vdd > 1.3 ? 0.284 : vdd < 1.1 ? 0.430 : 0.354}
.ic v(xdut.cmc)={cmc_start} v(voutp)={0.6} v(voutn)={0.6}
.ic v(xdut.xinp.top)={0.4+0.9*vdd} v(xdut.xinp.n1)={1.8*vdd} v(xdut.xinp.n2)={vdd}
.ic v(xdut.xinn.top)={0.8+0.9*vdd} v(xdut.xinn.n1)={1.8*vdd} v(xdut.xinn.n2)={vdd}
.ic v(xdut.xflipp.top)={vdd} v(xdut.xflipp.n1)={vdd} v(xdut.xflipp.n2)={1.8*vdd}
.ic v(xdut.xflipn.top)={vdd} v(xdut.xflipn.n1)={vdd} v(xdut.xflipn.n2)={1.8*vdd}
.nodeset v(xdut.xclock.track)={dvdd} v(xdut.xclock.hold)=0 v(xdut.xclock.runl)={dvdd} v(xdut.p1)={dvdd} v(xdut.p2)=0

.control
* every node of the four switches, and the input source for the gate drive
save v(inpsource) v(vinp) v(vinn) v(voutp) v(voutn) v(avdd) v(xdut.bp) v(xdut.bn) v(xdut.p1) v(xdut.p1b)
+ v(xdut.p2) v(xdut.p2b) v(xdut.xinp.n1) v(xdut.xinp.n2) v(xdut.xinp.top)
+ v(xdut.xinp.bottom) v(xdut.xinp.gate) v(xdut.xinp.control) v(xdut.xinp.middle)
+ v(xdut.xinp.delayed) v(xdut.xinp.pulse) v(xdut.xinp.drive) v(xdut.xinn.n1) v(xdut.xinn.n2) v(xdut.xinn.top)
+ v(xdut.xinn.bottom) v(xdut.xinn.gate) v(xdut.xinn.control) v(xdut.xinn.middle)
+ v(xdut.xinn.delayed) v(xdut.xinn.pulse) v(xdut.xinn.drive) v(xdut.xflipp.n1) v(xdut.xflipp.n2)
+ v(xdut.xflipp.top) v(xdut.xflipp.bottom) v(xdut.xflipp.gate) v(xdut.xflipp.control)
+ v(xdut.xflipp.middle) v(xdut.xflipp.delayed) v(xdut.xflipp.pulse) v(xdut.xflipp.drive) v(xdut.xflipn.n1)
+ v(xdut.xflipn.n2) v(xdut.xflipn.top) v(xdut.xflipn.bottom) v(xdut.xflipn.gate)
+ v(xdut.xflipn.control) v(xdut.xflipn.middle) v(xdut.xflipn.delayed) v(xdut.xflipn.pulse) v(xdut.xflipn.drive)
tran 50p 330n 0 50p
set wr_singlescale
set wr_vecnames
wrdata stress.txt v(inpsource) v(vinp) v(vinn) v(voutp) v(voutn) v(avdd) v(xdut.bp) v(xdut.bn) v(xdut.p1) v(xdut.p1b)
+ v(xdut.p2) v(xdut.p2b) v(xdut.xinp.n1) v(xdut.xinp.n2) v(xdut.xinp.top)
+ v(xdut.xinp.bottom) v(xdut.xinp.gate) v(xdut.xinp.control) v(xdut.xinp.middle)
+ v(xdut.xinp.delayed) v(xdut.xinp.pulse) v(xdut.xinp.drive) v(xdut.xinn.n1) v(xdut.xinn.n2) v(xdut.xinn.top)
+ v(xdut.xinn.bottom) v(xdut.xinn.gate) v(xdut.xinn.control) v(xdut.xinn.middle)
+ v(xdut.xinn.delayed) v(xdut.xinn.pulse) v(xdut.xinn.drive) v(xdut.xflipp.n1) v(xdut.xflipp.n2)
+ v(xdut.xflipp.top) v(xdut.xflipp.bottom) v(xdut.xflipp.gate) v(xdut.xflipp.control)
+ v(xdut.xflipp.middle) v(xdut.xflipp.delayed) v(xdut.xflipp.pulse) v(xdut.xflipp.drive) v(xdut.xflipn.n1)
+ v(xdut.xflipn.n2) v(xdut.xflipn.top) v(xdut.xflipn.bottom) v(xdut.xflipn.gate)
+ v(xdut.xflipn.control) v(xdut.xflipn.middle) v(xdut.xflipn.delayed) v(xdut.xflipn.pulse) v(xdut.xflipn.drive)
.endc
.end
