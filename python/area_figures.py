"""Split a gain stage's mismatch into the part that its current causes and the part of the device itself."""
import concurrent.futures
import math
import pathlib
import re
import shutil
import subprocess


class SplitError(Exception):
    pass


# figures that sp prints in its first pass, and the ones the split reports
PRINTED = ["code", "stage1_ma_per_emitter", "stage2_ma_per_emitter", "s21_db", "k_min", "nf_db"]
FIGURES = ["s21_db", "k_min", "nf_db"]
STAGES = {"stage1": ("c1", "vb1"), "stage2": ("c2", "vb2")}


def statements(text):
    """SPICE lines with continuations joined and comments dropped, each with the index of its first line."""
    lines = []
    for index, raw in enumerate(text.splitlines()):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append([index, line])
    return lines


def read_subckts(text):
    """{name: (pins, [(instance, nodes, model, line index)])} of every subcircuit in a netlist."""
    subckts, current = {}, None
    for index, line in statements(text):
        words = [word for word in line.split() if "=" not in word and word.lower() != "params:"]
        head = words[0].lower()
        if head == ".subckt":
            current = subckts.setdefault(words[1].lower(), ([w.lower() for w in words[2:]], []))
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            current[1].append((head, [w.lower() for w in words[1:-1]], words[-1].lower(), index))
    return subckts


def stage_devices(subckts, collector, cell="lna_core", path="q.xdut.xcore"):
    """ngspice names of the inner VBIC devices of every npn13G2 under cell whose collector is the net given."""
    if cell not in subckts:
        raise SplitError(f"no subcircuit {cell} in the netlist")

    def walk(name, nets, prefix):
        pins, instances = subckts[name]
        local = dict(zip(pins, nets))
        for instance, nodes, model, _ in instances:
            mapped = [local.get(node, f"{prefix}.{node}") for node in nodes]
            if model == "npn13g2":
                if mapped[0] == collector:
                    yield f"{prefix}.{instance}.qnpn13g2"
            elif model in subckts:
                yield from walk(model, mapped, f"{prefix}.{instance}")

    found = list(walk(cell, subckts[cell][0], path))
    if not found:
        raise SplitError(f"no npn13G2 with its collector on {collector} under {cell}")
    return found


def split_feed(text, cold_end, shift, node="nbs"):
    """The netlist with the rppd from nb to cold_end fed from a new node, shift volts above nb.

    Exactly one such resistor must exist, in whichever subcircuit holds it (the bias mirror in the
    schematic, lna_core itself once extracted). The DC source goes into that subcircuit.
    """
    lines = text.splitlines()
    subckts = read_subckts(text)
    matches = [(name, index) for name, (_, instances) in subckts.items()
               for _, nodes, model, index in instances
               if model == "rppd" and sorted(nodes[:2]) == sorted(["nb", cold_end])]
    if len(matches) != 1:
        raise SplitError(f"expected one rppd from nb to {cold_end}, found {len(matches)}")
    name, index = matches[0]
    words = lines[index].split()
    words[1 if words[1].lower() == "nb" else 2] = node
    lines[index] = " ".join(words)
    header = next(i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name])
    while header + 1 < len(lines) and lines[header + 1].startswith("+"):
        header += 1
    lines.insert(header + 1, f"vsplit {node} nb dc {shift:.6g}")
    return "\n".join(lines) + "\n"


def one_pass(deck, alters):
    """The sp run deck with the alter lines placed before the search and its second pass dropped."""
    marker = "foreach pass 1 2"
    if deck.count(marker) != 1:
        raise SplitError("the sp deck has no single 'foreach pass 1 2' line")
    return deck.replace(marker, "\n".join(alters + ["foreach pass 1"]))


def pin_code(deck, code):
    """The sp run deck with the searched code replaced by the code given, once the search is over.

    A stage's base feed moves the trials' operating points a little, and at a corner where a
    decision is marginal that alone can change the code, which would swamp the split.
    """
    marker = "alter vhalf dc = $&vs"
    if deck.count(marker) != 1:
        raise SplitError("the sp deck has no single line that switches the half unit on")
    if not 0 <= code <= 31:
        raise SplitError(f"code {code} is outside 0 to 31")
    lines = [f"alter vc{bit} dc = {'$&vs' if code >> bit & 1 else 0}" for bit in range(5)]
    lines.append(f"let code = {code}")
    return deck.replace(marker, "\n".join(lines + [marker]))


def parse_printed(text, names=PRINTED):
    """The figures named from ngspice's output; every one must be there, once."""
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        if name in names:
            if name in values:
                raise SplitError(f"{name} printed twice")
            try:
                values[name] = float(value)
            except ValueError:
                raise SplitError(f"{name} = {value} is not a number") from None
            if not math.isfinite(values[name]):
                raise SplitError(f"{name} = {value} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise SplitError(f"not printed: {', '.join(missing)}")
    return values


def shares(nominal, both, device, current):
    """Per figure, the change with the area free, with the current held, and with the current alone.

    device is the run with the stage's area moved and its current brought back to nominal;
    current is the run with the area nominal and the current moved as far as the area moved it.
    The device's share is its change against the sum of the two changes' magnitudes.
    """
    out = {}
    for figure in FIGURES:
        change_device = device[figure] - nominal[figure]
        change_current = current[figure] - nominal[figure]
        total = abs(change_device) + abs(change_current)
        out[figure] = {
            "both": both[figure] - nominal[figure],
            "device": change_device,
            "current": change_current,
            "device_share": abs(change_device) / total if total else None,
        }
    return out


def scale_element(text, subckt, names, factor):
    """The deck with the value of each named two-terminal element in subckt multiplied by factor."""
    lines = text.splitlines()
    inside, found = False, set()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
        elif inside and words and words[0] == ".ends":
            inside = False
        elif inside and words and words[0] in names:
            if len(words) != 4:
                raise SplitError(f"{words[0]} in {subckt} is not a plain two-terminal element")
            words[3] = f"{float(words[3]) * factor:.6g}"
            lines[index] = " ".join(words)
            found.add(words[0])
    missing = sorted(set(names) - found)
    if missing:
        raise SplitError(f"no {', '.join(missing)} in {subckt}")
    return "\n".join(lines) + "\n"


def set_parameter(text, subckt, name, value):
    """The deck with the default of one parameter on the .subckt line of subckt set to value."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", subckt]]
    if len(headers) != 1:
        raise SplitError(f"expected one subcircuit {subckt}, found {len(headers)}")
    words = lines[headers[0]].split()
    found = [index for index, word in enumerate(words) if word.lower().startswith(f"{name.lower()}=")]
    if len(found) != 1:
        raise SplitError(f"no single parameter {name} on the .subckt line of {subckt}")
    words[found[0]] = f"{name}={value:.6g}"
    lines[headers[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def smallest(results, figure):
    """The key of the result whose figure is smallest, the first of equals."""
    if not results:
        raise SplitError("no results to pick from")
    return min(results, key=lambda key: results[key][figure])


def spiceinit(run):
    """The .spiceinit that signoff wrote for the run folder given, in spice/ of its run."""
    for folder in [run, *run.parents]:
        if (folder / "spice" / ".spiceinit").is_file():
            return folder / "spice" / ".spiceinit"
    raise SplitError(f"no spice/.spiceinit above {run}")


def run_variant(folder, deck, cells, init, names=PRINTED):
    """Run one edited copy of a run deck in its own folder and return the figures named."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    shutil.copy(init, folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SplitError(f"ngspice failed in {folder}")
    try:
        return parse_printed(done.stdout, names)
    except SplitError as error:
        raise SplitError(f"{folder}: {error}") from None


def run_all(jobs, calls):
    """The result of each call, a tuple of a function and its arguments, by its key, in a pool of jobs threads."""
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {key: pool.submit(*call) for key, call in calls.items()}
        return {key: future.result() for key, future in futures.items()}


def write_report(text, path):
    """Print a study's table and keep it in path."""
    print(text)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "\n")
