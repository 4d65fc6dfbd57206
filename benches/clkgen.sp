clock generator phases, gaps and run changes

* supply and inputs
vdvdd dvdd 0 {dvdd}
vclk clksource 0 pulse(0 {dvdd} 1n 100p 100p 24.9n 50n)
rclk clksource clk 50

* run edges
* Run changes once mid-track and once mid-hold, then once a cycle at 0.30 to 1.65 ns
* after the falling clock edge, so at least two changes land inside the p1 to p2 gap
* wherever process, supply and temperature put it. clkgen_gaps.py counts them.
.param tmidrise = 88.5n
.param tmidfall = 188.5n
.param tsyncrise = 751.15n
vrun runsource 0 pwl(0 0 {tmidrise} 0 {tmidrise + 100p} {dvdd}
+ {tmidfall} {dvdd} {tmidfall + 100p} 0
+ {226.05n + 0.30n} 0 {226.05n + 0.30n + 100p} {dvdd}
+ {276.05n + 0.45n} {dvdd} {276.05n + 0.45n + 100p} 0
+ {326.05n + 0.60n} 0 {326.05n + 0.60n + 100p} {dvdd}
+ {376.05n + 0.75n} {dvdd} {376.05n + 0.75n + 100p} 0
+ {426.05n + 0.90n} 0 {426.05n + 0.90n + 100p} {dvdd}
+ {476.05n + 1.05n} {dvdd} {476.05n + 1.05n + 100p} 0
+ {526.05n + 1.20n} 0 {526.05n + 1.20n + 100p} {dvdd}
+ {576.05n + 1.35n} {dvdd} {576.05n + 1.35n + 100p} 0
+ {626.05n + 1.50n} 0 {626.05n + 1.50n + 100p} {dvdd}
+ {676.05n + 1.65n} {dvdd} {676.05n + 1.65n + 100p} 0
+ {tsyncrise} 0 {tsyncrise + 100p} {dvdd})
rrun runsource run 50

xclkgen clk run p1e p1eb p1 p1b p2 p2b dvdd 0 clkgen

* The p1 and p2 loop is a latch while both nor gates are enabled, and gmin
* stepping stalls there, so the operating point starts from the clk-low state.
.nodeset v(xclkgen.runl)=0 v(xclkgen.track)=0 v(xclkgen.hold)={dvdd} v(p1)=0 v(p2)={dvdd}

* next-stage loads
xlp1e p1e 0 cap_cmim w=16.33u l=16.33u
xlp1eb p1eb 0 cap_cmim w=16.33u l=16.33u
xlp1 p1 0 cap_cmim w=14.2u l=14.2u
xlp1b p1b 0 cap_cmim w=14.2u l=14.2u
xlp2 p2 0 cap_cmim w=14.2u l=14.2u
xlp2b p2b 0 cap_cmim w=14.2u l=14.2u

.save v(dvdd) v(clk) v(run) v(p1e) v(p1eb) v(p1) v(p1b) v(p2) v(p2b) i(vdvdd)

.control
tran 5p 905n 0 20p
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(dvdd) v(clk) v(run) v(p1e) v(p1eb) v(p1) v(p1b) v(p2) v(p2b) i(vdvdd)
.endc
.end
