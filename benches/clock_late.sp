furlock bootstrapped switch stress as the clock starts microseconds after the supplies

.include $ROOT/spice/sha.spice
.options method=gear reltol=1e-4 maxord=2 rshunt=1e12

* every node from 0 V and the supplies up over 1 us with the clock at rest at idle; the
* first clock edge comes 3 us after the ramp, when the empty boost capacitors' plates have
* drifted up
.param ramp = 1u
.param clock_start = 4u
vavdd avsource 0 pwl(0 0 {ramp} {vdd})
ravdd avsource avdd 0.5
vdvdd dvsource 0 pwl(0 0 {ramp} {dvdd})
rdvdd dvsource dvdd 0.5
iref avdd iref 20u
rref avdd iref 10meg
vvcm vcmsource 0 pwl(0 0 {ramp} 0.6)
rvcm vcmsource vcm 1k
brun run 0 v = v(dvsource)

* clock from the dvdd domain, high for track
.param idle = 0
vclockunit clockunit 0 pulse({idle} {1 - idle} {clock_start} 100p 100p 24.9n 50n)
bclock clocksource 0 v = v(clockunit)*v(dvsource)
rclock clocksource clk 50

* full-scale input, applied before the supplies
vinp inpsource 0 0.8
vinn innsource 0 0.4
rinp inpsource vinp 50
rinn innsource vinn 50

xdut vinp vinn voutp voutn clk run iref vcm avdd dvdd 0 sha
xloadp voutp 0 cap_cmim w=25.8u l=25.8u
xloadn voutn 0 cap_cmim w=25.8u l=25.8u

* The ramp and the wait move slowly, so the run takes steps of up to 2 ns there. From
* 10 ns before the first clock edge this source puts a breakpoint every 50 ps, which holds
* the steps to the 50 ps of the other start-up runs while the clock runs.
vgrid grid 0 pulse(0 1 {clock_start - 10n} 25p 25p 0 50p)
rgrid grid 0 1k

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

* four clock cycles after the wait, from rest low and from rest high
tran 50p 4.2u 0 2n uic
wrdata late_low.txt $nodes
alterparam idle = 1
reset
tran 50p 4.2u 0 2n uic
wrdata late_high.txt $nodes
.endc
.end
