v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 80 {}
T {@symname} -40 85 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=outp dir=in}
L 4 -120 0 -100 0 {}
T {outp} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=outn dir=in}
L 4 -120 20 -100 20 {}
T {outn} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vcm dir=in}
L 4 -120 40 -100 40 {}
T {vcm} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=cmc dir=out}
L 4 120 0 100 0 {}
T {cmc} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vbn dir=in}
L 4 -120 60 -100 60 {}
T {vbn} -95 54 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=avdd dir=inout}
L 4 120 20 100 20 {}
T {avdd} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
L 4 120 40 100 40 {}
T {vss} 95 34 0 1 0.2 0.2 {}
