sequencer flow netlist at transistor level, run and ready edges after reset

vdvdd dvdd 0 {dvdd}

* clock high for track, rising edges at 25 ns + k 50 ns
vclk clksource 0 pulse(0 {dvdd} 24.95n 100p 100p 24.9n 50n)
rclk clksource clk 50

* released in track after the edge at 125 ns, asserted in hold at 1165 ns, released after 1175 ns
vrst rstsource 0 pwl(0 0 135n 0 135.1n {dvdd} 1165n {dvdd} 1165.1n 0 1185n 0 1185.1n {dvdd})
rrst rstsource rst_n 50

xdut clk rst_n run ready dvdd 0 sequencer

* clock generator's run latch and a like load on ready
xlrun run 0 cap_cmim w=3.6u l=3.6u
xlready ready 0 cap_cmim w=3.6u l=3.6u

* the default options stop with timestep too small at 150 ns
.options method=gear reltol=1e-4

.save v(clk) v(rst_n) v(run) v(ready)
.tran 1n 1450n

.meas tran run_rise when v(run)={dvdd/2} rise=1
.meas tran ready_rise when v(ready)={dvdd/2} rise=1
.meas tran run_fall when v(run)={dvdd/2} fall=1
.meas tran ready_fall when v(ready)={dvdd/2} fall=1
.meas tran run_again when v(run)={dvdd/2} rise=2
.meas tran run_edge param='floor((run_rise - 125n)/50n)'
.meas tran ready_edge param='floor((ready_rise - 125n)/50n)'
.meas tran run_drop_ns param='(run_fall - 1165.05n)*1e9'
.meas tran ready_drop_ns param='(ready_fall - 1165.05n)*1e9'
.meas tran rerun_edge param='floor((run_again - 1175n)/50n)'
.end
