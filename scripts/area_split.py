#!/usr/bin/env python3
# How much of a gain stage's area mismatch acts through its current, and how much through the device
import argparse
import concurrent.futures
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from area_figures import (FIGURES, STAGES, SplitError, one_pass, pin_code, read_subckts,  # noqa: E402
                          run_variant, shares, spiceinit, split_feed, stage_devices)

# one sigma of the kit's area draw
STEP = 0.1
BOLTZMANN_OVER_Q = 8.617333e-5
TOLERANCE = 0.003


class Corner:
    def __init__(self, run, out):
        self.run, self.out = run, out
        self.deck = (run / "run.sp").read_text()
        self.cells = (run / "cells.spice").read_text()
        self.init = spiceinit(run)
        found = re.search(r"^\.temp\s+(\S+)", self.deck, re.M)
        if not found:
            raise SplitError(f"{run}/run.sp has no .temp line")
        self.thermal_voltage = BOLTZMANN_OVER_Q * (float(found.group(1)) + 273.15)
        self.subckts = read_subckts(self.cells)
        self.code = None

    def simulate(self, stage, area, shift, case="nominal"):
        collector, cold_end = STAGES[stage]
        code = self.code
        folder = self.out / case / f"{stage}_area{area:.3f}_shift{1e3 * shift:+.4f}mV"
        alters = [f"alter @{name}[area] = {area}" for name in stage_devices(self.subckts, collector)]
        deck = one_pass(self.deck, alters)
        values = run_variant(folder, deck if code is None else pin_code(deck, code),
                             split_feed(self.cells, cold_end, shift), self.init)
        if code is not None and values["code"] != code:
            raise SplitError(f"{folder}: code {values['code']:.0f}, not the nominal {code}")
        return values

    def hold(self, stage, area, target, first, case):
        """Shift the stage's base feed until its current per emitter is the target (secant)."""
        key = f"{stage}_ma_per_emitter"
        points = [(0.0, self.simulate(stage, area, 0.0, case)), (first, self.simulate(stage, area, first, case))]
        for _ in range(6):
            (shift_a, run_a), (shift_b, run_b) = points[-2:]
            if abs(run_b[key] / target - 1) < TOLERANCE:
                return shift_b, run_b
            slope = (run_b[key] - run_a[key]) / (shift_b - shift_a)
            if slope <= 0:
                raise SplitError(f"{stage}: current does not rise with the base shift")
            shift = shift_b + (target - run_b[key]) / slope
            points.append((shift, self.simulate(stage, area, shift, case)))
        raise SplitError(f"{stage} at area {area}: current not held within {TOLERANCE:.1%}")

    def case(self, nominal, stage, sign):
        key = f"{stage}_ma_per_emitter"
        area = 1 + sign * STEP
        step = self.thermal_voltage * math.log(area)
        case = f"{stage}_{'up' if sign > 0 else 'down'}"
        both = self.simulate(stage, area, 0.0, case)
        _, device = self.hold(stage, area, nominal[key], -step, f"{case}/device")
        _, current = self.hold(stage, 1.0, both[key], step, f"{case}/current")
        return {"stage": stage, "area": area, "current_nominal": nominal[key], "current_free": both[key],
                "split": shares(nominal, both, device, current)}


def report(corner_name, nominal, cases):
    lines = [f"corner {corner_name}: nominal S21 {nominal['s21_db']:.2f} dB, K {nominal['k_min']:.3f}, "
             f"NF {nominal['nf_db']:.2f} dB, stage 1 {nominal['stage1_ma_per_emitter']:.3f} mA and "
             f"stage 2 {nominal['stage2_ma_per_emitter']:.3f} mA per emitter",
             "stage   area  mA/emitter  figure  area free  device only  current only  device share"]
    for case in cases:
        for figure in FIGURES:
            part = case["split"][figure]
            share = "" if part["device_share"] is None else f"{100 * part['device_share']:.0f} %"
            lines.append(f"{case['stage']}  {case['area']:.2f}  {case['current_free']:.3f}  {figure:7s}  "
                         f"{part['both']:+.3f}  {part['device']:+.3f}  {part['current']:+.3f}  {share}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", type=pathlib.Path, help="sp run folders (spec/sp/CORNER) of signoff sim")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "area_split")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()

    text = []
    for run in args.runs:
        corner = Corner(run, args.out / run.name)
        nominal = corner.simulate("stage1", 1.0, 0.0)
        corner.code = int(nominal["code"])
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            jobs = [pool.submit(corner.case, nominal, stage, sign) for stage in STAGES for sign in (1, -1)]
            cases = [job.result() for job in jobs]
        text.append(report(run.name, nominal, cases))
        print(text[-1], flush=True)
    (args.out / "area_split.txt").write_text("\n\n".join(text) + "\n")


if __name__ == "__main__":
    try:
        main()
    except SplitError as error:
        sys.exit(f"area_split: {error}")
