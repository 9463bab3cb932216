v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -500 0 1 {name=p1 lab=vdda}
C {iopin.sym} -560 -120 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 -160 0 0 {name=p3 lab=clk}
C {ipin.sym} -260 -240 0 0 {name=p4 lab=inp}
C {opin.sym} 920 290 0 0 {name=p5 lab=dec}
C {sg13g2_pr/rppd.sym} 640 -410 0 0 {name=Rtop
w=1e-6
l=27e-6
model=rppd
body=vss
spiceprefix=X
b=3
m=1}
C {sg13g2_pr/rppd.sym} 640 -210 0 0 {name=Rbot
w=1e-6
l=40.4e-6
model=rppd
body=vss
spiceprefix=X
b=4
m=1}
C {sg13g2_pr/cap_cmim.sym} 760 -210 0 0 {name=Cref
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -160 0 0 {name=Mtail
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -240 0 0 {name=Min1
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -240 0 1 {name=Min2
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -340 0 1 {name=Mn1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -340 0 0 {name=Mn2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -440 0 1 {name=Mp1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -440 0 0 {name=Mp2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -440 0 0 {name=Mpre1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -440 0 1 {name=Mpre2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -440 0 0 {name=Mpre3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -440 0 1 {name=Mpre4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 420 0 0 {name=Mba1n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 160 0 0 {name=Mba1p
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 420 0 0 {name=Mba2n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 160 0 0 {name=Mba2p
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 420 0 0 {name=Mbb1n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 160 0 0 {name=Mbb1p
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 420 0 0 {name=Mbb2n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 160 0 0 {name=Mbb2p
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 160 0 0 {name=Mla1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 160 0 1 {name=Mla2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 330 0 0 {name=Mla3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 420 0 1 {name=Mla4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 160 0 0 {name=Mlb1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 160 0 1 {name=Mlb2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 330 0 0 {name=Mlb3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 420 0 1 {name=Mlb4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 420 0 0 {name=Mon
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 160 0 0 {name=Mop
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -420 700 0 0 {name=Cw_clk model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -320 700 0 0 {name=Cw_inp model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -220 700 0 0 {name=Cw_ref model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -120 700 0 0 {name=Cw_tail model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -20 700 0 0 {name=Cw_di1 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 80 700 0 0 {name=Cw_di2 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 180 700 0 0 {name=Cw_outa model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 280 700 0 0 {name=Cw_outb model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 380 700 0 0 {name=Cw_seta model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 700 0 0 {name=Cw_setb model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 580 700 0 0 {name=Cw_q model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 680 700 0 0 {name=Cw_qb model=cparasitic C=1.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 780 700 0 0 {name=Cw_dec model=cparasitic C=5f spiceprefix=X}
T {StrongARM comparator with set-reset latch} -560 -680 0 0 0.5 0.5 {}
T {dec is high when inp is above ref. clk low resets outa, outb, di1 and di2 to vdda, clk high fires the tail.} -560 -630 0 0 0.25 0.25 {}
T {Wire loads are estimates until the cell is drawn.} -560 -600 0 0 0.25 0.25 {}
N -560 -500 800 -500 {lab=vdda}
N -560 -120 800 -120 {lab=vss}
T {Reset} -520 -560 0 0 0.3 0.3 {}
T {Regeneration} -160 -560 0 0 0.3 0.3 {}
T {Reset} 300 -560 0 0 0.3 0.3 {}
T {Threshold divider} 600 -560 0 0 0.3 0.3 {}
N -460 -440 -460 -500 {lab=vdda}
N -460 -410 -460 -290 {lab=di1}
N -460 -290 -160 -290 {lab=di1}
N -500 -440 -540 -440 {lab=clk}
C {lab_pin.sym} -540 -440 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -460 -290 0 0 {name=l2 sig_type=std_logic lab=di1}
T {clears di1 between decisions} -540 -390 0 0 0.2 0.2 {}
N -280 -440 -280 -500 {lab=vdda}
N -280 -410 -160 -410 {lab=outa}
N -320 -440 -360 -440 {lab=clk}
C {lab_pin.sym} -360 -440 0 0 {name=l3 sig_type=std_logic lab=clk}
T {resets outa within 1 ns} -360 -390 0 0 0.2 0.2 {}
N -160 -440 -160 -500 {lab=vdda}
N 160 -440 160 -500 {lab=vdda}
C {lab_pin.sym} -160 -340 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 -340 2 0 {name=l5 sig_type=std_logic lab=vss}
N -160 -410 -160 -370 {lab=outa}
N 160 -410 160 -370 {lab=outb}
N -120 -440 -120 -340 {lab=outb}
N 120 -440 120 -340 {lab=outa}
N -120 -400 160 -400 {lab=outb}
N -160 -380 120 -380 {lab=outa}
C {lab_pin.sym} -160 -380 0 0 {name=l6 sig_type=std_logic lab=outa}
C {lab_pin.sym} 160 -400 2 0 {name=l7 sig_type=std_logic lab=outb}
T {2u/0.13u on both latch pairs for strong regeneration} -110 -590 0 0 0.2 0.2 {}
C {lab_pin.sym} -160 -240 2 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 -240 0 0 {name=l9 sig_type=std_logic lab=vss}
N -160 -310 -160 -270 {lab=di1}
N 160 -310 160 -270 {lab=di2}
N -260 -240 -200 -240 {lab=inp}
T {input pair 1u/0.26u, small gate charge for low kickback} -400 -210 0 0 0.2 0.2 {}
N -160 -210 -160 -200 {lab=tail}
N -160 -200 160 -200 {lab=tail}
N 160 -210 160 -200 {lab=tail}
N 0 -200 0 -190 {lab=tail}
C {lab_pin.sym} -160 -200 0 0 {name=l10 sig_type=std_logic lab=tail}
N 0 -160 0 -120 {lab=vss}
N -100 -160 -40 -160 {lab=clk}
T {tail 2u/0.13u turns on fast and sets the decision time} 60 -180 0 0 0.2 0.2 {}
N 280 -440 280 -500 {lab=vdda}
N 280 -410 160 -410 {lab=outb}
N 320 -440 360 -440 {lab=clk}
C {lab_pin.sym} 360 -440 2 0 {name=l11 sig_type=std_logic lab=clk}
T {resets outb within 1 ns} 200 -390 0 0 0.2 0.2 {}
N 460 -440 460 -500 {lab=vdda}
N 460 -410 460 -290 {lab=di2}
N 460 -290 160 -290 {lab=di2}
N 500 -440 540 -440 {lab=clk}
C {lab_pin.sym} 540 -440 2 0 {name=l12 sig_type=std_logic lab=clk}
C {lab_pin.sym} 460 -290 2 0 {name=l13 sig_type=std_logic lab=di2}
T {clears di2 between decisions} 380 -390 0 0 0.2 0.2 {}
N 640 -440 640 -500 {lab=vdda}
N 640 -380 640 -240 {lab=ref}
N 640 -180 640 -120 {lab=vss}
N 760 -180 760 -120 {lab=vss}
N 200 -240 760 -240 {lab=ref}
C {lab_pin.sym} 560 -240 2 0 {name=l14 sig_type=std_logic lab=ref}
T {7/20 of 80k, 15 uA at 1.2 V} 680 -440 0 0 0.2 0.2 {}
T {13/20 of 80k, ref at 0.65 vdda} 560 -170 0 0 0.2 0.2 {}
T {1 pF holds ref within 2 mV of kickback} 690 -290 0 0 0.2 0.2 {}
T {Buffers} -480 40 0 0 0.3 0.3 {}
T {NAND to q} -140 40 0 0 0.3 0.3 {}
T {Buffers} 120 40 0 0 0.3 0.3 {}
T {NAND to qb} 460 40 0 0 0.3 0.3 {}
T {Output driver} 780 40 0 0 0.3 0.3 {}
N -480 100 880 100 {lab=vdda}
N -480 480 880 480 {lab=vss}
C {lab_pin.sym} -480 100 0 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -480 480 0 0 {name=l16 sig_type=std_logic lab=vss}
N -400 160 -400 100 {lab=vdda}
N -400 420 -400 480 {lab=vss}
N -400 190 -400 390 {lab=sa}
N -440 160 -440 420 {lab=outa}
N -480 290 -440 290 {lab=outa}
C {lab_pin.sym} -480 290 0 0 {name=l17 sig_type=std_logic lab=outa}
N -260 160 -260 100 {lab=vdda}
N -260 420 -260 480 {lab=vss}
N -260 190 -260 390 {lab=seta}
N -300 160 -300 420 {lab=sa}
N -400 290 -300 290 {lab=sa}
C {lab_pin.sym} -350 290 2 0 {name=l18 sig_type=std_logic lab=sa}
N -260 290 -140 290 {lab=seta}
C {lab_pin.sym} -220 290 2 0 {name=l19 sig_type=std_logic lab=seta}
T {first inverter: small equal load on outa and outb} -480 520 0 0 0.2 0.2 {}
T {second inverter: drives one NAND input} -480 545 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 330 2 0 {name=l20 sig_type=std_logic lab=vss}
N -100 160 -100 100 {lab=vdda}
N 0 160 0 100 {lab=vdda}
N -100 190 0 190 {lab=q}
N -100 190 -100 300 {lab=q}
N -100 360 -100 390 {lab=nla}
N -100 420 -100 480 {lab=vss}
N -140 160 -140 330 {lab=seta}
N 40 160 40 420 {lab=qb}
N -60 420 40 420 {lab=qb}
C {lab_pin.sym} 40 420 2 0 {name=l21 sig_type=std_logic lab=qb}
C {lab_pin.sym} -100 240 2 0 {name=l22 sig_type=std_logic lab=q}
C {lab_pin.sym} -100 375 0 0 {name=l23 sig_type=std_logic lab=nla}
N 200 160 200 100 {lab=vdda}
N 200 420 200 480 {lab=vss}
N 200 190 200 390 {lab=sb}
N 160 160 160 420 {lab=outb}
N 120 290 160 290 {lab=outb}
C {lab_pin.sym} 120 290 0 0 {name=l24 sig_type=std_logic lab=outb}
N 340 160 340 100 {lab=vdda}
N 340 420 340 480 {lab=vss}
N 340 190 340 390 {lab=setb}
N 300 160 300 420 {lab=sb}
N 200 290 300 290 {lab=sb}
C {lab_pin.sym} 250 290 2 0 {name=l25 sig_type=std_logic lab=sb}
N 340 290 460 290 {lab=setb}
C {lab_pin.sym} 380 290 2 0 {name=l26 sig_type=std_logic lab=setb}
C {lab_pin.sym} 500 330 2 0 {name=l27 sig_type=std_logic lab=vss}
N 500 160 500 100 {lab=vdda}
N 600 160 600 100 {lab=vdda}
N 500 190 600 190 {lab=qb}
N 500 190 500 300 {lab=qb}
N 500 360 500 390 {lab=nlb}
N 500 420 500 480 {lab=vss}
N 460 160 460 330 {lab=setb}
N 640 160 640 420 {lab=q}
N 540 420 640 420 {lab=q}
C {lab_pin.sym} 640 420 2 0 {name=l28 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 240 2 0 {name=l29 sig_type=std_logic lab=qb}
C {lab_pin.sym} 500 375 0 0 {name=l30 sig_type=std_logic lab=nlb}
T {NAND gates at standard-cell sizes, 1.12u and 0.74u} -140 520 0 0 0.2 0.2 {}
N 840 160 840 100 {lab=vdda}
N 840 420 840 480 {lab=vss}
N 840 190 840 390 {lab=dec}
N 800 160 800 420 {lab=qb}
N 760 290 800 290 {lab=qb}
C {lab_pin.sym} 760 290 0 0 {name=l31 sig_type=std_logic lab=qb}
N 840 290 920 290 {lab=dec}
T {drives the dec wire and one buffer} 720 520 0 0 0.2 0.2 {}
T {Estimated wire loads} -480 600 0 0 0.3 0.3 {}
N -480 760 880 760 {lab=vss}
C {lab_pin.sym} -480 760 0 0 {name=l32 sig_type=std_logic lab=vss}
N -420 640 -420 670 {lab=clk}
C {lab_pin.sym} -420 640 1 0 {name=l33 sig_type=std_logic lab=clk}
N -420 730 -420 760 {lab=vss}
N -320 640 -320 670 {lab=inp}
C {lab_pin.sym} -320 640 1 0 {name=l34 sig_type=std_logic lab=inp}
N -320 730 -320 760 {lab=vss}
N -220 640 -220 670 {lab=ref}
C {lab_pin.sym} -220 640 1 0 {name=l35 sig_type=std_logic lab=ref}
N -220 730 -220 760 {lab=vss}
N -120 640 -120 670 {lab=tail}
C {lab_pin.sym} -120 640 1 0 {name=l36 sig_type=std_logic lab=tail}
N -120 730 -120 760 {lab=vss}
N -20 640 -20 670 {lab=di1}
C {lab_pin.sym} -20 640 1 0 {name=l37 sig_type=std_logic lab=di1}
N -20 730 -20 760 {lab=vss}
N 80 640 80 670 {lab=di2}
C {lab_pin.sym} 80 640 1 0 {name=l38 sig_type=std_logic lab=di2}
N 80 730 80 760 {lab=vss}
N 180 640 180 670 {lab=outa}
C {lab_pin.sym} 180 640 1 0 {name=l39 sig_type=std_logic lab=outa}
N 180 730 180 760 {lab=vss}
N 280 640 280 670 {lab=outb}
C {lab_pin.sym} 280 640 1 0 {name=l40 sig_type=std_logic lab=outb}
N 280 730 280 760 {lab=vss}
N 380 640 380 670 {lab=seta}
C {lab_pin.sym} 380 640 1 0 {name=l41 sig_type=std_logic lab=seta}
N 380 730 380 760 {lab=vss}
N 480 640 480 670 {lab=setb}
C {lab_pin.sym} 480 640 1 0 {name=l42 sig_type=std_logic lab=setb}
N 480 730 480 760 {lab=vss}
N 580 640 580 670 {lab=q}
C {lab_pin.sym} 580 640 1 0 {name=l43 sig_type=std_logic lab=q}
N 580 730 580 760 {lab=vss}
N 680 640 680 670 {lab=qb}
C {lab_pin.sym} 680 640 1 0 {name=l44 sig_type=std_logic lab=qb}
N 680 730 680 760 {lab=vss}
N 780 640 780 670 {lab=dec}
C {lab_pin.sym} 780 640 1 0 {name=l45 sig_type=std_logic lab=dec}
N 780 730 780 760 {lab=vss}
