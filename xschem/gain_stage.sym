v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname nx=@nx base_w=@base_w base_l=@base_l collector_w=@collector_w collector_l=@collector_l damp_l=@damp_l"
template="name=x1 nx=2 base_w=3.3u base_l=3.3u collector_w=4.2u collector_l=4.2u damp_l=1.85u"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 40 -20 60 -20 {}
L 4 0 40 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=b dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=c dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -35 -35 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {nx=@nx} -35 10 0 0 0.15 0.15 {}
T {b} -55 -15 0 0 0.2 0.2 {}
T {c} 45 -35 0 0 0.2 0.2 {}
T {vss} 5 45 0 0 0.2 0.2 {}
