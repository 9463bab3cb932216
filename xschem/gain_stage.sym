v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname nx=@nx base_w=@base_w base_l=@base_l collector_w=@collector_w collector_l=@collector_l damp_l=@damp_l feedback_l=@feedback_l block_w=@block_w block_l=@block_l"
template="name=x1 nx=4 base_w=1.21u base_l=1.21u collector_w=7.98u collector_l=7.98u damp_l=11.90u feedback_l=5.20u block_w=19.19u block_l=19.19u"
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
