v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 220 {}
T {@symname} -40 225 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=xp dir=in}
L 4 -120 0 -100 0 {}
T {xp} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=xn dir=in}
L 4 -120 20 -100 20 {}
T {xn} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=out}
L 4 120 0 100 0 {}
T {outp} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
L 4 120 20 100 20 {}
T {outn} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=p1 dir=in}
L 4 -120 40 -100 40 {}
T {p1} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=p1b dir=in}
L 4 -120 60 -100 60 {}
T {p1b} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=p2 dir=in}
L 4 -120 80 -100 80 {}
T {p2} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=p2b dir=in}
L 4 -120 100 -100 100 {}
T {p2b} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vcm dir=in}
L 4 -120 120 -100 120 {}
T {vcm} -95 114 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=cmc dir=inout}
L 4 120 40 100 40 {}
T {cmc} 95 34 0 1 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=vbp dir=in}
L 4 -120 140 -100 140 {}
T {vbp} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=vbn dir=in}
L 4 -120 160 -100 160 {}
T {vbn} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=vcp dir=in}
L 4 -120 180 -100 180 {}
T {vcp} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=vcn dir=in}
L 4 -120 200 -100 200 {}
T {vcn} -95 194 0 0 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=avdd dir=inout}
L 4 120 60 100 60 {}
T {avdd} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=vss dir=inout}
L 4 120 80 100 80 {}
T {vss} 95 74 0 1 0.2 0.2 {}
