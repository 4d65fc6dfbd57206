furlock hold transient for the model, full-scale samples of both polarities at the normal hold

.include $ROOT/spice/sha.spice
* The operating point does not converge at reltol=1e-5, so the 50 ps step limit carries the
* accuracy. rshunt gives the bootstrap nodes, which leak only femtoamperes at -40 C, a dc level.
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

* clock, high for track, falling at 25, 75, 125, 175 and 225 ns
vclock clocksource 0 pulse({dvdd} 0 25n 100p 100p 24.9n 50n)
rclock clocksource clk 50

* input: -fs sampled up to 125 ns, +fs sampled at 175 ns, -fs at 225 ns
vinp inpsource 0 pwl(0 0.4 130n 0.4 130.1n 0.8 180n 0.8 180.1n 0.4)
vinn innsource 0 pwl(0 0.8 130n 0.8 130.1n 0.4 180n 0.4 180.1n 0.8)
rinp inpsource vinp 50
rinn innsource vinn 50

* the model bench puts the probes vcasn_p and vcasn_n between the NMOS cascodes and the folding nodes
xdut vinp vinn voutp voutn clk run iref vcm avdd dvdd 0 sha
xloadp voutp 0 cap_cmim w=25.8u l=25.8u
xloadn voutn 0 cap_cmim w=25.8u l=25.8u

* floating plates start at their track-phase charge, as in the hold bench
.param cmc_start = 0
.ic v(xdut.cmc)={cmc_start} v(voutp)={0.6} v(voutn)={0.6}
.ic v(xdut.xinp.top)={0.4+0.9*vdd} v(xdut.xinp.n1)={1.8*vdd} v(xdut.xinp.n2)={vdd}
.ic v(xdut.xinn.top)={0.8+0.9*vdd} v(xdut.xinn.n1)={1.8*vdd} v(xdut.xinn.n2)={vdd}
.ic v(xdut.xflipp.top)={vdd} v(xdut.xflipp.n1)={vdd} v(xdut.xflipp.n2)={1.8*vdd}
.ic v(xdut.xflipn.top)={vdd} v(xdut.xflipn.n1)={vdd} v(xdut.xflipn.n2)={1.8*vdd}
.nodeset v(xdut.xclock.track)={dvdd} v(xdut.xclock.hold)=0 v(xdut.xclock.runl)={dvdd} v(xdut.p1)={dvdd} v(xdut.p2)=0
* the keeper's mirror and tail nodes start near their levels: without them Newton finds no
* operating point at slow, where the keeper closes a loop of very high gain on cmc
.nodeset v(xdut.xkeep.ks)={vdd-0.4} v(xdut.xkeep.kr)={vdd-0.4} v(xdut.xkeep.kd)=0.3 v(xdut.xkeep.ta)=0.2 v(xdut.xkeep.tb)=0.2

.control
op
let refresh_level = v(xdut.xota.cmref)
set cmc_level = $&refresh_level
alterparam cmc_start = $cmc_level
reset
save v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(xdut.bp) v(xdut.bn)
+ v(xdut.xflipp.gate) v(xdut.xflipn.gate) i(v.xdut.xota.vcasn_p) i(v.xdut.xota.vcasn_n)
tran 50p 250.5n 0 50p
set wr_singlescale
set wr_vecnames
wrdata model_hold.txt v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(xdut.bp) v(xdut.bn)
+ v(xdut.xflipp.gate) v(xdut.xflipn.gate)
wrdata cascode.txt i(v.xdut.xota.vcasn_p) i(v.xdut.xota.vcasn_n)
.endc
.end
