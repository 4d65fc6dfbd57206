* furlock sample-and-hold top level
.subckt sha vinp vinn voutp voutn clk run iref vcm avdd dvdd vss

* phases and bias
xclock clk run p1e p1eb p1 p1b p2 p2b dvdd vss clkgen
xbias iref vcmi vbp vbn vcp vcn avdd vss bias

* input switches
xinp vinp bp p1 p1b avdd vss bootstrap
xinn vinn bn p1 p1b avdd vss bootstrap

* sampling capacitors, top-plate and reset switches
xsampler bp bn xp xn voutp voutn vcmi vcm p1e p1eb avdd vss sampler

* amplifier
xota xp xn voutp voutn p1 p1b p2 p2b vcm cmc vbp vbn vcp vcn avdd vss ota

* common-mode keeper: a dc level for cmc while the clock rests
xkeep voutp voutn vcm cmc vbn avdd vss cmkeep

* flip switches
xflipp voutp bp p2 p2b avdd vss bootstrap
xflipn voutn bn p2 p2b avdd vss bootstrap
.ends sha
