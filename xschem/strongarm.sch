v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 200 -1400 0 0 {name=Rtop
w=1e-6
l=27e-6
model=rppd
body=vss
spiceprefix=X
b=3
m=1}
N 200 -1430 200 -1450 {lab=vdda}
C {lab_pin.sym} 200 -1450 1 0 {name=l1 sig_type=std_logic lab=vdda}
N 200 -1370 200 -1350 {lab=ref}
C {lab_pin.sym} 200 -1350 3 0 {name=l2 sig_type=std_logic lab=ref}
T {7/20 of 80k, 15 uA at 1.2 V} 260 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -1400 0 0 {name=Rbot
w=1e-6
l=40.4e-6
model=rppd
body=vss
spiceprefix=X
b=4
m=1}
N 560 -1430 560 -1450 {lab=ref}
C {lab_pin.sym} 560 -1450 1 0 {name=l3 sig_type=std_logic lab=ref}
N 560 -1370 560 -1350 {lab=vss}
C {lab_pin.sym} 560 -1350 3 0 {name=l4 sig_type=std_logic lab=vss}
T {13/20 of 80k, ref at 0.65 vdda} 620 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 -1400 0 0 {name=Cref
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
N 920 -1430 920 -1450 {lab=ref}
C {lab_pin.sym} 920 -1450 1 0 {name=l5 sig_type=std_logic lab=ref}
N 920 -1370 920 -1350 {lab=vss}
C {lab_pin.sym} 920 -1350 3 0 {name=l6 sig_type=std_logic lab=vss}
T {1 pF holds ref within 2 mV of kickback} 980 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -1400 0 0 {name=Mtail
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1300 -1430 1300 -1450 {lab=tail}
C {lab_pin.sym} 1300 -1450 1 0 {name=l7 sig_type=std_logic lab=tail}
N 1260 -1400 1240 -1400 {lab=clk}
C {lab_pin.sym} 1240 -1400 0 0 {name=l8 sig_type=std_logic lab=clk}
N 1300 -1370 1300 -1350 {lab=vss}
C {lab_pin.sym} 1300 -1350 3 0 {name=l9 sig_type=std_logic lab=vss}
N 1300 -1400 1320 -1400 {lab=vss}
C {lab_pin.sym} 1320 -1400 2 0 {name=l10 sig_type=std_logic lab=vss}
T {fast turn-on, sets decision time} 1340 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -1400 0 0 {name=Min1
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1660 -1430 1660 -1450 {lab=di1}
C {lab_pin.sym} 1660 -1450 1 0 {name=l11 sig_type=std_logic lab=di1}
N 1620 -1400 1600 -1400 {lab=inp}
C {lab_pin.sym} 1600 -1400 0 0 {name=l12 sig_type=std_logic lab=inp}
N 1660 -1370 1660 -1350 {lab=tail}
C {lab_pin.sym} 1660 -1350 3 0 {name=l13 sig_type=std_logic lab=tail}
N 1660 -1400 1680 -1400 {lab=vss}
C {lab_pin.sym} 1680 -1400 2 0 {name=l14 sig_type=std_logic lab=vss}
T {small gate charge for low kickback} 1700 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1400 0 0 {name=Min2
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2020 -1430 2020 -1450 {lab=di2}
C {lab_pin.sym} 2020 -1450 1 0 {name=l15 sig_type=std_logic lab=di2}
N 1980 -1400 1960 -1400 {lab=ref}
C {lab_pin.sym} 1960 -1400 0 0 {name=l16 sig_type=std_logic lab=ref}
N 2020 -1370 2020 -1350 {lab=tail}
C {lab_pin.sym} 2020 -1350 3 0 {name=l17 sig_type=std_logic lab=tail}
N 2020 -1400 2040 -1400 {lab=vss}
C {lab_pin.sym} 2040 -1400 2 0 {name=l18 sig_type=std_logic lab=vss}
T {matches Min1} 2060 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1180 0 0 {name=Mn1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 220 -1210 220 -1230 {lab=outa}
C {lab_pin.sym} 220 -1230 1 0 {name=l19 sig_type=std_logic lab=outa}
N 180 -1180 160 -1180 {lab=outb}
C {lab_pin.sym} 160 -1180 0 0 {name=l20 sig_type=std_logic lab=outb}
N 220 -1150 220 -1130 {lab=di1}
C {lab_pin.sym} 220 -1130 3 0 {name=l21 sig_type=std_logic lab=di1}
N 220 -1180 240 -1180 {lab=vss}
C {lab_pin.sym} 240 -1180 2 0 {name=l22 sig_type=std_logic lab=vss}
T {strong regeneration} 260 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1180 0 0 {name=Mn2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 580 -1210 580 -1230 {lab=outb}
C {lab_pin.sym} 580 -1230 1 0 {name=l23 sig_type=std_logic lab=outb}
N 540 -1180 520 -1180 {lab=outa}
C {lab_pin.sym} 520 -1180 0 0 {name=l24 sig_type=std_logic lab=outa}
N 580 -1150 580 -1130 {lab=di2}
C {lab_pin.sym} 580 -1130 3 0 {name=l25 sig_type=std_logic lab=di2}
N 580 -1180 600 -1180 {lab=vss}
C {lab_pin.sym} 600 -1180 2 0 {name=l26 sig_type=std_logic lab=vss}
T {matches Mn1} 620 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -1180 0 0 {name=Mp1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 940 -1150 940 -1130 {lab=outa}
C {lab_pin.sym} 940 -1130 3 0 {name=l27 sig_type=std_logic lab=outa}
N 900 -1180 880 -1180 {lab=outb}
C {lab_pin.sym} 880 -1180 0 0 {name=l28 sig_type=std_logic lab=outb}
N 940 -1210 940 -1230 {lab=vdda}
C {lab_pin.sym} 940 -1230 1 0 {name=l29 sig_type=std_logic lab=vdda}
N 940 -1180 960 -1180 {lab=vdda}
C {lab_pin.sym} 960 -1180 2 0 {name=l30 sig_type=std_logic lab=vdda}
T {strong regeneration} 980 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -1180 0 0 {name=Mp2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1300 -1150 1300 -1130 {lab=outb}
C {lab_pin.sym} 1300 -1130 3 0 {name=l31 sig_type=std_logic lab=outb}
N 1260 -1180 1240 -1180 {lab=outa}
C {lab_pin.sym} 1240 -1180 0 0 {name=l32 sig_type=std_logic lab=outa}
N 1300 -1210 1300 -1230 {lab=vdda}
C {lab_pin.sym} 1300 -1230 1 0 {name=l33 sig_type=std_logic lab=vdda}
N 1300 -1180 1320 -1180 {lab=vdda}
C {lab_pin.sym} 1320 -1180 2 0 {name=l34 sig_type=std_logic lab=vdda}
T {matches Mp1} 1340 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -1180 0 0 {name=Mpre1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1660 -1150 1660 -1130 {lab=outa}
C {lab_pin.sym} 1660 -1130 3 0 {name=l35 sig_type=std_logic lab=outa}
N 1620 -1180 1600 -1180 {lab=clk}
C {lab_pin.sym} 1600 -1180 0 0 {name=l36 sig_type=std_logic lab=clk}
N 1660 -1210 1660 -1230 {lab=vdda}
C {lab_pin.sym} 1660 -1230 1 0 {name=l37 sig_type=std_logic lab=vdda}
N 1660 -1180 1680 -1180 {lab=vdda}
C {lab_pin.sym} 1680 -1180 2 0 {name=l38 sig_type=std_logic lab=vdda}
T {resets within 1 ns} 1700 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1180 0 0 {name=Mpre2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2020 -1150 2020 -1130 {lab=outb}
C {lab_pin.sym} 2020 -1130 3 0 {name=l39 sig_type=std_logic lab=outb}
N 1980 -1180 1960 -1180 {lab=clk}
C {lab_pin.sym} 1960 -1180 0 0 {name=l40 sig_type=std_logic lab=clk}
N 2020 -1210 2020 -1230 {lab=vdda}
C {lab_pin.sym} 2020 -1230 1 0 {name=l41 sig_type=std_logic lab=vdda}
N 2020 -1180 2040 -1180 {lab=vdda}
C {lab_pin.sym} 2040 -1180 2 0 {name=l42 sig_type=std_logic lab=vdda}
T {resets within 1 ns} 2060 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -960 0 0 {name=Mpre3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 220 -930 220 -910 {lab=di1}
C {lab_pin.sym} 220 -910 3 0 {name=l43 sig_type=std_logic lab=di1}
N 180 -960 160 -960 {lab=clk}
C {lab_pin.sym} 160 -960 0 0 {name=l44 sig_type=std_logic lab=clk}
N 220 -990 220 -1010 {lab=vdda}
C {lab_pin.sym} 220 -1010 1 0 {name=l45 sig_type=std_logic lab=vdda}
N 220 -960 240 -960 {lab=vdda}
C {lab_pin.sym} 240 -960 2 0 {name=l46 sig_type=std_logic lab=vdda}
T {clears di1 between decisions} 260 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -960 0 0 {name=Mpre4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 580 -930 580 -910 {lab=di2}
C {lab_pin.sym} 580 -910 3 0 {name=l47 sig_type=std_logic lab=di2}
N 540 -960 520 -960 {lab=clk}
C {lab_pin.sym} 520 -960 0 0 {name=l48 sig_type=std_logic lab=clk}
N 580 -990 580 -1010 {lab=vdda}
C {lab_pin.sym} 580 -1010 1 0 {name=l49 sig_type=std_logic lab=vdda}
N 580 -960 600 -960 {lab=vdda}
C {lab_pin.sym} 600 -960 2 0 {name=l50 sig_type=std_logic lab=vdda}
T {clears di2 between decisions} 620 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -960 0 0 {name=Mba1n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 940 -990 940 -1010 {lab=sa}
C {lab_pin.sym} 940 -1010 1 0 {name=l51 sig_type=std_logic lab=sa}
N 900 -960 880 -960 {lab=outa}
C {lab_pin.sym} 880 -960 0 0 {name=l52 sig_type=std_logic lab=outa}
N 940 -930 940 -910 {lab=vss}
C {lab_pin.sym} 940 -910 3 0 {name=l53 sig_type=std_logic lab=vss}
N 940 -960 960 -960 {lab=vss}
C {lab_pin.sym} 960 -960 2 0 {name=l54 sig_type=std_logic lab=vss}
T {small equal load on outa} 980 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -960 0 0 {name=Mba1p
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1300 -930 1300 -910 {lab=sa}
C {lab_pin.sym} 1300 -910 3 0 {name=l55 sig_type=std_logic lab=sa}
N 1260 -960 1240 -960 {lab=outa}
C {lab_pin.sym} 1240 -960 0 0 {name=l56 sig_type=std_logic lab=outa}
N 1300 -990 1300 -1010 {lab=vdda}
C {lab_pin.sym} 1300 -1010 1 0 {name=l57 sig_type=std_logic lab=vdda}
N 1300 -960 1320 -960 {lab=vdda}
C {lab_pin.sym} 1320 -960 2 0 {name=l58 sig_type=std_logic lab=vdda}
T {small equal load on outa} 1340 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -960 0 0 {name=Mba2n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1660 -990 1660 -1010 {lab=seta}
C {lab_pin.sym} 1660 -1010 1 0 {name=l59 sig_type=std_logic lab=seta}
N 1620 -960 1600 -960 {lab=sa}
C {lab_pin.sym} 1600 -960 0 0 {name=l60 sig_type=std_logic lab=sa}
N 1660 -930 1660 -910 {lab=vss}
C {lab_pin.sym} 1660 -910 3 0 {name=l61 sig_type=std_logic lab=vss}
N 1660 -960 1680 -960 {lab=vss}
C {lab_pin.sym} 1680 -960 2 0 {name=l62 sig_type=std_logic lab=vss}
T {drives one NAND input} 1700 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -960 0 0 {name=Mba2p
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2020 -930 2020 -910 {lab=seta}
C {lab_pin.sym} 2020 -910 3 0 {name=l63 sig_type=std_logic lab=seta}
N 1980 -960 1960 -960 {lab=sa}
C {lab_pin.sym} 1960 -960 0 0 {name=l64 sig_type=std_logic lab=sa}
N 2020 -990 2020 -1010 {lab=vdda}
C {lab_pin.sym} 2020 -1010 1 0 {name=l65 sig_type=std_logic lab=vdda}
N 2020 -960 2040 -960 {lab=vdda}
C {lab_pin.sym} 2040 -960 2 0 {name=l66 sig_type=std_logic lab=vdda}
T {drives one NAND input} 2060 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -740 0 0 {name=Mbb1n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 220 -770 220 -790 {lab=sb}
C {lab_pin.sym} 220 -790 1 0 {name=l67 sig_type=std_logic lab=sb}
N 180 -740 160 -740 {lab=outb}
C {lab_pin.sym} 160 -740 0 0 {name=l68 sig_type=std_logic lab=outb}
N 220 -710 220 -690 {lab=vss}
C {lab_pin.sym} 220 -690 3 0 {name=l69 sig_type=std_logic lab=vss}
N 220 -740 240 -740 {lab=vss}
C {lab_pin.sym} 240 -740 2 0 {name=l70 sig_type=std_logic lab=vss}
T {small equal load on outb} 260 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -740 0 0 {name=Mbb1p
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 580 -710 580 -690 {lab=sb}
C {lab_pin.sym} 580 -690 3 0 {name=l71 sig_type=std_logic lab=sb}
N 540 -740 520 -740 {lab=outb}
C {lab_pin.sym} 520 -740 0 0 {name=l72 sig_type=std_logic lab=outb}
N 580 -770 580 -790 {lab=vdda}
C {lab_pin.sym} 580 -790 1 0 {name=l73 sig_type=std_logic lab=vdda}
N 580 -740 600 -740 {lab=vdda}
C {lab_pin.sym} 600 -740 2 0 {name=l74 sig_type=std_logic lab=vdda}
T {small equal load on outb} 620 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -740 0 0 {name=Mbb2n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 940 -770 940 -790 {lab=setb}
C {lab_pin.sym} 940 -790 1 0 {name=l75 sig_type=std_logic lab=setb}
N 900 -740 880 -740 {lab=sb}
C {lab_pin.sym} 880 -740 0 0 {name=l76 sig_type=std_logic lab=sb}
N 940 -710 940 -690 {lab=vss}
C {lab_pin.sym} 940 -690 3 0 {name=l77 sig_type=std_logic lab=vss}
N 940 -740 960 -740 {lab=vss}
C {lab_pin.sym} 960 -740 2 0 {name=l78 sig_type=std_logic lab=vss}
T {drives one NAND input} 980 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -740 0 0 {name=Mbb2p
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1300 -710 1300 -690 {lab=setb}
C {lab_pin.sym} 1300 -690 3 0 {name=l79 sig_type=std_logic lab=setb}
N 1260 -740 1240 -740 {lab=sb}
C {lab_pin.sym} 1240 -740 0 0 {name=l80 sig_type=std_logic lab=sb}
N 1300 -770 1300 -790 {lab=vdda}
C {lab_pin.sym} 1300 -790 1 0 {name=l81 sig_type=std_logic lab=vdda}
N 1300 -740 1320 -740 {lab=vdda}
C {lab_pin.sym} 1320 -740 2 0 {name=l82 sig_type=std_logic lab=vdda}
T {drives one NAND input} 1340 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -740 0 0 {name=Mla1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1660 -710 1660 -690 {lab=q}
C {lab_pin.sym} 1660 -690 3 0 {name=l83 sig_type=std_logic lab=q}
N 1620 -740 1600 -740 {lab=seta}
C {lab_pin.sym} 1600 -740 0 0 {name=l84 sig_type=std_logic lab=seta}
N 1660 -770 1660 -790 {lab=vdda}
C {lab_pin.sym} 1660 -790 1 0 {name=l85 sig_type=std_logic lab=vdda}
N 1660 -740 1680 -740 {lab=vdda}
C {lab_pin.sym} 1680 -740 2 0 {name=l86 sig_type=std_logic lab=vdda}
T {standard-cell NAND sizes} 1700 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -740 0 0 {name=Mla2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2020 -710 2020 -690 {lab=q}
C {lab_pin.sym} 2020 -690 3 0 {name=l87 sig_type=std_logic lab=q}
N 1980 -740 1960 -740 {lab=qb}
C {lab_pin.sym} 1960 -740 0 0 {name=l88 sig_type=std_logic lab=qb}
N 2020 -770 2020 -790 {lab=vdda}
C {lab_pin.sym} 2020 -790 1 0 {name=l89 sig_type=std_logic lab=vdda}
N 2020 -740 2040 -740 {lab=vdda}
C {lab_pin.sym} 2040 -740 2 0 {name=l90 sig_type=std_logic lab=vdda}
T {standard-cell NAND sizes} 2060 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -520 0 0 {name=Mla3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 220 -550 220 -570 {lab=q}
C {lab_pin.sym} 220 -570 1 0 {name=l91 sig_type=std_logic lab=q}
N 180 -520 160 -520 {lab=seta}
C {lab_pin.sym} 160 -520 0 0 {name=l92 sig_type=std_logic lab=seta}
N 220 -490 220 -470 {lab=nla}
C {lab_pin.sym} 220 -470 3 0 {name=l93 sig_type=std_logic lab=nla}
N 220 -520 240 -520 {lab=vss}
C {lab_pin.sym} 240 -520 2 0 {name=l94 sig_type=std_logic lab=vss}
T {standard-cell NAND sizes} 260 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -520 0 0 {name=Mla4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 580 -550 580 -570 {lab=nla}
C {lab_pin.sym} 580 -570 1 0 {name=l95 sig_type=std_logic lab=nla}
N 540 -520 520 -520 {lab=qb}
C {lab_pin.sym} 520 -520 0 0 {name=l96 sig_type=std_logic lab=qb}
N 580 -490 580 -470 {lab=vss}
C {lab_pin.sym} 580 -470 3 0 {name=l97 sig_type=std_logic lab=vss}
N 580 -520 600 -520 {lab=vss}
C {lab_pin.sym} 600 -520 2 0 {name=l98 sig_type=std_logic lab=vss}
T {standard-cell NAND sizes} 620 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -520 0 0 {name=Mlb1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 940 -490 940 -470 {lab=qb}
C {lab_pin.sym} 940 -470 3 0 {name=l99 sig_type=std_logic lab=qb}
N 900 -520 880 -520 {lab=setb}
C {lab_pin.sym} 880 -520 0 0 {name=l100 sig_type=std_logic lab=setb}
N 940 -550 940 -570 {lab=vdda}
C {lab_pin.sym} 940 -570 1 0 {name=l101 sig_type=std_logic lab=vdda}
N 940 -520 960 -520 {lab=vdda}
C {lab_pin.sym} 960 -520 2 0 {name=l102 sig_type=std_logic lab=vdda}
T {standard-cell NAND sizes} 980 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -520 0 0 {name=Mlb2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1300 -490 1300 -470 {lab=qb}
C {lab_pin.sym} 1300 -470 3 0 {name=l103 sig_type=std_logic lab=qb}
N 1260 -520 1240 -520 {lab=q}
C {lab_pin.sym} 1240 -520 0 0 {name=l104 sig_type=std_logic lab=q}
N 1300 -550 1300 -570 {lab=vdda}
C {lab_pin.sym} 1300 -570 1 0 {name=l105 sig_type=std_logic lab=vdda}
N 1300 -520 1320 -520 {lab=vdda}
C {lab_pin.sym} 1320 -520 2 0 {name=l106 sig_type=std_logic lab=vdda}
T {standard-cell NAND sizes} 1340 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -520 0 0 {name=Mlb3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1660 -550 1660 -570 {lab=qb}
C {lab_pin.sym} 1660 -570 1 0 {name=l107 sig_type=std_logic lab=qb}
N 1620 -520 1600 -520 {lab=setb}
C {lab_pin.sym} 1600 -520 0 0 {name=l108 sig_type=std_logic lab=setb}
N 1660 -490 1660 -470 {lab=nlb}
C {lab_pin.sym} 1660 -470 3 0 {name=l109 sig_type=std_logic lab=nlb}
N 1660 -520 1680 -520 {lab=vss}
C {lab_pin.sym} 1680 -520 2 0 {name=l110 sig_type=std_logic lab=vss}
T {standard-cell NAND sizes} 1700 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -520 0 0 {name=Mlb4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2020 -550 2020 -570 {lab=nlb}
C {lab_pin.sym} 2020 -570 1 0 {name=l111 sig_type=std_logic lab=nlb}
N 1980 -520 1960 -520 {lab=q}
C {lab_pin.sym} 1960 -520 0 0 {name=l112 sig_type=std_logic lab=q}
N 2020 -490 2020 -470 {lab=vss}
C {lab_pin.sym} 2020 -470 3 0 {name=l113 sig_type=std_logic lab=vss}
N 2020 -520 2040 -520 {lab=vss}
C {lab_pin.sym} 2040 -520 2 0 {name=l114 sig_type=std_logic lab=vss}
T {standard-cell NAND sizes} 2060 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=Mon
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 220 -330 220 -350 {lab=dec}
C {lab_pin.sym} 220 -350 1 0 {name=l115 sig_type=std_logic lab=dec}
N 180 -300 160 -300 {lab=qb}
C {lab_pin.sym} 160 -300 0 0 {name=l116 sig_type=std_logic lab=qb}
N 220 -270 220 -250 {lab=vss}
C {lab_pin.sym} 220 -250 3 0 {name=l117 sig_type=std_logic lab=vss}
N 220 -300 240 -300 {lab=vss}
C {lab_pin.sym} 240 -300 2 0 {name=l118 sig_type=std_logic lab=vss}
T {drives dec wire and one buffer} 260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=Mop
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 580 -270 580 -250 {lab=dec}
C {lab_pin.sym} 580 -250 3 0 {name=l119 sig_type=std_logic lab=dec}
N 540 -300 520 -300 {lab=qb}
C {lab_pin.sym} 520 -300 0 0 {name=l120 sig_type=std_logic lab=qb}
N 580 -330 580 -350 {lab=vdda}
C {lab_pin.sym} 580 -350 1 0 {name=l121 sig_type=std_logic lab=vdda}
N 580 -300 600 -300 {lab=vdda}
C {lab_pin.sym} 600 -300 2 0 {name=l122 sig_type=std_logic lab=vdda}
T {drives dec wire and one buffer} 620 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 -300 0 0 {name=Cw_clk model=cparasitic C=6f spiceprefix=X}
N 920 -330 920 -350 {lab=clk}
C {lab_pin.sym} 920 -350 1 0 {name=l123 sig_type=std_logic lab=clk}
N 920 -270 920 -250 {lab=vss}
C {lab_pin.sym} 920 -250 3 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 -300 0 0 {name=Cw_inp model=cparasitic C=4f spiceprefix=X}
N 1280 -330 1280 -350 {lab=inp}
C {lab_pin.sym} 1280 -350 1 0 {name=l125 sig_type=std_logic lab=inp}
N 1280 -270 1280 -250 {lab=vss}
C {lab_pin.sym} 1280 -250 3 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1640 -300 0 0 {name=Cw_ref model=cparasitic C=3f spiceprefix=X}
N 1640 -330 1640 -350 {lab=ref}
C {lab_pin.sym} 1640 -350 1 0 {name=l127 sig_type=std_logic lab=ref}
N 1640 -270 1640 -250 {lab=vss}
C {lab_pin.sym} 1640 -250 3 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -300 0 0 {name=Cw_tail model=cparasitic C=1f spiceprefix=X}
N 2000 -330 2000 -350 {lab=tail}
C {lab_pin.sym} 2000 -350 1 0 {name=l129 sig_type=std_logic lab=tail}
N 2000 -270 2000 -250 {lab=vss}
C {lab_pin.sym} 2000 -250 3 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 -80 0 0 {name=Cw_di1 model=cparasitic C=1f spiceprefix=X}
N 200 -110 200 -130 {lab=di1}
C {lab_pin.sym} 200 -130 1 0 {name=l131 sig_type=std_logic lab=di1}
N 200 -50 200 -30 {lab=vss}
C {lab_pin.sym} 200 -30 3 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 -80 0 0 {name=Cw_di2 model=cparasitic C=1f spiceprefix=X}
N 560 -110 560 -130 {lab=di2}
C {lab_pin.sym} 560 -130 1 0 {name=l133 sig_type=std_logic lab=di2}
N 560 -50 560 -30 {lab=vss}
C {lab_pin.sym} 560 -30 3 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 -80 0 0 {name=Cw_outa model=cparasitic C=2f spiceprefix=X}
N 920 -110 920 -130 {lab=outa}
C {lab_pin.sym} 920 -130 1 0 {name=l135 sig_type=std_logic lab=outa}
N 920 -50 920 -30 {lab=vss}
C {lab_pin.sym} 920 -30 3 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 -80 0 0 {name=Cw_outb model=cparasitic C=2f spiceprefix=X}
N 1280 -110 1280 -130 {lab=outb}
C {lab_pin.sym} 1280 -130 1 0 {name=l137 sig_type=std_logic lab=outb}
N 1280 -50 1280 -30 {lab=vss}
C {lab_pin.sym} 1280 -30 3 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1640 -80 0 0 {name=Cw_seta model=cparasitic C=1f spiceprefix=X}
N 1640 -110 1640 -130 {lab=seta}
C {lab_pin.sym} 1640 -130 1 0 {name=l139 sig_type=std_logic lab=seta}
N 1640 -50 1640 -30 {lab=vss}
C {lab_pin.sym} 1640 -30 3 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -80 0 0 {name=Cw_setb model=cparasitic C=1f spiceprefix=X}
N 2000 -110 2000 -130 {lab=setb}
C {lab_pin.sym} 2000 -130 1 0 {name=l141 sig_type=std_logic lab=setb}
N 2000 -50 2000 -30 {lab=vss}
C {lab_pin.sym} 2000 -30 3 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 140 0 0 {name=Cw_q model=cparasitic C=1f spiceprefix=X}
N 200 110 200 90 {lab=q}
C {lab_pin.sym} 200 90 1 0 {name=l143 sig_type=std_logic lab=q}
N 200 170 200 190 {lab=vss}
C {lab_pin.sym} 200 190 3 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 140 0 0 {name=Cw_qb model=cparasitic C=1.5f spiceprefix=X}
N 560 110 560 90 {lab=qb}
C {lab_pin.sym} 560 90 1 0 {name=l145 sig_type=std_logic lab=qb}
N 560 170 560 190 {lab=vss}
C {lab_pin.sym} 560 190 3 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 140 0 0 {name=Cw_dec model=cparasitic C=5f spiceprefix=X}
N 920 110 920 90 {lab=dec}
C {lab_pin.sym} 920 90 1 0 {name=l147 sig_type=std_logic lab=dec}
N 920 170 920 190 {lab=vss}
C {lab_pin.sym} 920 190 3 0 {name=l148 sig_type=std_logic lab=vss}
T {Estimated wire loads until the cell is drawn} 200 -380 0 0 0.3 0.3 {}
T {Generated by xschem/gen/strongarm_cell.py. Edit the script and run it again, not this file} -100 -1500 0 0 0.3 0.3 {}
C {iopin.sym} -100 -1400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -100 -1360 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 -1320 0 0 {name=p3 lab=clk}
C {ipin.sym} -100 -1280 0 0 {name=p4 lab=inp}
C {opin.sym} -100 -1240 0 0 {name=p5 lab=dec}
