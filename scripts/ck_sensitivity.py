#!/usr/bin/env python3
# sp with the winding-to-winding capacitance of the non-flipped transformers halved and doubled
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from area_figures import SplitError, run_all, run_variant, scale_element, spiceinit, write_report  # noqa: E402

FIGURES = ["s21_db", "s11_max_db", "k_min", "delta_max", "nf_db", "k_frozen_min"]
SCALES = [0.5, 1.0, 2.0]


def simulate(run, scale, out):
    deck = scale_element((run / "run.sp").read_text(), "xfmr_nonflipped", ["ck_1", "ck_2"], scale)
    return run_variant(out / f"{run.name}_ck{scale:g}", deck, (run / "cells.spice").read_text(), spiceinit(run),
                       FIGURES)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", type=pathlib.Path, help="sp run folders (spec/sp/CORNER) of signoff sim")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "ck_sensitivity")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()

    results = run_all(args.jobs, {(run.name, scale): (simulate, run, scale, args.out)
                                  for run in args.runs for scale in SCALES})

    lines = ["corner          ck    S21 (dB)  S11 (dB)  K      abs(delta)  NF (dB)  K frozen"]
    for run in args.runs:
        for scale in SCALES:
            r = results[(run.name, scale)]
            lines.append(f"{run.name:14s}  x{scale:<3g}  {r['s21_db']:8.2f}  {r['s11_max_db']:8.2f}  {r['k_min']:5.3f}  "
                         f"{r['delta_max']:10.3f}  {r['nf_db']:7.2f}  {r['k_frozen_min']:.3f}")
    for scale in SCALES:
        worst = {figure: (max if figure in ("s11_max_db", "delta_max", "nf_db") else min)(
            results[(run.name, scale)][figure] for run in args.runs) for figure in FIGURES}
        lines.append(f"worst at x{scale:g}: S21 {worst['s21_db']:.2f} dB, S11 {worst['s11_max_db']:.2f} dB, "
                     f"K {worst['k_min']:.3f}, abs(delta) {worst['delta_max']:.3f}, NF {worst['nf_db']:.2f} dB, "
                     f"K frozen {worst['k_frozen_min']:.3f}")
    text = "\n".join(lines)
    write_report(text, args.out / "ck_sensitivity.txt")


if __name__ == "__main__":
    try:
        main()
    except SplitError as error:
        sys.exit(f"ck_sensitivity: {error}")
