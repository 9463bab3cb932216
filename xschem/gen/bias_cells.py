import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import schematic, symbol
OUT = sys.argv[1]

P, N, Q, R, C, W = "sg13_lv_pmos", "sg13_lv_nmos", "npn13G2", "rppd", "cap_cmim", "cap_cpara"

def mos(sym, name, w, l, ng, d, g, s, b):
    return (sym, name, {"w": w, "l": l, "ng": ng}, {"D": d, "G": g, "S": s, "B": b})

def npn(name, c, b, e, nx=1):
    return (Q, name, {"Nx": nx}, {"C": c, "B": b, "E": e, "S": "vss"})

def res(name, w, l, p, m):
    return (R, name, {"w": w, "l": l}, {"P": p, "M": m})

def cap(sym, name, p, m, **k):
    return (sym, name, k, {"c0": p, "c1": m})

# bias_mirror
mirror = [
    ("Bias device Qb and replica Qr, two separate Nx=1 instances each so their area mismatch averages",
     [npn("QB1", "nb", "bb1", "vss"), npn("QB2", "nb", "bb2", "vss"),
      npn("QR1", "cs", "br1", "vss"), npn("QR2", "cs", "br2", "vss")]),
    ("Base isolation, R = 1k scaled by emitters: 1k for each Qb and Qr instance, 333 ohm for Q1 (3), 500 ohm for Q2 (2). Equal length, width scaled. A resistor per instance keeps extraction from merging them",
     [res("RB1", "1e-6", "3.6e-6", "nb", "bb1"), res("RB2", "1e-6", "3.6e-6", "nb", "bb2"),
      res("RR1", "1e-6", "3.6e-6", "nb", "br1"), res("RR2", "1e-6", "3.6e-6", "nb", "br2"),
      res("RV1", "3e-6", "3.6e-6", "nb", "vb1"), res("RV2", "2e-6", "3.6e-6", "nb", "vb2")]),
    ("Cold-end decaps, 2 x 5 pF per end: 0.27 ohm at 60 GHz, 16 ohm at 1 GHz",
     [cap(C, "CV1A", "vb1", "vss", w="58e-6", l="58e-6"), cap(C, "CV1B", "vb1", "vss", w="58e-6", l="58e-6"),
      cap(C, "CV2A", "vb2", "vss", w="58e-6", l="58e-6"), cap(C, "CV2B", "vb2", "vss", w="58e-6", l="58e-6")]),
]
schematic(f"{OUT}/bias_mirror.sch",
          [("nb", "iopin"), ("vb1", "iopin"), ("vb2", "iopin"), ("cs", "iopin"), ("vss", "iopin")], mirror,
          "xschem/gen/bias_cells.py")
symbol(f"{OUT}/bias_mirror.sym", "bias_mirror", [("nb", "inout")],
       [("vb1", "inout"), ("vb2", "inout"), ("cs", "inout"), ("vss", "inout")])

# bias_dac
unit_w, unit_l = 36, "0.5e-6"
base_units = 16
bits = [("4", 16), ("3", 8), ("2", 4), ("1", 2), ("0", 1)]
dac = [
    ("Reference: ratio N = 8, PTAT dVbe/R2 plus CTAT Vbe/R1 forced by the OTA, about 11.5 uA a branch. MCA and MCB hold the drains of MA and MB near vr, where the output amplifier also holds the units, so the unit to MB ratio stays 6 in any region",
     [mos(P, "MA", "6e-6", unit_l, 1, "ad", "pg", "vdda", "vdda"),
      mos(P, "MB", "6e-6", unit_l, 1, "bd", "pg", "vdda", "vdda"),
      mos(P, "MCA", "16e-6", unit_l, 4, "a", "vg", "ad", "vdda"),
      mos(P, "MCB", "16e-6", unit_l, 4, "b", "vg", "bd", "vdda"),
      npn("Q1", "a", "a", "vss")] +
     [npn(f"Q2{k}", "e", "e", "vss") for k in "ABCDEFGH"] +
     [res("R1A", "0.5e-6", "187e-6", "a", "vss"), res("R1B", "0.5e-6", "187e-6", "b", "vss"),
      res("R2", "0.5e-6", "27.8e-6", "b", "e")]),
    ("OTA with NMOS inputs, because a and b sit at a Vbe and leave no room for a PMOS pair. Its output is the DAC gate line, whose gate capacitance compensates the loop. Tail of about 40 uA from a resistor, so it cannot latch with the loop and the gate line settles within a cycle",
     [mos(N, "MI1", "16e-6", "1e-6", 1, "d1", "b", "t", "vss"),
      mos(N, "MI2", "16e-6", "1e-6", 1, "pg", "a", "t", "vss"),
      mos(P, "ML1", "8e-6", "1e-6", 1, "d1", "d1", "vdda", "vdda"),
      mos(P, "ML2", "8e-6", "1e-6", 1, "pg", "d1", "vdda", "vdda"),
      mos(N, "MT", "8e-6", "2e-6", 1, "t", "vn", "vss", "vss"),
      mos(N, "MN", "4e-6", "2e-6", 1, "vn", "vn", "vss", "vss"),
      res("RT", "0.5e-6", "60e-6", "vdda", "vn")]),
    ("Start-up: QS senses Q1 at its Vbe. When the loop is off, or parked with a and b near 0.3 V, MS2 lifts ns and MSU pulls the gate line down",
     [mos(P, "MS2", "0.3e-6", "10e-6", 1, "ns", "vss", "vdda", "vdda"),
      npn("QS", "ns", "a", "vss"),
      mos(N, "MSU", "1e-6", "0.5e-6", 1, "pg", "ns", "vss", "vss")]),
    ("Switch drive inverters",
     sum([[mos(P, f"MIP{b}", "1e-6", "0.13e-6", 1, f"cb{b}", f"code{b}", "vdda", "vdda"),
           mos(N, f"MIN{b}", "0.5e-6", "0.13e-6", 1, f"cb{b}", f"code{b}", "vss", "vss")] for b, _ in bits], []) +
     [mos(P, "MIPH", "1e-6", "0.13e-6", 1, "hb", "half", "vdda", "vdda"),
      mos(N, "MINH", "0.5e-6", "0.13e-6", 1, "hb", "half", "vss", "vss")]),
    ("Current bits, one PMOS of 36u/0.5u per unit. The 16 always-on units and the 31 of the bits span 1 to 2.94, which holds the code that the replica needs at every corner with the Qb to Qr area ratio at its 3 sigma points (0.737 and 1.358). Each bit is steered to sum or to dump, both held near the drain of MB, so a unit's drain hardly moves when its bit switches and the gate line sees little kick. Switches are 30u/0.13u per unit, so every bit drops the same few mV",
     [mos(P, "MBASE", f"{base_units * unit_w}e-6", unit_l, base_units * 6, "xb", "pg", "vdda", "vdda"),
      mos(P, "SBASE", f"{base_units * 30}e-6", "0.13e-6", base_units * 4, "sum", "vss", "xb", "vdda")] +
     sum([[mos(P, f"MU{b}", f"{k * unit_w}e-6", unit_l, k * 6, f"x{b}", "pg", "vdda", "vdda"),
           mos(P, f"SON{b}", f"{k * 30}e-6", "0.13e-6", k * 4, "sum", f"cb{b}", f"x{b}", "vdda"),
           mos(P, f"SOFF{b}", f"{k * 30}e-6", "0.13e-6", k * 4, "dump", f"code{b}", f"x{b}", "vdda")]
          for b, k in bits], []) +
     [mos(P, "MUH", f"{unit_w // 2}e-6", unit_l, 3, "xh", "pg", "vdda", "vdda"),
      mos(P, "SONH", "15e-6", "0.13e-6", 2, "sum", "hb", "xh", "vdda"),
      mos(P, "SOFFH", "15e-6", "0.13e-6", 2, "dump", "half", "xh", "vdda")]),
    ("Output stage: MC passes sum to out, and its gate cg is driven so that the unit drains (xb) sit at the drain of MB (bd). The units then keep their current while out rises, until cg nears 0 V, about 30 mV above the nb of code 31 at slow_cold_bcs and 40 mV at slow_cold",
     [mos(P, "MC", "2000e-6", "0.13e-6", 200, "out", "cg", "sum", "vdda")]),
    ("Level vr = vdda - I R for the drains of MA, MB and the units, about 80 mV below vdda at 0 C. MDV sets the gate of MCA and MCB one Vsg below vr",
     [res("RR", "0.5e-6", "18e-6", "vdda", "vr"),
      mos(P, "MDV", "16e-6", unit_l, 4, "vg", "vg", "vr", "vdda"),
      mos(N, "MNR", "2e-6", "2e-6", 1, "vg", "vn", "vss", "vss")]),
    ("Output amplifier, two stages with Miller compensation. NMOS inputs sit near vdda - 80 mV, so the pair is narrow and the loads wide to keep the pair out of triode. Its offset moves the unit current by about 1.5 % per mV, because the units run near 2.5 VT, so the pair and loads are large. MP2 to MLB is 16 to 1 like their currents, which keeps the systematic offset near zero",
     [mos(N, "MRA", "8e-6", "4e-6", 2, "dr", "xb", "tr", "vss"),
      mos(N, "MRB", "8e-6", "4e-6", 2, "o1", "bd", "tr", "vss"),
      mos(P, "MLA", "40e-6", unit_l, 10, "dr", "dr", "vdda", "vdda"),
      mos(P, "MLB", "40e-6", unit_l, 10, "o1", "dr", "vdda", "vdda"),
      mos(N, "MRT", "4e-6", "2e-6", 1, "tr", "vn", "vss", "vss"),
      mos(P, "MP2", "640e-6", unit_l, 160, "cg", "o1", "vdda", "vdda"),
      mos(N, "MN2", "32e-6", "2e-6", 8, "cg", "vn", "vss", "vss"),
      cap(C, "CC", "o1", "cg", w="11.55e-6", l="11.55e-6")]),
    ("Dump sink: MDS takes the current of the bits that are off and holds dump at sum, so the drains of the off units sit where they will be when their bit turns on. MDS is long, so its gate sits high enough to keep the pair out of triode. At 40u/0.13u a fast corner at 1.32 V needed gd below the pair's triode edge, dump fell 150 mV below sum and the operating point failed. CDS (0.1 pF) is Miller compensation across MDS, without which the loop had about 21 deg of phase margin at fast_cold",
     [mos(N, "MRA2", "2e-6", "1e-6", 1, "dr2", "dump", "tr2", "vss"),
      mos(N, "MRB2", "2e-6", "1e-6", 1, "gd", "sum", "tr2", "vss"),
      mos(P, "MLA2", "20e-6", unit_l, 5, "dr2", "dr2", "vdda", "vdda"),
      mos(P, "MLB2", "20e-6", unit_l, 5, "gd", "dr2", "vdda", "vdda"),
      mos(N, "MRT2", "4e-6", "2e-6", 1, "tr2", "vn", "vss", "vss"),
      mos(N, "MDS", "80e-6", "0.5e-6", 20, "dump", "gd", "vss", "vss"),
      cap(C, "CDS", "dump", "gd", w="8.16e-6", l="8.16e-6")]),
    ("Gate line decoupling, 5 pF to vdda, to soften the kick of the switching bits",
     [cap(C, "CPG", "pg", "vdda", w="57.7e-6", l="57.7e-6")]),
    ("Wire loads",
     [cap(W, "CWPG", "pg", "vss", C="150f"), cap(W, "CWOUT", "out", "vss", C="80f"),
      cap(W, "CWDUMP", "dump", "vss", C="50f"), cap(W, "CWA", "a", "vss", C="10f"),
      cap(W, "CWB", "b", "vss", C="10f"), cap(W, "CWSUM", "sum", "vss", C="80f"),
      cap(W, "CWCG", "cg", "vss", C="30f")]),
]
schematic(f"{OUT}/bias_dac.sch",
          [("vdda", "iopin"), ("vss", "iopin"), ("out", "iopin"), ("code4", "ipin"), ("code3", "ipin"),
           ("code2", "ipin"), ("code1", "ipin"), ("code0", "ipin"), ("half", "ipin")], dac,
          "xschem/gen/bias_cells.py")
symbol(f"{OUT}/bias_dac.sym", "bias_dac", [("vdda", "inout"), ("vss", "inout")],
       [("out", "inout"), ("code4", "in"), ("code3", "in"), ("code2", "in"), ("code1", "in"),
        ("code0", "in"), ("half", "in")])
