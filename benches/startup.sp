furlock start-up from dead supplies, run and ready from the sequencer, held outputs from ready on

.include $ROOT/spice/sha.spice
* the operating point does not converge at reltol=1e-5, so the step limit carries the accuracy
.options method=gear reltol=1e-4 maxord=2 rshunt=1e12

* supplies ramp from zero over 200 ns
vavdd avsource 0 pwl(0 0 200n {vdd})
ravdd avsource avdd 0.5
vdvdd dvsource 0 pwl(0 0 200n {dvdd})
rdvdd dvsource dvdd 0.5
iref avdd iref 20u
rref avdd iref 10meg
vvcm vcmsource 0 pwl(0 0 200n 0.6)
rvcm vcmsource vcm 1k

* reset released as the analog supply reaches 1.08 V, asynchronous to the clock
.param release = {200n*1.08/vdd}
vresetunit resetunit 0 pwl(0 0 {release} 0 {release + 100p} 1)
breset resetsource 0 v = v(resetunit)*v(dvsource)
rreset resetsource rst_n 50

* clock from the dvdd domain, high for track
vclockunit clockunit 0 pulse(1 0 25n 100p 100p 24.9n 50n)
bclock clocksource 0 v = v(clockunit)*v(dvsource)
rclock clocksource clk 50

* constant input of 0.35 V differential
vinp inpsource 0 pwl(0 0 200n 0.775)
vinn innsource 0 pwl(0 0 200n 0.425)
rinp inpsource vinp 50
rinn innsource vinn 50

* The sequencer's routed netlist runs in Icarus through d_cosim, because at transistor level
* it more than doubled the cost of this deck. Kit inverters stand in for its input pins and
* drive run and ready. The bridges read clk and rst_n themselves, so that rst_n is read low
* while dvdd ramps.
xclockload clockload clk dvdd 0 sg13g2_inv_1
xresetload resetload rst_n dvdd 0 sg13g2_inv_1
* equal thresholds leave no unknown band, which the cell models would clock as x
.model logic_in adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd})
.model logic_out dac_bridge(out_low=0 out_high={dvdd} t_rise=100p t_fall=100p)
.model logic_invert d_inverter(rise_delay=1p fall_delay=1p)
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer_cosim.vvp"]
ainputs [clk rst_n] [clock_d reset_d] logic_in
asequencer [clock_d reset_d] [run_d ready_d] sequencer_logic
arun run_d runb_d logic_invert
aready ready_d readyb_d logic_invert
aoutputs [runb_d readyb_d] [runb readyb] logic_out
xrunout run runb dvdd 0 sg13g2_inv_1
xreadyout ready readyb dvdd 0 sg13g2_inv_1
xdut vinp vinn voutp voutn clk run iref vcm avdd dvdd 0 sha
xloadp voutp 0 cap_cmim w=25.8u l=25.8u
xloadn voutn 0 cap_cmim w=25.8u l=25.8u

* floating plates start empty on dead supplies
.ic v(xdut.cmc)=0 v(voutp)=0 v(voutn)=0
.ic v(xdut.xinp.top)=0 v(xdut.xinp.n1)=0 v(xdut.xinp.n2)=0
.ic v(xdut.xinn.top)=0 v(xdut.xinn.n1)=0 v(xdut.xinn.n2)=0
.ic v(xdut.xflipp.top)=0 v(xdut.xflipp.n1)=0 v(xdut.xflipp.n2)=0
.ic v(xdut.xflipn.top)=0 v(xdut.xflipn.n1)=0 v(xdut.xflipn.n2)=0

.control
save v(voutp) v(voutn) v(avdd) v(avsource) v(dvsource) v(run) v(ready) v(vinp) v(inpsource) v(innsource)
+ v(xdut.xinp.gate) v(xdut.xinp.top) v(xdut.xinn.gate) v(xdut.xinn.top)
+ v(xdut.xflipp.gate) v(xdut.xflipp.top) v(xdut.xflipn.gate) v(xdut.xflipn.top)
tran 50p 2400.5n 0 100p

* supplies in range, then run and ready from the sequencer
meas tran in_range when v(avsource)=1.0799 rise=1
meas tran logic_supply find v(dvsource) at=2400n
let threshold = 0.5*logic_supply
meas tran run_at when v(run)=$&threshold rise=1
meas tran ready_at when v(ready)=$&threshold rise=1
let run_cycles = (run_at - in_range)/50n
let ready_cycles = (ready_at - run_at)/50n

* input switch drive in the track phase of the cycle before run
let drive = v(xdut.xinp.gate) - v(vinp)
let init_from = run_at - 40n
let init_to = run_at - 30n
meas tran init_drive min drive from=$&init_from to=$&init_to
let init_time = run_at - 35n
meas tran init_supply find v(avdd) at=$&init_time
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

* reference: four settled held outputs after the judged window
let vout = v(voutp) - v(voutn)
let settled = vector(4)
let index = 0
while index < 4
  let edge = 2250n + 50n*index
  meas tran sample find vout at=$&edge
  let settled[index] = sample
  let index = index + 1
end
let reference = mean(settled)
let reference_spread_uv = 1e6*(vecmax(settled) - vecmin(settled))
meas tran input_p find v(inpsource) at=2400n
meas tran input_n find v(innsource) at=2400n
let reference_error_mv = 1000*abs(reference - (input_p - input_n))

* held outputs at the rising clock edges from the first after ready to 40 cycles after in range
let first_edge = 50n*ceil(ready_at/50n)
let last_edge = 50n*floor((in_range + 2000n)/50n)
let worst = 0
let edge = first_edge
while edge < last_edge + 1n
  meas tran sample find vout at=$&edge
  let deviation = abs(sample - reference)
  let worst = max(worst, deviation)
  let edge = edge + 50n
end
let start_error_mv = 1000*worst
let judged_cycles = (last_edge - first_edge)/50n + 1

echo "in_range_ns = $&in_range"
echo "run_cycles = $&run_cycles"
echo "ready_cycles = $&ready_cycles"
echo "judged_cycles = $&judged_cycles"
echo "init_vgs_ratio = $&init_vgs_ratio"
echo "ramp_well_forward_v = $&ramp_well_forward_v"
echo "reference_v = $&reference"
echo "reference_spread_uv = $&reference_spread_uv"
echo "reference_error_mv = $&reference_error_mv"
echo "start_error_mv = $&start_error_mv"

* settling profile for the design notes
let cycle = 0
while cycle < 48
  let edge = 50n + 50n*cycle
  meas tran profile find vout at=$&edge
  echo "profile $&edge $&profile"
  let cycle = cycle + 1
end
.endc
.end
