v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 200 {}
T {@symname} -40 205 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
B 5 117.5 -2.5 122.5 2.5 {name=bp dir=inout}
L 4 120 0 100 0 {}
T {bp} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=bn dir=inout}
L 4 120 20 100 20 {}
T {bn} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=xp dir=inout}
L 4 120 40 100 40 {}
T {xp} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=xn dir=inout}
L 4 120 60 100 60 {}
T {xn} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=outp dir=inout}
L 4 120 80 100 80 {}
T {outp} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=outn dir=inout}
L 4 120 100 100 100 {}
T {outn} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=vcmi dir=inout}
L 4 120 120 100 120 {}
T {vcmi} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=vcm dir=inout}
L 4 120 140 100 140 {}
T {vcm} 95 134 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=p1e dir=in}
L 4 -120 0 -100 0 {}
T {p1e} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=p1eb dir=in}
L 4 -120 20 -100 20 {}
T {p1eb} -95 14 0 0 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=avdd dir=inout}
L 4 120 160 100 160 {}
T {avdd} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=vss dir=inout}
L 4 120 180 100 180 {}
T {vss} 95 174 0 1 0.2 0.2 {}
