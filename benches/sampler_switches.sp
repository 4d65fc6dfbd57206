on-resistance of the top-plate switches and the output reset switch

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* switches closed, each carrying a small test current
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
save v(xp) v(xn) v(outp)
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
.endc
.end
