v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname nx=@nx base_w=@base_w base_l=@base_l collector_w=@collector_w collector_l=@collector_l damp_l=@damp_l feedback_l=@feedback_l block_w=@block_w block_l=@block_l"
template="name=x1 nx=4 base_w=1.21u base_l=1.21u collector_w=1.25u collector_l=1.25u damp_l=22.10u feedback_l=11.05u block_w=1.25u block_l=1.25u"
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
L 4 20 40 20 60 {}
L 4 -20 40 -20 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=b dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=c dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=e dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=f dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -35 -35 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {nx=@nx} -35 10 0 0 0.15 0.15 {}
T {b} -55 -15 0 0 0.2 0.2 {}
T {c} 45 -35 0 0 0.2 0.2 {}
T {vss} 2 45 0 0 0.15 0.15 {}
T {e} 22 45 0 0 0.15 0.15 {}
T {f} -18 45 0 0 0.15 0.15 {}
