on-resistance of the sampling switches against their budgets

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

* top-plate switches and output reset, closed
Vp1e p1e 0 {dvdd}
Vp1eb p1eb 0 0
Vvcmi vcmi 0 0.25
Vvcm vcm 0 0.6
Vbottom bottom 0 0.6
Itop_p 0 xp 10u
Itop_n 0 xn 10u
Voutn outn 0 0.6
Ireset 0 outp 1u
xsampler bottom bottom xp xn outp outn vcmi vcm p1e p1eb avdd 0 sampler

.control
save v(a) v(b) v(return) v(xp) v(xn) v(outp)
op
let ron_top_p = (v(xp) - 0.25) / 10u
let ron_top_n = (v(xn) - 0.25) / 10u
let ron_top = ron_top_p
if ron_top_n > ron_top
  let ron_top = ron_top_n
end
let ron_reset = (v(outp) - 0.6) / 1u
echo "ron_top_ohm = $&ron_top"
echo "ron_reset_ohm = $&ron_reset"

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
