#!/usr/bin/env python3
# Runs dac_range.sp on lna_core as signoff netlists it, with the area ratio on every Qb instance
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches/dac_range.sp")
STDCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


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

# deck: our netlist, the corner's header last so that its vdd wins
body = []
for line in open(DECK).read().splitlines()[1:]:
    if "QB_DEVICE" in line:
        body += [line.replace("QB_DEVICE", name) for name in bias]
    elif line.strip().lower() == ".control":
        body += [f'.include "{os.environ["SIGNOFF_HEADER"]}"', "", line]
    else:
        body.append(line)
title = open(DECK).readline().rstrip()
deck = os.path.join(os.environ["SIGNOFF_DIR"], "dac_range.sp")
with open(deck, "w") as out:
    out.write("\n".join([title, f'.include "{os.environ["SIGNOFF_NETLIST"]}"', f'.include "{STDCELLS}"', *body]) + "\n")

done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=os.environ["SIGNOFF_DIR"],
                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
print(done.stdout)
failed = [line for line in done.stdout.splitlines()
          if re.match(r"\s*(error|fatal)\b", line, re.I) or re.search(r"failed!|simulation\(s\) aborted|Timestep too small", line)]
if done.returncode or failed:
    sys.exit(f"dac_range: ngspice failed ({done.returncode}): {failed[0] if failed else 'see the log'}")
