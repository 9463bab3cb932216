#!/usr/bin/env python3
"""Write the lumped model of a TopMetal2 line: the Q1 emitter line, or the shorted stub at rf_in.

The line is a TopMetal2 microstrip over a Metal1 ground plane. Its inductance and capacitance
per unit length come from the Hammerstad and Jensen microstrip formulas on the PDK's typical
interconnect stack, and its series resistance from the DC sheet resistances and the skin depth.
The resistance is fitted to a DC resistor and two R-L sections, so that it rises as the square
root of frequency from about 3 GHz to 120 GHz. The line is cut into pi sections of at most a
twentieth of a wavelength at 120 GHz, the top of the sp sweep, unless --sections is given.
"""

import argparse
import math
import pathlib
import sys

import numpy as np
from scipy.optimize import least_squares

ROOT = pathlib.Path(__file__).resolve().parent.parent
MU0 = 4e-7 * math.pi
C0 = 299792458.0

# SG13G2 typical interconnect stack: TopMetal2 3.0 um thick at 0.011 ohm per square, Metal1
# 0.42 um at 0.110 ohm per square, and 9.73 um of oxide (er 4.1) between the top of Metal1
# and the bottom of TopMetal2.
TM2_THICKNESS = 3.0e-6
TM2_SHEET = 0.011
M1_SHEET = 0.110
HEIGHT = 9.73e-6
EPS_R = 4.1
TC_RESISTIVITY = 0.004

FIT_FREQUENCIES = np.logspace(math.log10(1e9), math.log10(120e9), 40)
TOP_FREQUENCY = 120e9
SECTIONS_PER_WAVELENGTH = 20


def microstrip(width):
    """Effective permittivity and impedance, Hammerstad and Jensen with the thickness correction."""
    u = width / HEIGHT
    t = TM2_THICKNESS / HEIGHT
    du = t / math.pi * math.log(1 + 4 * math.e / (t * (1 / math.tanh(math.sqrt(6.517 * u))) ** 2))
    du = du * (1 + 1 / math.cosh(math.sqrt(EPS_R - 1))) / 2
    u = u + du
    a = (1 + math.log((u ** 4 + (u / 52) ** 2) / (u ** 4 + 0.432)) / 49
         + math.log(1 + (u / 18.1) ** 3) / 18.7)
    b = 0.564 * ((EPS_R - 0.9) / (EPS_R + 3)) ** 0.053
    eps_eff = (EPS_R + 1) / 2 + (EPS_R - 1) / 2 * (1 + 10 / u) ** (-a * b)
    f = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / u) ** 0.7528))
    z_air = 60 * math.log(f / u + math.sqrt(1 + (2 / u) ** 2))
    return eps_eff, z_air / math.sqrt(eps_eff)


def resistance(frequency, width, length):
    """Series resistance of strip and ground return."""
    rho = TM2_SHEET * TM2_THICKNESS
    strip_dc = TM2_SHEET * length / width

    # the strip carries its current in one skin depth on the face toward the ground
    skin = math.sqrt(rho / (math.pi * frequency * MU0))
    strip_ac = rho / skin * length / width
    strip = math.hypot(strip_dc, strip_ac)

    # Metal1 is about one skin depth thick, so its return keeps the DC value under a width of w + 2h
    ground = M1_SHEET * length / (width + 2 * HEIGHT)
    return strip + ground, strip_dc + ground


def ladder_resistance(x, omega, r_dc):
    r1, l1, r2, l2 = x
    z = r_dc + 1 / (1 / r1 + 1 / (1j * omega * l1)) + 1 / (1 / r2 + 1 / (1j * omega * l2))
    return z


def fit_ladder(width, length):
    targets = np.array([resistance(f, width, length)[0] for f in FIT_FREQUENCIES])
    r_dc = resistance(1.0, width, length)[1]
    omega = 2 * math.pi * FIT_FREQUENCIES

    def residual(logx):
        z = ladder_resistance(np.exp(logx), omega, r_dc)
        return z.real / targets - 1

    r_top = targets[-1] - r_dc
    start = np.log([r_top / 2, r_top / 2 / (2 * math.pi * 20e9), r_top, r_top / (2 * math.pi * 100e9)])
    result = least_squares(residual, start, max_nfev=4000)
    x = np.exp(result.x)
    z = ladder_resistance(x, omega, r_dc)
    return r_dc, x, targets, z, max(abs(result.fun))


def strap(length, pad_length, pad_width, strip_width, emitters):
    """Series L and R of the drawn strap from the core edge to the Q1 emitters.

    The pad carries the whole emitter current. Over the emitters the current falls by one
    emitter's share at each emitter, so each piece of the strip counts with the square of the
    share it carries. Its capacitance is in the extraction already."""
    def per_metre(width):
        eps_eff, z0 = microstrip(width)
        return z0 * math.sqrt(eps_eff) / C0, TM2_SHEET / width

    strip_length = length - pad_length
    if strip_length <= 0 or emitters < 1:
        raise ValueError(f"strap of {length * 1e6:.2f} um with a {pad_length * 1e6:.2f} um pad and {emitters} emitters")
    pieces = [(pad_length, 1.0)]
    pieces += [(strip_length / emitters / 2, 1.0)]
    pieces += [(strip_length / emitters, (emitters - k) / emitters) for k in range(1, emitters)]
    inductance = resistance = 0.0
    for index, (piece, share) in enumerate(pieces):
        l_per_m, r_per_m = per_metre(pad_width if index == 0 else strip_width)
        inductance += l_per_m * piece * share ** 2
        resistance += r_per_m * piece * share ** 2
    return inductance, resistance


def default_sections(width, length):
    eps_eff, _ = microstrip(width)
    wavelength = C0 / (TOP_FREQUENCY * math.sqrt(eps_eff))
    return max(1, math.ceil(length * SECTIONS_PER_WAVELENGTH / wavelength))


def quality_factor(width, frequency=60e9):
    """Q of the line as a resonator, beta over twice alpha, with the conductor loss alone."""
    eps_eff, z0 = microstrip(width)
    length = 1e-3
    beta = 2 * math.pi * frequency * math.sqrt(eps_eff) / C0
    alpha = resistance(frequency, width, length)[0] / length / (2 * z0)
    return beta / (2 * alpha)


def spice_text(width, length, sections, strap_figures=None, name="emitter_line", command=None):
    eps_eff, z0 = microstrip(width)
    inductance = z0 * math.sqrt(eps_eff) / C0 * length
    capacitance = math.sqrt(eps_eff) / (C0 * z0) * length
    r_dc, (r1, l1, r2, l2), _, _, error = fit_ladder(width, length / sections)

    l_section = inductance / sections
    lines = [
        "* Generated by scripts/emitter_line.py, do not edit by hand: rerun the script.",
        *([f"* {command}"] if command else []),
        f"* TopMetal2 microstrip {width * 1e6:.1f} um wide and {length * 1e6:.1f} um long over a Metal1 ground:",
        f"* Z0 {z0:.1f} ohm, eeff {eps_eff:.3f}, L {inductance * 1e12:.2f} pH, C {capacitance * 1e15:.2f} fF,"
        f" {sections} sections, resistance fit within {error * 100:.1f} %",
    ]
    if strap_figures:
        strap_l, strap_r = strap(*strap_figures)
        drawn, pad_length, pad_width, strip_width, emitters = strap_figures
        lines.append(f"* strap in the core {drawn * 1e6:.2f} um to the last of {emitters} emitters, pad"
                     f" {pad_length * 1e6:.2f} by {pad_width * 1e6:.2f} um, strip {strip_width * 1e6:.2f} um wide:"
                     f" L {strap_l * 1e12:.2f} pH, R {strap_r * 1e3:.1f} mohm")
    lines += [
        f".subckt {name} a b gnd",
        "",
        "* skin-effect resistance rises at half the rate of the resistivity",
        f".model line_skin r (tc1={TC_RESISTIVITY / 2} tnom=27)",
        f".model line_dc r (tc1={TC_RESISTIVITY} tnom=27)",
    ]
    start = "a"
    if strap_figures:
        start = "s0"
        lines += [
            "",
            "* strap from the core edge to the emitters",
            f"lstrap a sm {strap_l:.6g}",
            f"rstrap sm s0 line_dc r={strap_r:.6g}",
        ]
    nodes = [start] + [f"n{i}" for i in range(1, sections)] + ["b"]
    for i in range(sections):
        left, right, k = nodes[i], nodes[i + 1], i + 1
        lines += [
            "",
            f"* section {k}",
            f"c{k}_a {left} gnd {capacitance / sections / 2:.6g}",
            f"rdc{k} {left} s{k}_a line_dc r={r_dc:.6g}",
            f"r{k}_skin1 s{k}_a s{k}_b line_skin r={r1:.6g}",
            f"l{k}_skin1 s{k}_a s{k}_b {l1:.6g}",
            f"r{k}_skin2 s{k}_b s{k}_c line_skin r={r2:.6g}",
            f"l{k}_skin2 s{k}_b s{k}_c {l2:.6g}",
            f"l{k} s{k}_c {right} {l_section:.6g}",
            f"c{k}_b {right} gnd {capacitance / sections / 2:.6g}",
        ]
    lines += [f".ends {name}", ""]
    return "\n".join(lines), z0, eps_eff, inductance, capacitance


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--width", type=float, default=10.0, help="strip width in um")
    parser.add_argument("--length", type=float, required=True, help="strip length in um")
    parser.add_argument("--sections", type=int, help="pi sections, by default a twentieth of a wavelength at 120 GHz each")
    parser.add_argument("--name", default="emitter_line", help="subcircuit, written to spice/NAME.spice")
    parser.add_argument("--strap", type=float, nargs=4, metavar=("LENGTH", "PAD_LENGTH", "PAD_WIDTH", "STRIP_WIDTH"),
                        help="the strap as make gds prints it, in um")
    parser.add_argument("--emitters", type=int, default=4, help="Q1 emitters along the strap")
    args = parser.parse_args()

    width, length = args.width * 1e-6, args.length * 1e-6
    strap_figures = None
    if args.strap:
        strap_figures = (*[value * 1e-6 for value in args.strap], args.emitters)
    sections = args.sections or default_sections(width, length)
    command = " ".join(["python3", "scripts/emitter_line.py", *sys.argv[1:]])
    text, z0, eps_eff, inductance, capacitance = spice_text(width, length, sections, strap_figures,
                                                            args.name, command)
    (ROOT / "spice" / f"{args.name}.spice").write_text(text)

    print(f"Z0 {z0:.1f} ohm, eeff {eps_eff:.3f}, L {inductance * 1e12:.2f} pH, C {capacitance * 1e15:.2f} fF,"
          f" {sections} sections")
    strip_dc = TM2_SHEET * length / width
    print(f"Q at 60 GHz {quality_factor(width):.1f}, strip alone {strip_dc * 1e3:.0f} mohm at DC")
    print("| frequency GHz | R target ohm | R model ohm |")
    r_dc, x, targets, z, _ = fit_ladder(width, length)
    for f, t, m in zip(FIT_FREQUENCIES[::6], targets[::6], z.real[::6]):
        print(f"| {f / 1e9:.1f} | {t:.4f} | {m:.4f} |")
    print(f"| DC | {r_dc:.4f} | {r_dc:.4f} |")
    if strap_figures:
        strap_l, strap_r = strap(*strap_figures)
        print(f"strap: L {strap_l * 1e12:.2f} pH, R {strap_r * 1e3:.1f} mohm")


if __name__ == "__main__":
    main()
