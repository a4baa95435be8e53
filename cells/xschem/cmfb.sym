v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=outp dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=outn dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcm dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vbcm dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=vcn dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=cmo dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=clamp dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=vdd dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} -40 -130 0 0 0.2 0.2 {}
T {outp} -75 -87 0 0 0.15 0.15 {}
T {outn} -75 -47 0 0 0.15 0.15 {}
T {vcm} -75 -7 0 0 0.15 0.15 {}
T {vbcm} -75 33 0 0 0.15 0.15 {}
T {vcn} -75 73 0 0 0.15 0.15 {}
T {cmo} 45 -87 0 0 0.15 0.15 {}
T {vdd} 45 -47 0 0 0.15 0.15 {}
T {vss} 45 -7 0 0 0.15 0.15 {}
T {clamp} 45 33 0 0 0.15 0.15 {}
