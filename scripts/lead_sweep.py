#!/usr/bin/env python3
# sp with the inductance of the vdda package lead swept, and the value that gives the smallest K
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from area_figures import (SplitError, run_all, run_variant, set_parameter, smallest, spiceinit,  # noqa: E402
                          write_report)

FIGURES = ["s21_db", "s11_max_db", "k_min", "delta_max", "nf_db"]
INDUCTANCES = [0.3e-9, 0.5e-9, 0.75e-9, 1.0e-9, 1.25e-9, 1.5e-9, 2.0e-9]


def simulate(run, inductance, out):
    deck = set_parameter((run / "run.sp").read_text(), "package_lead", "l", inductance)
    return run_variant(out / f"{run.name}_{inductance * 1e12:.0f}ph", deck, (run / "cells.spice").read_text(),
                       spiceinit(run), FIGURES)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=pathlib.Path, help="sp run folder (spec/sp/CORNER) of signoff sim")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "lead_sweep")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()

    results = run_all(args.jobs, {inductance: (simulate, args.run, inductance, args.out) for inductance in INDUCTANCES})

    lines = [f"{args.run.name}", "lead (nH)  S21 (dB)  S11 (dB)  K       abs(delta)  NF (dB)"]
    for inductance, r in results.items():
        lines.append(f"{inductance * 1e9:9.2f}  {r['s21_db']:8.2f}  {r['s11_max_db']:8.2f}  {r['k_min']:6.4f}  "
                     f"{r['delta_max']:10.3f}  {r['nf_db']:7.2f}")
    worst = smallest(results, "k_min")
    lines.append(f"smallest K {results[worst]['k_min']:.4f} at {worst * 1e9:g} nH")
    text = "\n".join(lines)
    write_report(text, args.out / f"lead_sweep_{args.run.name}.txt")


if __name__ == "__main__":
    try:
        main()
    except SplitError as error:
        sys.exit(f"lead_sweep: {error}")
