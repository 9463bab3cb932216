#!/usr/bin/env python3
"""Fit the lumped pi models of the stacked transformers and write spice/xfmr_*.spice.

The element values are solved so that the Z-parameters at 60 GHz and 27 C give the
measured L, Q and k of each transformer and the minimum insertion loss that those
figures imply. Each winding resistance is a DC resistor and R-L sections that follow
the square root of frequency from 1 to 120 GHz. With --check the written models are
simulated in ngspice and the same figures are read back from its Z- and S-parameters.
"""

import argparse
import math
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np
from scipy.optimize import least_squares

ROOT = pathlib.Path(__file__).resolve().parent.parent
FREQUENCY = 60e9
OMEGA = 2 * math.pi * FREQUENCY
Z0 = 50.0

# Aluminium's resistivity rises 0.4 % per K. Above a few GHz the skin depth is below the
# thickness of the top metals, so the skin part of the winding resistance goes as the square
# root of the resistivity and rises at half that rate.
TC_RESISTIVITY = 0.004
TC_SKIN = TC_RESISTIVITY / 2

# Skin-effect ladder, normalised to 1 ohm at 60 GHz. The DC part is set at half the 1 GHz
# value, so that the square-root law holds down to 1 GHz.
SKIN_FREQUENCIES = np.logspace(9, math.log10(120e9), 60)
SKIN_SECTIONS = 4
DC_FRACTION = 0.5 * math.sqrt(1e9 / FREQUENCY)

# Measured figures at 60 GHz (millimetre-wave transformer topologies paper, Section III, Table II)
TARGETS = {
    "flipped": dict(lp=206e-12, ls=204e-12, qp=7.8, qs=8.2, k=0.56, il=-1.92),
    "nonflipped": dict(lp=177e-12, ls=182e-12, qp=5.7, qs=5.7, k=0.91, il=-1.66),
}

# Fixed parasitics: oxide and substrate at each terminal. A patterned shield under each
# transformer is assumed, so the substrate branch is a low resistance. The flipped
# layout leaves part of each winding uncovered, so it carries more oxide capacitance.
# The winding-to-winding capacitance is left free and is fitted to the insertion loss.
PARASITICS = {
    "flipped": dict(coxp=4.5e-15, coxs=6e-15, rsub=30.0, csub=2e-15),
    "nonflipped": dict(coxp=3e-15, coxs=3.9e-15, rsub=30.0, csub=2e-15),
}


def ladder_impedance(ladder, omega, temp=27.0):
    """Series impedance of the normalised ladder: DC resistor, then R parallel L sections."""
    r_dc, sections = ladder
    z = r_dc * (1 + TC_RESISTIVITY * (temp - 27.0))
    for r, l in sections:
        r = r * (1 + TC_SKIN * (temp - 27.0))
        z = z + 1 / (1 / r + 1 / (1j * omega * l))
    return z


def fit_ladder():
    omega = 2 * math.pi * SKIN_FREQUENCIES
    target = np.sqrt(SKIN_FREQUENCIES / FREQUENCY)

    def unpack(logx):
        x = np.exp(logx)
        return DC_FRACTION, [(x[2 * i], x[2 * i + 1]) for i in range(SKIN_SECTIONS)]

    def residual(logx):
        return ladder_impedance(unpack(logx), omega).real / target - 1

    # corners spread over the band
    corners = np.logspace(math.log10(3e9), math.log10(150e9), SKIN_SECTIONS)
    start = []
    for corner in corners:
        r = 0.7 * math.sqrt(corner / FREQUENCY)
        start += [r, r / (2 * math.pi * corner)]
    result = least_squares(residual, np.log(start), xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=20000)
    r_dc, sections = unpack(result.x)

    # scale to exactly 1 ohm at 60 GHz, corner frequencies kept
    scale_skin = (1 - r_dc) / (ladder_impedance((0.0, sections), OMEGA).real)
    sections = [(r * scale_skin, l * scale_skin) for r, l in sections]
    ladder = (r_dc, sections)
    error = max(abs(ladder_impedance(ladder, omega).real / target - 1))
    return ladder, error


LADDER, LADDER_ERROR = fit_ladder()


def winding_impedance(r60, omega, temp=27.0, skin=True):
    if not skin:
        return r60 * (1 + TC_SKIN * (temp - 27.0))
    return r60 * ladder_impedance(LADDER, omega, temp)


def elements(name, x):
    lp, ls, rp, rs, kc, ck = x
    p = PARASITICS[name]
    return dict(lp=lp, ls=ls, rp=rp, rs=rs, k=kc, ck=ck, **p)


def z_matrix(e, omega, temp=27.0, skin=True):
    """Two-port Z at port 1 = p1, port 2 = s1, with p2, s2 and sub grounded."""
    s = 1j * omega
    mutual = e["k"] * math.sqrt(e["lp"] * e["ls"])

    # winding branches as a coupled impedance, then its admittance
    zw = np.array([[winding_impedance(e["rp"], omega, temp, skin) + s * e["lp"], s * mutual],
                   [s * mutual, winding_impedance(e["rs"], omega, temp, skin) + s * e["ls"]]])
    y = np.linalg.inv(zw)

    # shunt oxide and substrate at the live terminals
    def shunt(cox):
        half = cox / 2
        zsub = 1 / (1 / (2 * e["rsub"]) + s * e["csub"] / 2)
        return 1 / (1 / (s * half) + zsub)

    y = y + np.diag([shunt(e["coxp"]), shunt(e["coxs"])])

    # winding-to-winding capacitance
    y = y + s * e["ck"] / 2 * np.array([[1, -1], [-1, 1]])
    return np.linalg.inv(y)


def figures(z, omega):
    lp = z[0, 0].imag / omega
    ls = z[1, 1].imag / omega
    qp = z[0, 0].imag / z[0, 0].real
    qs = z[1, 1].imag / z[1, 1].real
    k = z[1, 0].imag / math.sqrt(z[0, 0].imag * z[1, 1].imag)
    return dict(lp=lp, ls=ls, qp=qp, qs=qs, k=k, il=min_insertion_loss_db(z))


def s_from_z(z):
    identity = np.eye(2)
    return (z - Z0 * identity) @ np.linalg.inv(z + Z0 * identity)


def min_insertion_loss_db(z):
    s = s_from_z(z)
    delta = np.linalg.det(s)
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    rollett = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    gmax = abs(s21 / s12) * (rollett - math.sqrt(rollett ** 2 - 1))
    return 10 * math.log10(gmax)


def fit(name):
    target = TARGETS[name]

    def residual(logx, skin=False):
        x = np.exp(logx)
        got = figures(z_matrix(elements(name, x), OMEGA, skin=skin), OMEGA)
        return [
            got["lp"] / target["lp"] - 1,
            got["ls"] / target["ls"] - 1,
            got["qp"] / target["qp"] - 1,
            got["qs"] / target["qs"] - 1,
            (got["k"] - target["k"]) * 10,
            (got["il"] - target["il"]) * 2,
        ]

    # start from the series-only values
    start = [target["lp"], target["ls"],
             OMEGA * target["lp"] / target["qp"], OMEGA * target["ls"] / target["qs"],
             target["k"], 5e-15]
    lower = np.log([50e-12, 50e-12, 0.01, 0.01, 0.05, 0.1e-15])
    upper = np.log([500e-12, 500e-12, 40.0, 40.0, 0.99, 100e-15])
    result = least_squares(residual, np.log(start), bounds=(lower, upper),
                           xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)
    x = np.exp(result.x)
    if max(abs(r) for r in result.fun) > 1e-4:
        sys.exit(f"fit of {name} did not converge: residuals {result.fun}")

    # The fit is made with a plain series R, then the ladder's reactance at 60 GHz is taken
    # out of each inductance and K is raised to keep the mutual inductance, which leaves the
    # 60 GHz Z-parameters unchanged. For the non-flipped windings this K comes out above 1,
    # so the fit is repeated with the ladder in place and K held below 0.99. It then meets the
    # targets with a larger coupling capacitance.
    e = elements(name, x)
    mutual = e["k"] * math.sqrt(e["lp"] * e["ls"])
    internal = ladder_impedance(LADDER, OMEGA).imag / OMEGA
    e["lp"] -= e["rp"] * internal
    e["ls"] -= e["rs"] * internal
    e["k"] = mutual / math.sqrt(e["lp"] * e["ls"])
    x = [e["lp"], e["ls"], e["rp"], e["rs"], e["k"], e["ck"]]
    if e["k"] > 0.99:
        upper[4] = math.log(0.99)
        start = [target["lp"] * 0.85, target["ls"] * 0.85] + start[2:]
        result = least_squares(residual, np.log(start), bounds=(lower, upper), kwargs=dict(skin=True),
                               xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)
        x = np.exp(result.x)
    got = residual(np.log(x), skin=True)
    if max(abs(r) for r in got) > 1e-4:
        sys.exit(f"{name} with the skin-effect ladder misses its targets: residuals {got}")
    e = elements(name, x)
    return e


def winding_lines(name, winding, start, end, r60):
    r_dc, sections = LADDER
    nodes = [f"{winding}k{i + 1}" for i in range(len(sections))] + [end]
    lines = [f"r{winding}_dc {start} {nodes[0]} {name}_dc r={r60 * r_dc:.6g}"]
    for i, (r, l) in enumerate(sections):
        lines += [
            f"r{winding}_skin{i + 1} {nodes[i]} {nodes[i + 1]} {name}_skin r={r60 * r:.6g}",
            f"l{winding}_skin{i + 1} {nodes[i]} {nodes[i + 1]} {r60 * l:.6g}",
        ]
    return lines


def spice_text(name, e):
    half = lambda v: v / 2
    lines = [
        "* Generated by scripts/fit_xfmr.py, do not edit by hand: rerun the script.",
        f".subckt xfmr_{name} p1 p2 s1 s2 sub",
        "",
        "* windings, DC resistance and skin-effect sections",
        f".model {name}_dc r (tc1={TC_RESISTIVITY} tnom=27)",
        f".model {name}_skin r (tc1={TC_SKIN} tnom=27)",
        f"lp p1 pm {e['lp']:.6g}",
    ]
    lines += winding_lines(name, "p", "pm", "p2", e["rp"])
    lines += [f"ls s1 sm {e['ls']:.6g}"]
    lines += winding_lines(name, "s", "sm", "s2", e["rs"])
    lines += [
        f"kps lp ls {e['k']:.6g}",
        "",
        "* oxide and substrate at each terminal",
    ]
    for terminal, cox in (("p1", e["coxp"]), ("p2", e["coxp"]), ("s1", e["coxs"]), ("s2", e["coxs"])):
        lines += [
            f"cox_{terminal} {terminal} sub_{terminal} {half(cox):.6g}",
            f"rsub_{terminal} sub_{terminal} sub {2 * e['rsub']:.6g}",
            f"csub_{terminal} sub_{terminal} sub {half(e['csub']):.6g}",
        ]
    lines += ["", "* winding to winding",
              f"ck_1 p1 s1 {half(e['ck']):.6g}", f"ck_2 p2 s2 {half(e['ck']):.6g}"]
    lines += [".ends", ""]
    return "\n".join(lines)


CHECK_DECK = """xfmr check {name} {temp} C
.include {model}
x1 p1 0 s1 0 0 xfmr_{name}
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 s1 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
set temp={temp}
sp lin 3 59e9 61e9 0
let omega = 2*pi*frequency[1]
let z11 = Z_1_1[1]
let z22 = Z_2_2[1]
let z21 = Z_2_1[1]
print omega z11 z22 z21
.endc
.end
"""


def ngspice_check(name, temp):
    if shutil.which("ngspice") is None:
        sys.exit("ngspice not found")
    model = ROOT / "spice" / f"xfmr_{name}.spice"
    with tempfile.TemporaryDirectory() as work:
        deck = pathlib.Path(work) / "check.sp"
        deck.write_text(CHECK_DECK.format(name=name, temp=temp, model=model))
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    values = {}
    for line in run.stdout.splitlines():
        parts = line.replace(",", " ").split()
        if len(parts) >= 3 and parts[0] in ("omega", "z11", "z22", "z21") and parts[1] == "=":
            numbers = [float(p) for p in parts[2:]]
            values[parts[0]] = complex(numbers[0], numbers[1] if len(numbers) > 1 else 0.0)
    if run.returncode != 0 or len(values) != 4:
        sys.exit(f"ngspice check of {name} failed:\n{run.stdout}\n{run.stderr}")
    omega = values["omega"].real
    z12 = values["z21"]
    z = np.array([[values["z11"], z12], [values["z21"], values["z22"]]])
    return figures(z, omega)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="read the written models back in ngspice")
    args = parser.parse_args()

    print("| frequency GHz | R / R(60 GHz) | square-root law |")
    r_dc, sections = LADDER
    print(f"| DC | {r_dc:.4f} | |")
    for frequency in (1e9, 3e9, 10e9, 30e9, 45e9, 60e9, 90e9, 120e9):
        ratio = ladder_impedance(LADDER, 2 * math.pi * frequency).real
        print(f"| {frequency / 1e9:g} | {ratio:.4f} | {math.sqrt(frequency / FREQUENCY):.4f} |")
    print(f"largest deviation from 1 to 120 GHz {LADDER_ERROR * 100:.2f} %\n")

    print("| model | Lp pH | Ls pH | Rp ohm | Rs ohm | K | Ck fF | LP pH | LS pH | QP | QS | k | ILmin dB |")
    for name in ("flipped", "nonflipped"):
        e = fit(name)
        (ROOT / "spice" / f"xfmr_{name}.spice").write_text(spice_text(name, e))
        got = figures(z_matrix(e, OMEGA), OMEGA)
        print(f"| {name} | {e['lp'] * 1e12:.2f} | {e['ls'] * 1e12:.2f} | {e['rp']:.4f} | {e['rs']:.4f}"
              f" | {e['k']:.4f} | {e['ck'] * 1e15:.2f} | {got['lp'] * 1e12:.1f} | {got['ls'] * 1e12:.1f}"
              f" | {got['qp']:.2f} | {got['qs']:.2f} | {got['k']:.3f} | {got['il']:.3f} |")

    if args.check:
        print("\nngspice, 60 GHz")
        print("| model | temp C | LP pH | LS pH | QP | QS | k | ILmin dB |")
        for name in ("flipped", "nonflipped"):
            for temp in (0, 27, 85):
                got = ngspice_check(name, temp)
                print(f"| {name} | {temp} | {got['lp'] * 1e12:.1f} | {got['ls'] * 1e12:.1f} | {got['qp']:.2f}"
                      f" | {got['qs']:.2f} | {got['k']:.3f} | {got['il']:.3f} |")


if __name__ == "__main__":
    main()
