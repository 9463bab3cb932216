v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 160 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdda dir=inout}
T {vdda} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
T {vss} -55 14 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
T {out} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=code4 dir=in}
T {code4} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=code3 dir=in}
T {code3} 55 34 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=code2 dir=in}
T {code2} 55 54 0 1 0.2 0.2 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=code1 dir=in}
T {code1} 55 74 0 1 0.2 0.2 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=code0 dir=in}
T {code0} 55 94 0 1 0.2 0.2 {}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=half dir=in}
T {half} 55 114 0 1 0.2 0.2 {}
T {@symname} -50 165 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
