v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 140 {}
T {@symname} -40 145 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=iref dir=in}
L 4 -120 0 -100 0 {}
T {iref} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vcmi dir=out}
L 4 120 0 100 0 {}
T {vcmi} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vbp dir=out}
L 4 120 20 100 20 {}
T {vbp} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vbn dir=out}
L 4 120 40 100 40 {}
T {vbn} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vcp dir=out}
L 4 120 60 100 60 {}
T {vcp} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=vcn dir=out}
L 4 120 80 100 80 {}
T {vcn} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=avdd dir=inout}
L 4 120 100 100 100 {}
T {avdd} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=vss dir=inout}
L 4 120 120 100 120 {}
T {vss} 95 114 0 1 0.2 0.2 {}
