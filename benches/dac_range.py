#!/usr/bin/env python3
# Runs dac_range.sp on lna_core as signoff netlists it, with the area ratio on every Qb instance
import math
import os
import re
import subprocess
import sys
from statistics import NormalDist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches/dac_range.sp")

# the kit draws every npn13G2 instance's area as agauss(1, 0.1), whatever its Nx
AREA_SIGMA = 0.1
TAIL = NormalDist().cdf(-3)


def ratio_quantile(probability, bias_count, replica_count, sigma=AREA_SIGMA):
    """Quantile of the Qb to Qr area ratio, each side the sum of its instances' areas.

    With A and B the mean areas of Qb and Qr, P(A/B <= r) = P(A - rB <= 0) as long as B > 0,
    and B <= 0 lies 10 sigma or more away. A - rB is normal, so the quantile solves
    (r - 1)**2 = z**2 * (var(A) + r**2 * var(B)).
    """
    z = NormalDist().inv_cdf(probability)
    bias_var = sigma**2 / bias_count
    replica_var = sigma**2 / replica_count
    a = 1 - z * z * replica_var
    c = 1 - z * z * bias_var
    root = math.sqrt(1 - a * c)
    return (1 + math.copysign(root, z)) / a


def statements(path):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in open(path).read().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def read_subckts(path):
    subckts, current = {}, None
    for line in statements(path):
        words = [w for w in line.split() if "=" not in w and w.lower() != "params:"]
        head = words[0].lower()
        if head == ".subckt":
            current = subckts.setdefault(words[1].lower(), (words[2:], []))
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            current[1].append((head, words[1:-1], words[-1].lower()))
    return subckts


def npn_collectors(subckts, cell, path, nets):
    """(ngspice name of the inner VBIC device, collector net at lna_core's ports) of every npn13G2 under cell."""
    pins, instances = subckts[cell]
    local = dict(zip(pins, nets))
    for name, nodes, model in instances:
        mapped = [local.get(node, f"{path}.{node}") for node in nodes]
        if model == "npn13g2":
            yield ".".join(["q", *path.split(".")[1:], name, "qnpn13g2"]), mapped[0]
        elif model in subckts:
            yield from npn_collectors(subckts, model, f"{path}.{name}", mapped)


def main():
    stdcells = os.path.join(os.environ["PDK_ROOT"],
                            "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

    # Qb and Qr in this netlist, by their collectors
    subckts = read_subckts(os.environ["SIGNOFF_NETLIST"])
    ports = subckts["lna_core"][0]
    devices = list(npn_collectors(subckts, "lna_core", "top.xcore", ports))
    bias = [name for name, collector in devices if collector == "nb"]
    replica = [name for name, collector in devices if collector == "cs"]
    print(f"Qb devices: {' '.join(bias)}")
    print(f"Qr devices: {' '.join(replica)}")
    if not bias or len(bias) != len(replica):
        sys.exit(f"dac_range: found {len(bias)} Qb and {len(replica)} Qr devices in {os.environ['SIGNOFF_NETLIST']}")

    # 3 sigma points of the area ratio, as probabilities
    ratio_low = ratio_quantile(TAIL, len(bias), len(replica))
    ratio_high = ratio_quantile(1 - TAIL, len(bias), len(replica))
    print(f"Qb to Qr area ratio at {100 * TAIL:.3f} % and {100 * (1 - TAIL):.3f} %: {ratio_low:.4f} and {ratio_high:.4f}")

    # deck: our netlist, the corner's header last so that its vdd wins
    body = []
    for line in open(DECK).read().splitlines()[1:]:
        line = line.replace("RATIO_LOW", f"{ratio_low:.6f}").replace("RATIO_HIGH", f"{ratio_high:.6f}")
        if "QB_DEVICE" in line:
            body += [line.replace("QB_DEVICE", name) for name in bias]
        elif line.strip().lower() == ".control":
            body += [f'.include "{os.environ["SIGNOFF_HEADER"]}"', "", line]
        else:
            body.append(line)
    title = open(DECK).readline().rstrip()
    deck = os.path.join(os.environ["SIGNOFF_DIR"], "dac_range.sp")
    with open(deck, "w") as out:
        out.write("\n".join([title, f'.include "{os.environ["SIGNOFF_NETLIST"]}"', f'.include "{stdcells}"', *body]) + "\n")

    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=os.environ["SIGNOFF_DIR"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(done.stdout)
    failed = [line for line in done.stdout.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or re.search(r"failed!|simulation\(s\) aborted|Timestep too small", line)]
    if done.returncode or failed:
        sys.exit(f"dac_range: ngspice failed ({done.returncode}): {failed[0] if failed else 'see the log'}")


if __name__ == "__main__":
    main()
