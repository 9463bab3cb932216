# Writes doc/datasheet.rst and its plots doc/datasheet_*.png from the last sign-off run (make datasheet)
import argparse
import io
import pathlib
import re
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from datasheet_data import (DatasheetError, by_corner, by_sample, limit_text, netlist_source,  # noqa: E402
                            read_config, read_curves, read_model_points, read_printed, read_table,
                            read_values, run_identity, spread, worst)

CONFIG = "signoff/quolna.toml"
CORE_CONFIG = "signoff/lna_core.toml"
PNG_LIMIT = 100_000

# a curve must agree with the figure that its own run printed
AGREE_DB = 0.01

# What S21 asks of the reference, from scripts/iref_sensitivity.py on sp's run decks (first pass,
# extracted core) of signoff sim at slow_hot and slow_cold; rerun it when the RF chain changes.
IREF_RUN = ("scripts/iref_sensitivity.py on the sp run decks of ``signoff sim`` at slow_hot and slow_cold, "
            "commit 5e2478f")
IREF_S21_PER_PERCENT_DB = 0.028
IREF_S21_FLOOR_MA = 1.23
IREF_BAND_FLOOR_MA = 1.98
# reference, code and S21 at 60 GHz at 0 C (slow_cold) and 85 C (slow_hot), for three shapes
IREF_SHAPES = [
    ("constant, as in every bench", (2.00, 16, 14.13), (2.00, 17, 11.55)),
    ("PTAT, 2.0 mA at 27 C", (1.82, 13, 13.92), (2.39, 23, 11.90)),
    ("CTAT, -0.33 % per K from 2.0 mA at 27 C", (2.18, 19, 14.30), (1.617, 10, 10.94)),
]
COMPLIANCE_CORNERS = ["typ", "slow_cold", "fast_cold"]
# from just before the reset release (1.095 us in calsim) to the end of the run
SEARCH_START = 1.05e-6

RF_ROWS = ["s21", "s21_band", "s21_ripple", "nf", "s11", "rollett_k", "delta", "s21_frozen", "rollett_k_frozen"]
CIRCUIT_ROWS = ["function", "power", "cal_cycles", "startup", "bias_stability"]
CALIBRATION_ROWS = ["dac_range_low", "dac_range_high", "dac_half_lsb", "dac_compliance", "cal_range_end"]
MISMATCH_ROWS = ["rollett_k_mismatch", "s11_mismatch", "s21_mismatch", "nf_mismatch"]
MODEL_ROWS = ["model_s21", "model_agreement", "model_defaults", "ip1db", "ip1db_agreement"]

NAMES = {
    "s21": "S21 at 60 GHz",
    "s21_band": "smallest S21, 57 to 64 GHz",
    "s21_ripple": "S21 ripple, 57 to 64 GHz",
    "nf": "noise figure at 60 GHz",
    "s11": "largest S11, 57 to 64 GHz",
    "rollett_k": "smallest Rollett K, 1 to 120 GHz",
    "delta": "largest abs(delta), 1 to 120 GHz",
    "s21_frozen": "S21 at 60 GHz, code found at the far temperature",
    "rollett_k_frozen": "smallest K, code found at the far temperature",
    "function": "gain at 60 GHz after calibration",
    "power": "analog supply power after calibration",
    "cal_cycles": "clock cycles from reset release to cal_done",
    "startup": "reference start-up from vdda at 90%",
    "bias_stability": "replica overshoot on the MSB trial step",
    "dac_range_low": "DAC codes to spare below the code needed",
    "dac_range_high": "DAC codes to spare above the code needed",
    "dac_half_lsb": "half a DAC step against the reference",
    "dac_compliance": "code-31 current lost 20 mV above the bias device",
    "cal_range_end": "range_end after calibration",
    "rollett_k_mismatch": "smallest Rollett K, 1 to 120 GHz",
    "s11_mismatch": "largest S11, 57 to 64 GHz",
    "s21_mismatch": "S21 at 60 GHz",
    "nf_mismatch": "noise figure at 60 GHz",
    "model_s21": "model S21 at 60 GHz",
    "model_agreement": "model S21 against the transistors",
    "model_defaults": "model S21 with its own defaults against the transistors",
    "ip1db": "model input 1 dB compression",
    "ip1db_agreement": "model input 1 dB point against the transistors",
}

PORTS = [
    ("rf_in", "input", "RF input on a pad of about 36 fF, 50 ohm, AC-coupled to the input transformer through a series MIM; a shorted TopMetal2 stub from the pad to vss is its ESD path (about 1.9 ohm at DC)"),
    ("rf_out", "output", "RF output, 50 ohm, AC-coupled from the output transformer through a series MIM, about 5 kohm to vss"),
    ("vdda", "supply", "gain stages, bias DAC and comparator; from a supply pad with a vdda-to-vss clamp, "
                              "which the macro does not have"),
    ("vddd", "supply", "calibration logic, at the voltage of vdda"),
    ("vss", "ground", "common ground"),
    ("iref", "input", "reference current into the replica collector, 2.0 mA, at most 10 pF on the pin (see Reference current)"),
    ("clk", "input", "calibration clock, 50 MHz"),
    ("rst_n", "input", "active-low reset, released at least 1 us after vdda has settled within 1 % of its final value"),
    ("cal_done", "output", "high once the calibration code is final"),
    ("cal_start", "input", "a rising edge starts a new calibration without a reset, held two clk cycles at each level"),
    ("override", "input", "high puts override_code and override_half on the DAC and stops the search; its fall starts a calibration"),
    ("override_code[4:0]", "input", "forced DAC code, taken once as the synchronised override rises"),
    ("override_half", "input", "forced half unit, taken with override_code"),
    ("cal_code[4:0]", "output", "readback of the DAC code, final once cal_done is high"),
    ("status[3:0]", "output", "{override, busy, range_end, cal_done}"),
]


class Run:
    """One sign-off run folder and the configuration that it ran."""

    def __init__(self, folder, config):
        self.folder = pathlib.Path(folder)
        self.config_name = config
        self.identity = run_identity(self.folder / "report.json", ROOT)
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.status = read_table(self.folder / "spec" / "table.md")
        self.config = read_config(ROOT / config)
        self.specs = {spec["name"]: spec for spec in self.config["spec"]}
        self.corners = [corner["name"] for corner in self.config["corner"]]

    def run_folder(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: missing")
        return folder

    def printed(self, bench, corner, name):
        return read_printed(self.run_folder(bench, corner) / "run.log", name)

    def source(self, bench):
        # a bench whose rows skip typ (dac_compliance) is read at its first corner
        ran = [corner for corner in self.corners if (self.folder / "spec" / bench / corner).is_dir()]
        if not ran:
            raise DatasheetError(f"{self.folder}/spec/{bench}: no run at any corner")
        corner = "typ" if "typ" in ran else ran[0]
        return netlist_source(self.run_folder(bench, corner) / "cells.spice")

    def row_status(self, name):
        # Rows may share their about text (function_typ and function), and table.md keeps the
        # configuration's order, so the nth row of a text is the nth spec that has it.
        about = self.specs[name]["about"]
        same = [spec["name"] for spec in self.config["spec"] if spec["about"] == about]
        found = self.status.get(about, [])
        if len(found) != len(same):
            raise DatasheetError(f"row {name}: {len(found)} rows of its text in {self.folder}/spec/table.md, "
                                 f"not {len(same)}")
        return re.sub(r" on the \w+", "", found[same.index(name)])

    def corner_figures(self, name):
        figures = by_corner(self.values, name)
        if not figures:
            raise DatasheetError(f"row {name} has no figure in {self.folder}/spec/values.csv")
        return figures

    def describe(self):
        ident = self.identity
        dirty = " with uncommitted changes" if ident["dirty"] else ""
        return (f"``signoff run {self.config_name}`` on commit {ident['commit']}{dirty}, "
                f"report of {ident['date']}, verdict {ident['verdict']}")


def number(value):
    """Three significant figures, but no finer than 0.001, so a figure at the simulator's noise reads 0."""
    if value is None:
        return ""
    if abs(value) < 5e-4:
        return "0"
    if float(value).is_integer() or abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:#.3g}".rstrip(".")


def reflow(text, width=96):
    """Rewraps the plain paragraphs; tables, lists, directives and headings stay as they are."""
    out = []
    for block in text.split("\n\n"):
        lines = block.split("\n")
        heading = len(lines) == 2 and set(lines[1]) <= set("=-")
        special = block.startswith(("..", "- ", "=")) or any(line.startswith(" ") for line in lines)
        if heading or special:
            out.append(block)
        else:
            out.append(textwrap.fill(" ".join(lines), width, break_on_hyphens=False, break_long_words=False))
    return "\n\n".join(out)


def save(figure, path):
    """PNG with a small palette, so that a plot stays well under the size limit."""
    buffer = io.BytesIO()
    figure.tight_layout()
    figure.savefig(buffer, format="png", dpi=90)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = path.stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path}: {size} bytes, more than {PNG_LIMIT}")
    return path


def axes(title, xlabel, ylabel):
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, color="#dddddd")
    return figure, axis


def style(run, corner):
    """One colour a corner, dashed for the crossings of our own."""
    index = run.corners.index(corner)
    return {"color": f"C{index}", "ls": "-" if index < 4 else "--", "label": corner, "lw": 1}


def at(curve, scale, value, column):
    """A curve's value at an exact point of its scale."""
    hits = np.flatnonzero(np.isclose(curve[scale], value, rtol=1e-9, atol=0))
    if len(hits) != 1:
        raise DatasheetError(f"the curve has no single point at {scale} {value:g}")
    return curve[column][hits[0]]


# plots

def frequency_plots(run, out):
    s21 = run.corner_figures("s21")
    nf = run.corner_figures("nf")
    curves, noise = {}, {}
    for corner in run.corners:
        folder = run.run_folder("sp", corner)
        curves[corner] = read_curves(folder / "sp_curves.txt", ["frequency", "s21db", "s11db", "rollett"])
        noise[corner] = read_curves(folder / "nf_curve.txt", ["frequency", "nf_band"])
        if abs(at(curves[corner], "frequency", 60e9, "s21db") - s21[corner]) > AGREE_DB:
            raise DatasheetError(f"{folder}/sp_curves.txt does not give the run's S21 at 60 GHz")
        if abs(at(noise[corner], "frequency", 60e9, "nf_band") - nf[corner]) > AGREE_DB:
            raise DatasheetError(f"{folder}/nf_curve.txt does not give the run's NF at 60 GHz")

    figure, axis = axes("S21 at the calibrated bias", "frequency (GHz)", "S21 (dB)")
    for corner, curve in curves.items():
        axis.plot(curve["frequency"] / 1e9, curve["s21db"], **style(run, corner))
    axis.axhline(run.specs["s21"]["min"], color="k", ls="--", lw=0.8)
    axis.set_xlim(0, 120)
    axis.set_ylim(-30, 25)
    axis.legend(fontsize=7, ncol=2)
    save(figure, out / "datasheet_s21.png")

    figure, axis = axes("S11 at the calibrated bias", "frequency (GHz)", "S11 (dB)")
    for corner, curve in curves.items():
        axis.plot(curve["frequency"] / 1e9, curve["s11db"], **style(run, corner))
    axis.axhline(run.specs["s11"]["max"], color="k", ls="--", lw=0.8)
    axis.axvspan(57, 64, color="#eeeeee")
    axis.set_xlim(40, 80)
    axis.legend(fontsize=7, ncol=2)
    save(figure, out / "datasheet_s11.png")

    figure, axis = axes("Noise figure, 50 ohm source at 290 K", "frequency (GHz)", "NF (dB)")
    for corner, curve in noise.items():
        axis.plot(curve["frequency"] / 1e9, curve["nf_band"], marker="o", ms=3, **style(run, corner))
    axis.axhline(run.specs["nf"]["max"], color="k", ls="--", lw=0.8)
    axis.legend(fontsize=7, ncol=2)
    save(figure, out / "datasheet_nf.png")

    figure, axis = axes("Rollett stability factor", "frequency (GHz)", "K")
    for corner, curve in curves.items():
        axis.semilogy(curve["frequency"] / 1e9, curve["rollett"], **style(run, corner))
    axis.axhline(run.specs["rollett_k"]["min"], color="k", ls="--", lw=0.8)
    axis.set_xlim(0, 120)
    axis.set_ylim(0.5, 1e3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, out / "datasheet_k.png")


def calibration_plot(run, out):
    folder = run.run_folder("calsim", "typ")
    trace = read_curves(folder / "cal_trace.txt", ["time", "code", "half", "replica_a", "reference_a", "cs_v"])
    trace["code"] = np.rint(trace["code"])
    if trace["code"][-1] != run.printed("calsim", "typ", "code"):
        raise DatasheetError(f"{folder}/cal_trace.txt does not end at the run's code")
    vdd = run.config["corner"][run.corners.index("typ")]["vdd"]
    time_us = trace["time"] * 1e6
    shown = time_us >= 1.05

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 5.4), sharex=True)
    top.set_title("Calibration at typ", fontsize=10)
    top.step(time_us[shown], trace["code"][shown] + 0.5 * trace["half"][shown], where="post", lw=1)
    top.set_ylabel("code, half as 0.5")
    middle.plot(time_us[shown], trace["cs_v"][shown], lw=1, label="cs (comparator input)")
    middle.axhline(0.65 * vdd, color="k", ls="--", lw=0.8, label="decision voltage")
    middle.set_ylabel("voltage (V)")
    middle.legend(fontsize=7, loc="lower right")
    bottom.plot(time_us[shown], trace["replica_a"][shown] * 1e3, lw=1, label="replica")
    bottom.plot(time_us[shown], trace["reference_a"][shown] * 1e3, lw=1, ls="--", label="reference")
    bottom.set_ylim(0, 4)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("current (mA)")
    bottom.legend(fontsize=7, loc="lower right")
    for axis in (top, middle, bottom):
        axis.grid(True, color="#dddddd")
    save(figure, out / "datasheet_calibration.png")


def pin_swing(run):
    """Lowest and highest cs (the iref pin) from the reset release on, and the decision voltage, by corner."""
    swing = {}
    for corner in COMPLIANCE_CORNERS:
        folder = run.run_folder("calsim", corner)
        trace = read_curves(folder / "cal_trace.txt", ["time", "cs_v"])
        search = trace["time"] >= SEARCH_START
        if search.sum() < 2:
            raise DatasheetError(f"{folder}/cal_trace.txt does not reach the search")
        vdd = run.config["corner"][run.corners.index(corner)]["vdd"]
        swing[corner] = (trace["cs_v"][search].min(), trace["cs_v"][search].max(), 0.65 * vdd)
    return swing


def model_points(run):
    points = {corner: read_model_points(run.run_folder("model", corner) / "model_points.csv")
              for corner in run.corners}
    errors = run.corner_figures("model_agreement")
    for corner, point in points.items():
        difference = abs(point["model_s21_db"] - point["transistor_s21_db"])
        if abs(difference - errors[corner]) > AGREE_DB:
            raise DatasheetError(f"model_points.csv at {corner} does not give the run's model error")
    return points


def model_plot(run, points, out):
    places = np.arange(len(run.corners))
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.4))
    left.plot(places, [points[corner]["transistor_s21_db"] for corner in run.corners], "o",
              label="extracted transistors")
    left.plot(places, [points[corner]["model_s21_db"] for corner in run.corners], "x", label="model")
    left.set_xticks(places, run.corners, rotation=45, ha="right", fontsize=7)
    left.set_ylabel("S21 at 60 GHz (dB)")
    left.set_title("Model against transistors", fontsize=10)
    left.legend(fontsize=7)
    typical = points["typ"]
    gain = typical["pout_dbm"][0] - typical["pin_dbm"][0]
    right.plot(typical["pin_dbm"], typical["pout_dbm"], lw=1, label="model")
    right.plot(typical["pin_dbm"], typical["pin_dbm"] + gain, "k:", lw=0.8, label="small-signal gain")
    ip1db = run.corner_figures("ip1db")["typ"]
    right.plot([ip1db], [ip1db + gain - 1], "ko", ms=4, label="1 dB compression")
    right.set_xlabel("input power (dBm)")
    right.set_ylabel("output power (dBm)")
    right.set_title("Model compression at 60 GHz, typ", fontsize=10)
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(True, color="#dddddd")
    save(figure, out / "datasheet_model.png")


# text

def table(header, rows):
    cells = [[str(cell) for cell in line] for line in [header] + rows]
    widths = [max(len(line[column]) for line in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in cells]
    return "\n".join([rule, body[0], rule] + body[1:] + [rule])


def characteristics(run, names):
    rows = []
    for name in names:
        spec = run.specs[name]
        figures = run.corner_figures(name)
        least, typical, greatest = spread(figures)
        where, _ = worst(figures, spec)
        rows.append([NAMES[name], number(least), number(typical), number(greatest), spec.get("unit", ""),
                     limit_text(spec, with_unit=False), where, run.row_status(name),
                     spec["figure"].split(".")[0]])
    return table(["parameter", "min", "typ", "max", "unit", "specification", "worst at", "status", "bench"], rows)


def mismatch_table(run):
    rows = []
    for name in MISMATCH_ROWS:
        spec = run.specs[name]
        draws = by_sample(run.values, name)
        if not draws:
            raise DatasheetError(f"row {name} has no mismatch sample in the run")
        where, value = worst(draws, spec)
        outside = sum(1 for _, figure in draws
                      if ("min" in spec and figure < spec["min"]) or ("max" in spec and figure > spec["max"]))
        rows.append([NAMES[name], number(value), spec.get("unit", ""), where, f"{outside} of {len(draws)}",
                     limit_text(spec, with_unit=False), run.row_status(name)])
    return table(["parameter", "worst", "unit", "worst at", "outside the limit", "specification", "status"],
                 rows)


def sources(run, benches):
    return "\n".join(f"- {bench}: {run.source(bench)}" for bench in benches)


def write(run, core, points, out):
    corners = run.config["corner"]
    vdd = [corner["vdd"] for corner in corners]
    temp = [corner["temp"] for corner in corners]

    error = {corner: run.printed("calsim", corner, "cal_error_pct") for corner in run.corners}
    codes = {corner: run.printed("calsim", corner, "code") for corner in run.corners}
    error_least, error_typical, error_greatest = spread(error)
    cal_spec = run.specs["cal_error"]
    draws = by_sample(run.values, "cal_error")
    if not draws:
        raise DatasheetError("row cal_error has no mismatch sample in the run")
    draw_where, draw_worst = worst(draws, cal_spec)

    model_spec = run.specs["model_agreement"]
    model_where, model_worst = worst(run.corner_figures("model_agreement"), model_spec)
    ip1db = run.corner_figures("ip1db")
    ip1db_typical = spread(ip1db)[1]
    ip1db_where, ip1db_worst = worst(ip1db, run.specs["ip1db"])
    model_rows = [[corner, f'{points[corner]["model_s21_db"]:.2f}', f'{points[corner]["transistor_s21_db"]:.2f}',
                   f'{points[corner]["model_s21_db"] - points[corner]["transistor_s21_db"]:+.2f}']
                  for corner in run.corners]

    s21_least, _, s21_greatest = spread(run.corner_figures("s21"))

    vdd_typ = corners[run.corners.index("typ")]["vdd"]
    power_typ = run.corner_figures("power")["typ"]
    swing = pin_swing(run)
    constant, ptat, ctat = IREF_SHAPES
    ptat_rise = 100 * (ptat[2][0] / constant[2][0] - 1)
    ptat_codes = ptat[2][1] - constant[2][1]
    spare = run.corner_figures("dac_range_high")["slow_hot"]
    if spare < ptat_codes:
        ptat_range = (f"dac_range leaves {number(spare)} codes above the needed one at slow_hot (worst of nominal "
                      "and the 3-sigma points of the Qb to Qr ratio), so we estimate that such a part can end "
                      "its search at code 31 with range_end high.")
    else:
        ptat_range = f"dac_range leaves {number(spare)} codes above the needed one at slow_hot, which covers it."
    ctat_band = (" and puts the smallest S21 in the band below 10 dB there" if ctat[2][0] < IREF_BAND_FLOOR_MA
                 else "")

    area = core.identity["figures"].get("lna_core.area_um2")
    if area is None:
        raise DatasheetError(f"{core.folder}/report.json has no lna_core.area_um2")

    text = f"""..
   Generated by scripts/datasheet.py (make datasheet) from the sign-off runs named in it.
   Edit the script and run it again, not this file.

Quolna datasheet
================

Quolna is a 60 GHz low-noise amplifier hard macro on IHP SG13G2. Two common-emitter npn13G2
stages are coupled by stacked octagonal transformers, non-flipped at input and output for a
wideband match and flipped at the interstage. A 5-bit replica-biased current DAC sets the bias
of both stages. At start-up a successive-approximation loop (cal_sar) steps the DAC code until
a StrongARM comparator finds that the replica carries the reference current on iref. The
calibration holds the replica's current to the reference over process, supply and
temperature, and the gain stages run at the replica's current density. It does not hold the
gain, which follows the devices' own speed and the windings' loss: S21 at 60 GHz spans
{s21_least:.1f} to {s21_greatest:.1f} dB over the {len(run.corners)} corners. Once cal_done is high the code is held
and the clock may stop.

Every figure, table and plot below comes from one run, {run.describe()}, unless it
names the drawn core's run, {core.describe()}. This page is written by
scripts/datasheet.py from those runs' folders. Each table names the bench that made its
figures, and the benches simulate these netlists:

{sources(run, ["sp", "calsim", "startup", "bias_step", "dac_range", "dac_compliance"])}
- model: the real-number SystemVerilog model, compared with transistors from the netlists of sp

Extracted layout means the drawn core as Magic extracts it, capacitance only. The transformers,
port trims and emitter line are lumped models beside the core in every bench, and the
schematics carry estimated wire loads.

Ports
-----

{table(["port", "direction", "description"], [list(port) for port in PORTS])}

Operating conditions
--------------------

{table(["parameter", "min", "max", "unit"], [
    ["supply, vdda and vddd", f"{min(vdd):g}", f"{max(vdd):g}", "V"],
    ["temperature", f"{min(temp):g}", f"{max(temp):g}", "C"],
    ["reference current on iref", "2.0", "2.0", "mA"],
    ["calibration clock", "50", "50", "MHz"],
])}

Both supplies run at the same voltage. Every figure is judged at the seven corners below, the
specification's four and three crossings of its ranges.

{table(["corner", "process", "vdd (V)", "temp (C)", "res", "cap", "hbt"],
       [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
         corner.get("res", "typ"), corner.get("cap", "typ"), corner.get("hbt", "typ")] for corner in corners])}

Electrical characteristics
--------------------------

Min and max are taken over the seven corners with nominal matching, and typ is the typ corner.
The RF figures are at the code that the sp bench's own search finds with cs held at the
decision voltage (0.65 vdda). The far temperature is 0 C for a hot corner and 85 C otherwise.

{characteristics(run, RF_ROWS)}

The whole circuit, with cal_sar in d_cosim driving the transistor-level DAC and comparator:

{characteristics(run, CIRCUIT_ROWS)}

The gain stages Q1 and Q2 are single instances that the calibration does not see, so their area
mismatch against the replica moves the stage currents. Over mismatch samples (bench sp) at the
corner where each figure is lowest:

{mismatch_table(run)}

.. image:: datasheet_s21.png
   :alt: S21 against frequency at the seven corners, bench sp

.. image:: datasheet_s11.png
   :alt: S11 against frequency at the seven corners, bench sp

.. image:: datasheet_nf.png
   :alt: noise figure from 50 to 70 GHz at the seven corners, bench sp

.. image:: datasheet_k.png
   :alt: Rollett K against frequency at the seven corners, bench sp

The four plots are bench sp at the seven corners, on the {run.source('sp')}.
The noise figure is from .noise with a 50 ohm source at 290 K and a noiseless 50 ohm load.
The dashed lines are the specification's limits, and S11's band is shaded.

Calibration
-----------

After cal_done the replica current is read at the decision voltage and compared with the
reference. Its error is {number(error_typical)}% at typ and {number(error_least)}% to
{number(error_greatest)}% over the seven corners. With mismatch, the worst of {len(draws)}
samples at {", ".join(cal_spec["corners"])} is {number(draw_worst)}% ({draw_where}), against the
specification's {limit_text(cal_spec)} (status: {run.row_status("cal_error")}). The final code runs
from {min(codes.values()):.0f} at {min(codes, key=codes.get)} to {max(codes.values()):.0f} at
{max(codes, key=codes.get)}.

{characteristics(run, CALIBRATION_ROWS)}

.. image:: datasheet_calibration.png
   :alt: DAC code, cs voltage and replica current against time during calibration at typ

The trace is bench calsim at typ, on the {run.source('calsim')}, one point a nanosecond. The replica current is the reference
current less the meter's and the iref pin capacitor's, so it shows the replica itself only
where cs settles, at the end of each trial and under the meter after cal_done.

Reference current
-----------------

The reference on iref sets the replica's current, and the calibration makes both stages follow
it, so the gain follows the reference. Every bench drives iref with a constant 2.0 mA at every
temperature from a kit PMOS mirror on a bench supply at vdd.

{table(["parameter", "value", "source"], [
    ["current into iref", "2.0 mA", "every bench"],
    ["power of that current", f"{2.0 * vdd_typ:.2f} mW at {vdd_typ:g} V ({2.0 * min(vdd):.2f} to {2.0 * max(vdd):.2f} mW)",
     "2.0 mA times the supply of the reference"],
    ["analog supply power, which leaves it out", f"{number(power_typ)} mW at typ", "calsim, vdda alone"],
    ["S21 at 60 GHz against the reference, slow_hot", f"{IREF_S21_PER_PERCENT_DB:.3f} dB per %", "study below"],
    ["lowest reference for 10 dB of S21 at 60 GHz, slow_hot",
     f"{IREF_S21_FLOOR_MA:.2f} mA ({100 * (1 - IREF_S21_FLOOR_MA / 2.0):.0f} % low)", "study below"],
    ["lowest reference for 10 dB of the smallest S21 in the band, slow_hot",
     f"{IREF_BAND_FLOOR_MA:.2f} mA ({100 * (1 - IREF_BAND_FLOOR_MA / 2.0):.0f} % low)", "study below"],
    *[[f"iref pin voltage from the reset release on, {corner}",
       f"{low:.3f} to {high:.3f} V (decision at {decision:.3f} V)", "calsim"]
      for corner, (low, high, decision) in swing.items()],
])}

The reference's own current is drawn from whatever supplies it, so it comes on top of the
analog supply power row. The reference must deliver its full current with the pin at the
decision voltage (0.65 vdd), where the comparator decides and the final reading is taken.
During the search the pin swings well away from it: it falls while a trial code gives the
replica more than the reference and rises while it gives less, up to where the source itself
runs out of headroom, as the bench mirror does a little below vdd. A reference must stand both
ends and come back to its value within a trial.

The study ({IREF_RUN}) repeats sp's search with the reference moved and reads S21 at the code
it finds. S21 at 60 GHz moves by {IREF_S21_PER_PERCENT_DB:.3f} dB per % of reference at slow_hot
(5 % low and high), where it is lowest, and reaches the specification's 10 dB only at
{IREF_S21_FLOOR_MA:.2f} mA. The smallest S21 in the band has almost no margin there, so
our own row for it holds only down to about {IREF_BAND_FLOOR_MA:.2f} mA. The benches assume a
reference that is constant over temperature. With the same search, a PTAT or CTAT reference
would give these codes and S21 at 60 GHz (the shapes are assumed, the figures are simulated):

{table(["reference", "0 C (mA)", "code", "S21 slow_cold (dB)", "85 C (mA)", "code", "S21 slow_hot (dB)"],
       [[name, f"{cold[0]:.2f}", str(cold[1]), f"{cold[2]:.2f}", f"{hot[0]:.2f}", str(hot[1]), f"{hot[2]:.2f}"]
        for name, cold, hot in IREF_SHAPES])}

A PTAT reference adds gain where it is lowest, with about {ptat_rise:.0f} % more stage current at
85 C, and moves the slow_hot code {ptat_codes} codes up. {ptat_range} A CTAT reference takes
gain away at slow_hot{ctat_band}.

Model
-----

The real-number model takes its parameters from block simulations at each corner and is
compared with the transistors at 60 GHz, with the core's layout extracted as in sp. Its largest
difference from the transistors is {number(model_worst)} dB at {model_where}. Input 1 dB
compression is a stretch goal of the specification ({limit_text(run.specs["ip1db"])}), which is
printed and gates nothing. On the model it is {number(ip1db_typical)} dBm at typ and
{number(ip1db_worst)} dBm at {ip1db_where}.

{characteristics(run, MODEL_ROWS)}

{table(["corner", "model S21 (dB)", "transistor S21 (dB)", "difference (dB)"], model_rows)}

.. image:: datasheet_model.png
   :alt: model and transistor S21 per corner, and the model's compression curve at typ

Layout
------

The drawn core holds both gain stages and the bias mirror with its replica. Its area is
{area:,.0f} um2, from {core.describe()}.

.. image:: lna_core.png
   :alt: layout of the drawn core
"""
    path = out / "datasheet.rst"
    path.write_text(reflow(text))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from the last sign-off run.")
    parser.add_argument("--run", default=str(ROOT / "build/signoff/quolna"))
    parser.add_argument("--core-run", default=str(ROOT / "build/signoff/lna_core"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    try:
        run = Run(args.run, CONFIG)
        core = Run(args.core_run, CORE_CONFIG)
        if not (out / "lna_core.png").is_file():
            raise DatasheetError(f"{out}/lna_core.png: missing (make picture draws it)")
        points = model_points(run)
        frequency_plots(run, out)
        calibration_plot(run, out)
        model_plot(run, points, out)
        path = write(run, core, points, out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path} and its plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
