#!/usr/bin/env python3
"""Writes xschem/strongarm.sch and .sym from a device table."""
import sys
out = sys.argv[1]

N, P = "sg13_lv_nmos", "sg13_lv_pmos"
# name, kind, pins (in symbol order), params, comment
devices = [
    # threshold divider
    ("Rtop", "rppd", dict(P="vdda", M="ref"), dict(w="1e-6", l="27e-6", b="3", body="vss"), "7/20 of 80k, 15 uA at 1.2 V"),
    ("Rbot", "rppd", dict(P="ref", M="vss"), dict(w="1e-6", l="40.4e-6", b="4", body="vss"), "13/20 of 80k, ref at 0.65 vdda"),
    ("Cref", "cap_cmim", dict(c0="ref", c1="vss"), dict(w="26e-6", l="26e-6"), "1 pF holds ref within 2 mV of kickback"),
    # comparator core
    ("Mtail", N, dict(D="tail", G="clk", S="vss", B="vss"), dict(w="2u", l="0.13u"), "fast turn-on, sets decision time"),
    ("Min1", N, dict(D="di1", G="inp", S="tail", B="vss"), dict(w="1u", l="0.26u"), "small gate charge for low kickback"),
    ("Min2", N, dict(D="di2", G="ref", S="tail", B="vss"), dict(w="1u", l="0.26u"), "matches Min1"),
    ("Mn1", N, dict(D="outa", G="outb", S="di1", B="vss"), dict(w="2u", l="0.13u"), "strong regeneration"),
    ("Mn2", N, dict(D="outb", G="outa", S="di2", B="vss"), dict(w="2u", l="0.13u"), "matches Mn1"),
    ("Mp1", P, dict(D="outa", G="outb", S="vdda", B="vdda"), dict(w="2u", l="0.13u"), "strong regeneration"),
    ("Mp2", P, dict(D="outb", G="outa", S="vdda", B="vdda"), dict(w="2u", l="0.13u"), "matches Mp1"),
    ("Mpre1", P, dict(D="outa", G="clk", S="vdda", B="vdda"), dict(w="0.5u", l="0.13u"), "resets within 1 ns"),
    ("Mpre2", P, dict(D="outb", G="clk", S="vdda", B="vdda"), dict(w="0.5u", l="0.13u"), "resets within 1 ns"),
    ("Mpre3", P, dict(D="di1", G="clk", S="vdda", B="vdda"), dict(w="0.5u", l="0.13u"), "clears di1 between decisions"),
    ("Mpre4", P, dict(D="di2", G="clk", S="vdda", B="vdda"), dict(w="0.5u", l="0.13u"), "clears di2 between decisions"),
    # output buffers
    ("Mba1n", N, dict(D="sa", G="outa", S="vss", B="vss"), dict(w="0.5u", l="0.13u"), "small equal load on outa"),
    ("Mba1p", P, dict(D="sa", G="outa", S="vdda", B="vdda"), dict(w="0.75u", l="0.13u"), "small equal load on outa"),
    ("Mba2n", N, dict(D="seta", G="sa", S="vss", B="vss"), dict(w="0.5u", l="0.13u"), "drives one NAND input"),
    ("Mba2p", P, dict(D="seta", G="sa", S="vdda", B="vdda"), dict(w="0.75u", l="0.13u"), "drives one NAND input"),
    ("Mbb1n", N, dict(D="sb", G="outb", S="vss", B="vss"), dict(w="0.5u", l="0.13u"), "small equal load on outb"),
    ("Mbb1p", P, dict(D="sb", G="outb", S="vdda", B="vdda"), dict(w="0.75u", l="0.13u"), "small equal load on outb"),
    ("Mbb2n", N, dict(D="setb", G="sb", S="vss", B="vss"), dict(w="0.5u", l="0.13u"), "drives one NAND input"),
    ("Mbb2p", P, dict(D="setb", G="sb", S="vdda", B="vdda"), dict(w="0.75u", l="0.13u"), "drives one NAND input"),
    # set-reset latch
    ("Mla1", P, dict(D="q", G="seta", S="vdda", B="vdda"), dict(w="1.12u", l="0.13u"), "standard-cell NAND sizes"),
    ("Mla2", P, dict(D="q", G="qb", S="vdda", B="vdda"), dict(w="1.12u", l="0.13u"), "standard-cell NAND sizes"),
    ("Mla3", N, dict(D="q", G="seta", S="nla", B="vss"), dict(w="0.74u", l="0.13u"), "standard-cell NAND sizes"),
    ("Mla4", N, dict(D="nla", G="qb", S="vss", B="vss"), dict(w="0.74u", l="0.13u"), "standard-cell NAND sizes"),
    ("Mlb1", P, dict(D="qb", G="setb", S="vdda", B="vdda"), dict(w="1.12u", l="0.13u"), "standard-cell NAND sizes"),
    ("Mlb2", P, dict(D="qb", G="q", S="vdda", B="vdda"), dict(w="1.12u", l="0.13u"), "standard-cell NAND sizes"),
    ("Mlb3", N, dict(D="qb", G="setb", S="nlb", B="vss"), dict(w="0.74u", l="0.13u"), "standard-cell NAND sizes"),
    ("Mlb4", N, dict(D="nlb", G="q", S="vss", B="vss"), dict(w="0.74u", l="0.13u"), "standard-cell NAND sizes"),
    # output driver
    ("Mon", N, dict(D="dec", G="qb", S="vss", B="vss"), dict(w="0.74u", l="0.13u"), "drives dec wire and one buffer"),
    ("Mop", P, dict(D="dec", G="qb", S="vdda", B="vdda"), dict(w="1.12u", l="0.13u"), "drives dec wire and one buffer"),
]
# estimated wire loads
loads = [("clk", "6f"), ("inp", "4f"), ("ref", "3f"), ("tail", "1f"), ("di1", "1f"), ("di2", "1f"),
         ("outa", "2f"), ("outb", "2f"), ("seta", "1f"), ("setb", "1f"), ("q", "1f"), ("qb", "1.5f"), ("dec", "5f")]
for net, c in loads:
    devices.append((f"Cw_{net}", "cap_cpara", dict(c0=net, c1="vss"), dict(C=c), None))

pinpos = {
    N: dict(D=(20, -30, 0, -20), G=(-20, 0, -20, 0), S=(20, 30, 0, 20), B=(20, 0, 20, 0)),
    P: dict(D=(20, 30, 0, 20), G=(-20, 0, -20, 0), S=(20, -30, 0, -20), B=(20, 0, 20, 0)),
    "rppd": dict(P=(0, -30, 0, -20), M=(0, 30, 0, 20)),
    "cap_cmim": dict(c0=(0, -30, 0, -20), c1=(0, 30, 0, 20)),
    "cap_cpara": dict(c0=(0, -30, 0, -20), c1=(0, 30, 0, 20)),
}
lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
label = 0
cols = 6
for index, (name, kind, pins, params, comment) in enumerate(devices):
    x = 200 + (index % cols) * 360
    y = -1400 + (index // cols) * 220
    if kind in (N, P):
        attrs = f"name={name}\nl={params['l']}\nw={params['w']}\nng=1\nm=1\nmodel={kind}\nspiceprefix=X"
    elif kind == "rppd":
        attrs = (f"name={name}\nw={params['w']}\nl={params['l']}\nmodel=rppd\nbody={params['body']}\n"
                 f"spiceprefix=X\nb={params['b']}\nm=1")
    elif kind == "cap_cmim":
        attrs = f"name={name}\nmodel=cap_cmim\nw={params['w']}\nl={params['l']}\nm=1\nspiceprefix=X"
    else:
        attrs = f"name={name} model=cparasitic C={params['C']} spiceprefix=X"
    lines.append(f"C {{sg13g2_pr/{kind}.sym}} {x} {y} 0 0 {{{attrs}}}")
    for pin, net in pins.items():
        px, py, dx, dy = pinpos[kind][pin]
        x1, y1 = x + px, y + py
        x2, y2 = x1 + dx, y1 + dy
        if (dx, dy) != (0, 0):
            lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
        rot = {(-20, 0): "0 0", (20, 0): "2 0", (0, -20): "1 0", (0, 20): "3 0"}.get((dx, dy), "2 0")
        label += 1
        lines.append(f"C {{lab_pin.sym}} {x2} {y2} {rot} {{name=l{label} sig_type=std_logic lab={net}}}")
    if comment:
        lines.append(f"T {{{comment}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")
lines.append("T {Estimated wire loads until the cell is drawn} 200 -380 0 0 0.3 0.3 {}")
lines.append("T {Generated by xschem/gen/strongarm_cell.py. Edit the script and run it again, not this file} -100 -1500 0 0 0.3 0.3 {}")
# ports
ports = [("iopin", "vdda"), ("iopin", "vss"), ("ipin", "clk"), ("ipin", "inp"), ("opin", "dec")]
for index, (kind, net) in enumerate(ports):
    x, y = -100, -1400 + index * 40
    lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index + 1} lab={net}}}")
open(f"{out}/strongarm.sch", "w").write("\n".join(lines) + "\n")

sym = """v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdda dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=clk dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=inp dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=dec dir=out}
T {vdda} -75 -46 0 0 0.2 0.2 {}
T {vss} -75 -26 0 0 0.2 0.2 {}
T {clk} -75 14 0 0 0.2 0.2 {}
T {inp} -75 34 0 0 0.2 0.2 {}
T {dec} 45 -6 0 0 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.25 0.25 {}
T {@name} -40 65 0 0 0.25 0.25 {}
"""
open(f"{out}/strongarm.sym", "w").write(sym)
