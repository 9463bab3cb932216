#!/usr/bin/env python3
# Records too long for CI, on quolna_model with the parameters of the model bench's runs
import argparse
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from model_figures import ModelBenchError, Z0, input_1db_point, parse_figures, parse_sweep  # noqa: E402

SOURCES = [os.path.join(ROOT, path) for path in ("model/quolna_model.sv", "rtl/cal_sar.sv", "benches/model_tb.sv")]
FIGURES = ["model_cal_done", "model_code", "model_half", "model_range_end", "model_replica_ma",
           "model_s21_db", "model_nf_db"]
NOMINAL_REFERENCE = 2.0e-3


def run_folder(corner):
    folder = os.path.join(ROOT, "build/signoff", f"model_{corner}", "spec/model", corner)
    if not os.path.isfile(os.path.join(folder, "model_params.svh")):
        raise ModelBenchError(f"no model parameters at {corner} in {folder}: run the model bench there first")
    return folder


def compile_model(corner, work):
    target = os.path.join(work, f"model_{corner}.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", run_folder(corner), "-s", "model_tb", "-o", target, *SOURCES],
                   check=True)
    return target


def simulate(program, reference, sweep_file, count):
    done = subprocess.run(["vvp", "-n", program, f"+reference={reference:.9e}", f"+sweep={sweep_file}"],
                          capture_output=True, text=True)
    if done.returncode:
        raise ModelBenchError(f"vvp {program} failed: {done.stdout[-500:]} {done.stderr[-500:]}")
    return parse_figures(done.stdout, FIGURES), parse_sweep(done.stdout, count)


def write_sweep(path, powers):
    with open(path, "w") as out:
        out.write("\n".join(f"{math.sqrt(2 * Z0 * 1e-3 * 10 ** (pin / 10)):.12e}" for pin in powers) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", default=os.path.join(ROOT, "build/model"))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    # full compression curve at the corner, 0.1 dB steps
    powers = [-50 + 0.1 * k for k in range(501)]
    fine = os.path.join(args.out, "sweep_fine.txt")
    write_sweep(fine, powers)
    program = compile_model(args.corner, args.out)
    figures, points = simulate(program, NOMINAL_REFERENCE, fine, len(powers))
    ip1db = input_1db_point(points, figures["model_s21_db"])
    with open(os.path.join(args.out, f"compression_{args.corner}.csv"), "w") as out:
        out.write("pin_dbm,pout_dbm,gain_db\n")
        out.writelines(f"{pin:.2f},{pout:.4f},{pout - pin:.4f}\n" for pin, pout in points)
    print(f"{args.corner}: S21 {figures['model_s21_db']:.3f} dB, input 1 dB point {ip1db:.2f} dBm "
          f"from {len(points)} points")

    # calibration at every corner over a spread of bench reference currents
    one = os.path.join(args.out, "sweep_one.txt")
    write_sweep(one, [-60.0])
    references = [1.0e-3 + 0.1e-3 * k for k in range(27)]
    with open(os.path.join(args.out, "calibration.csv"), "w") as out:
        out.write("corner,reference_ma,code,half,range_end,replica_ma,error_pct,s21_db,nf_db\n")
        for corner in args.corners:
            program = compile_model(corner, args.out)
            worst = 0.0
            in_range = []
            for reference in references:
                figures, _ = simulate(program, reference, one, 1)
                if figures["model_cal_done"] != 1:
                    raise ModelBenchError(f"no cal_done at {corner} with {reference * 1e3:.2f} mA")
                error = 100 * (figures["model_replica_ma"] / (reference * 1e3) - 1)
                if not figures["model_range_end"]:
                    worst = max(worst, abs(error))
                    in_range.append(reference)
                out.write(f"{corner},{reference * 1e3:.2f},{figures['model_code']:.0f},{figures['model_half']:.0f},"
                          f"{figures['model_range_end']:.0f},{figures['model_replica_ma']:.4f},{error:.3f},"
                          f"{figures['model_s21_db']:.3f},{figures['model_nf_db']:.3f}\n")
            if not in_range:
                raise ModelBenchError(f"every reference sets range_end at {corner}")
            print(f"{corner}: references {min(in_range) * 1e3:.1f} to {max(in_range) * 1e3:.1f} mA in range, "
                  f"largest replica error there {worst:.2f} %")


if __name__ == "__main__":
    try:
        main()
    except (ModelBenchError, OSError, subprocess.CalledProcessError) as failure:
        sys.exit(f"model_records: {failure}")
