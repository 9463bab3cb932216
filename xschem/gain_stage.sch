v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname nx=@nx base_w=@base_w base_l=@base_l collector_w=@collector_w collector_l=@collector_l damp_l=@damp_l feedback_l=@feedback_l block_w=@block_w block_l=@block_l"
template="name=x1 nx=4 base_w=1.21u base_l=1.21u collector_w=1.25u collector_l=1.25u damp_l=22.10u feedback_l=11.05u block_w=1.25u block_l=1.25u"
}
V {}
S {}
E {}
T {One emitter group at the current density of the bias mirror, emitter on port e} -420 -220 0 0 0.3 0.3 {}
T {Base trim: with the device and wire load it tunes the transformer secondary at b} -420 -190 0 0 0.25 0.25 {}
T {Collector trim in series with rppd: damps the next primary at c} -420 -165 0 0 0.25 0.25 {}
T {Series RC from c to port f: shunt feedback with f on b, a second collector damper with f on vss} -420 -140 0 0 0.25 0.25 {}
C {ipin.sym} -400 -80 0 0 {name=p1 lab=b
format="*+ nx=4 base_w=1.21u base_l=1.21u collector_w=1.25u collector_l=1.25u damp_l=22.10u feedback_l=11.05u block_w=1.25u block_l=1.25u
*.ipin @lab"}
C {iopin.sym} -400 -50 0 0 {name=p2 lab=c}
C {iopin.sym} -400 -20 0 0 {name=p4 lab=e}
C {iopin.sym} -400 10 0 0 {name=p5 lab=f}
C {iopin.sym} -400 40 0 0 {name=p3 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=\{nx\}}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=c}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=b}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=e}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1
model=cap_cmim
w=\{base_w\}
l=\{base_l\}
m=1
spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l5 lab=b}
C {lab_pin.sym} -200 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C3
model=cap_cmim
w=\{collector_w\}
l=\{collector_l\}
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=c}
C {lab_pin.sym} 200 30 0 0 {name=l10 lab=damp}
C {sg13g2_pr/rppd.sym} 200 120 0 0 {name=R1
w=2e-6
l=\{damp_l\}
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 90 0 0 {name=l11 lab=damp}
C {lab_pin.sym} 200 150 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C5
model=cap_cmim
w=\{block_w\}
l=\{block_l\}
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l15 lab=c}
C {lab_pin.sym} 0 -170 0 0 {name=l16 lab=fbk}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R2
w=1e-6
l=\{feedback_l\}
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l17 lab=fbk}
C {lab_pin.sym} 0 -70 0 0 {name=l18 lab=f}
