furlock bootstrapped switch stress as the clock starts from rest and on a fast supply ramp

.include $ROOT/spice/sha.spice
.options method=gear reltol=1e-4 maxord=2 rshunt=1e12

* supplies settled, or ramped from zero over ramp
.param ramp = 0
.param start = {ramp > 0 ? 0 : vdd}
vavdd avsource 0 pwl(0 {start} {max(ramp, 1n)} {vdd})
ravdd avsource avdd 0.5
vdvdd dvsource 0 pwl(0 {start*dvdd/vdd} {max(ramp, 1n)} {dvdd})
rdvdd dvsource dvdd 0.5
iref avdd iref 20u
rref avdd iref 10meg
vvcm vcmsource 0 pwl(0 {start*0.6/vdd} {max(ramp, 1n)} 0.6)
rvcm vcmsource vcm 1k
brun run 0 v = v(dvsource)

* clock from the dvdd domain, high for track, at rest at idle until its first edge at clock_start
.param idle = 0
.param clock_start = 20n
vclockunit clockunit 0 pulse({idle} {1 - idle} {clock_start} 100p 100p 24.9n 50n)
bclock clocksource 0 v = v(clockunit)*v(dvsource)
rclock clocksource clk 50

* full-scale input, applied before the supplies where they ramp
vinp inpsource 0 0.8
vinn innsource 0 0.4
rinp inpsource vinp 50
rinn innsource vinn 50

xdut vinp vinn voutp voutn clk run iref vcm avdd dvdd 0 sha

* the start from rest low with the amplifier's CMFB node held, until t = 0, at the level
* that the operating point at rest high gives it
.param hold_cmc = 0
.param cmc_rest = 0
.if (hold_cmc == 1)
.ic v(xdut.cmc)={cmc_rest}
.endif
xloadp voutp 0 cap_cmim w=25.8u l=25.8u
xloadn voutn 0 cap_cmim w=25.8u l=25.8u

.control
set nodes = ( v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(avdd) v(xdut.cmc) v(xdut.bp) v(xdut.bn)
+ v(xdut.p1) v(xdut.p1b) v(xdut.p2) v(xdut.p2b) )
foreach switch xinp xinn xflipp xflipn
  foreach net n1 n2 top bottom gate control middle delayed pulse drive
    set nodes = ( $nodes v(xdut.{$switch}.{$net}) )
  end
end
save $nodes
set wr_singlescale
set wr_vecnames

* from the operating point with the clock at rest, low and then high; after the rest
* high the run holds six samples, so that the first can be read against the last
tran 50p 220n 0 50p
wrdata start_low.txt $nodes
alterparam idle = 1
reset
tran 50p 320n 0 50p
wrdata start_high.txt $nodes
let cmc_high = v(xdut.cmc)[0]
echo "cmc at rest high: $&cmc_high V"

* from rest low with the CMFB node at its rest-high level
alterparam idle = 0
alterparam hold_cmc = 1
alterparam cmc_rest = $&cmc_high
reset
tran 50p 220n 0 50p
wrdata start_low_cm.txt $nodes
alterparam hold_cmc = 0

* every node from 0 V, the supplies up in 20 ns, the clock running from t = 0
alterparam idle = 1
alterparam clock_start = 25n
alterparam ramp = 20n
reset
tran 50p 220n 0 50p uic
wrdata fast_ramp.txt $nodes
.endc
.end
