#!/usr/bin/env python3
# sp's first pass with the reference current moved, for what S21 asks of the iref pin
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from area_figures import SplitError, one_pass, run_all, run_variant, spiceinit, write_report  # noqa: E402

FIGURES = ["code", "replica_ma", "s21_db", "s21_band_min_db", "nf_db", "k_min"]
NOMINAL_MA = 2.0
TARGET = "let iref_target = 2m"
S21_LIMIT_DB = 10.0


def simulate(run, current_ma, out):
    deck = (run / "run.sp").read_text()
    if deck.count(TARGET) != 1:
        raise SplitError(f"{run}/run.sp has no single '{TARGET}' line")
    deck = one_pass(deck, []).replace(TARGET, f"let iref_target = {current_ma:.4f}m")
    return run_variant(out / f"{run.name}_{current_ma:.4f}ma", deck, (run / "cells.spice").read_text(),
                       spiceinit(run), FIGURES)


def crossing(points, limit, figure):
    """The highest current below nominal at which a figure falls to the limit, linear between sweep points."""
    below = sorted((current, figures[figure]) for current, figures in points.items() if current <= NOMINAL_MA)
    for (low, s21_low), (high, s21_high) in zip(reversed(below[:-1]), reversed(below[1:])):
        if s21_low <= limit < s21_high:
            return low + (limit - s21_low) / (s21_high - s21_low) * (high - low)
    return None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", type=pathlib.Path, help="sp run folders (spec/sp/CORNER) of signoff sim")
    parser.add_argument("--currents", type=float, nargs="+",
                        default=[1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.2, 2.4], help="reference currents (mA)")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "iref_sensitivity")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()
    currents = sorted(set(args.currents) | {NOMINAL_MA, 0.95 * NOMINAL_MA, 1.05 * NOMINAL_MA})

    results = run_all(args.jobs, {(run.name, current): (simulate, run, current, args.out)
                                  for run in args.runs for current in currents})

    lines = ["corner          iref (mA)  code  replica (mA)  S21 (dB)  band min (dB)  NF (dB)  K"]
    for run in args.runs:
        points = {current: results[(run.name, current)] for current in currents}
        for current, r in points.items():
            lines.append(f"{run.name:14s}  {current:9.4f}  {r['code']:4.0f}  {r['replica_ma']:12.4f}  "
                         f"{r['s21_db']:8.3f}  {r['s21_band_min_db']:13.3f}  {r['nf_db']:7.3f}  {r['k_min']:.3f}")
        low, high = points[0.95 * NOMINAL_MA], points[1.05 * NOMINAL_MA]
        for figure, label in (("s21_db", "S21 at 60 GHz"), ("s21_band_min_db", "the smallest S21 in the band")):
            slope = (high[figure] - low[figure]) / 10
            lines.append(f"{run.name}: {label} moves {slope:.4f} dB per % of reference current (5 % low and high)")
            fall = crossing(points, S21_LIMIT_DB, figure)
            if fall is None:
                lines.append(f"{run.name}: {label} does not fall to {S21_LIMIT_DB:g} dB between "
                             f"{min(currents):g} mA and {NOMINAL_MA:g} mA")
            else:
                lines.append(f"{run.name}: {label} reaches {S21_LIMIT_DB:g} dB at {fall:.3f} mA, "
                             f"{100 * (1 - fall / NOMINAL_MA):.1f} % below {NOMINAL_MA:g} mA")
    text = "\n".join(lines)
    write_report(text, args.out / "iref_sensitivity.txt")


if __name__ == "__main__":
    try:
        main()
    except SplitError as error:
        sys.exit(f"iref_sensitivity: {error}")
