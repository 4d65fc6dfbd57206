on-resistance of the bootstrapped switch over its input range

* the bootstrap plates leak only femtoamperes at -40 C, so rshunt gives them a dc level
.options rshunt=1e12

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* bootstrap on a running clock, one input level a cycle after three cycles for the
* clock doubler to pump up from the operating point
Vclk clk 0 pulse(0 {dvdd} 1n 100p 100p 24.4n 50n)
Vclkb clkb 0 pulse({dvdd} 0 1n 100p 100p 24.4n 50n)
Vlevel level 0 pwl(0 0.4 180n 0.4 181n 0.5 230n 0.5 231n 0.6 280n 0.6 281n 0.7
+ 330n 0.7 331n 0.8)
Vreturn return 0 pwl(0 0.2 180n 0.2 181n 0.3 230n 0.3 231n 0.4 280n 0.4 281n 0.5
+ 330n 0.5 331n 0.6)
Rsource level a 50
xswitch a b clk clkb avdd 0 bootstrap
Xsample b 0 cap_cmim w=36.5u l=36.5u
Rtest b return 20k

.control
save v(a) v(b) v(return)
tran 20p 376n
let ron = (v(a) - v(b)) * 20k / (v(b) - v(return))
let ron_worst = 0
let found = 0
foreach sample 175n 225n 275n 325n 375n
  let ron_at = -1
  meas tran ron_at find ron at=$sample
  if ron_at > 0
    let found = found + 1
    echo "bootstrap at $sample: $&ron_at ohm"
    if ron_at > ron_worst
      let ron_worst = ron_at
    end
  end
end
if found = 5
  echo "ron_bootstrap_ohm = $&ron_worst"
else
  echo "error: $&found of 5 bootstrap levels measured"
end
.endc
.end
