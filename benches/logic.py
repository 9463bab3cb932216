#!/usr/bin/env python3
# Runs the logic bench around quolna_model and the reset test of cal_sar under Icarus
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl/cal_sar.sv")
MODEL = os.path.join(ROOT, "model/quolna_model.sv")

BENCHES = {
    "logic_tb": ([RTL, MODEL, os.path.join(ROOT, "benches/logic_tb.sv")], ("checks", "failures")),
    "logic_reset_tb": ([RTL, os.path.join(ROOT, "benches/logic_reset_tb.sv")], ("reset_unknowns", "reset_failures")),
}


class BenchError(Exception):
    pass


def counts(log, names):
    """The counts that a bench prints as 'name = N', each exactly once, after which it must finish."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)$", log, flags=re.M)
        if len(found) != 1:
            raise BenchError(f"{len(found)} lines '{name} = N' in the log")
        values[name] = int(found[0])
    if not re.search(r"\$finish called", log):
        raise BenchError("the bench did not reach $finish")
    return values


def run(name, sources, names, folder):
    image = os.path.join(folder, name + ".vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image, "-s", name] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name} does not compile:\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"{name} exited with {result.returncode}")
    for line in log.splitlines():
        if line.startswith(("FAIL", "unknown", "outputs")):
            print(line)
    return counts(log, names)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/logic")
    os.makedirs(folder, exist_ok=True)
    try:
        model = run("logic_tb", *BENCHES["logic_tb"], folder)
        reset = run("logic_reset_tb", *BENCHES["logic_reset_tb"], folder)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    if model["checks"] == 0:
        print("logic: the bench made no checks", file=sys.stderr)
        return 1
    print(f"checks = {model['checks']}")
    print(f"failures = {model['failures'] + reset['reset_failures']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
