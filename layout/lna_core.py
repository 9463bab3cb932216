# Draws lna_core from the kit's PCells: klayout -zz -r layout/lna_core.py -rd out=build/layout/lna_core.gds
import math
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = os.path.join(ROOT, "spice/lna_core.spice")
CELLS = {"gain_stage": os.path.join(ROOT, "build/xschem/gain_stage.spice"),
         "bias_mirror": os.path.join(ROOT, "build/xschem/bias_mirror.spice")}
OUT = globals().get("out", os.path.join(ROOT, "build/layout/lna_core.gds"))

# Qb and Qr instances are read from bias_mirror; dummies go at both ends of their row
DUMMIES = int(globals().get("dummies", 1))
GAP = 3.0
NEAR = 1.5
WIRE = 0.5
TM1_WIRE = 1.64
PAD = 0.82
BAND = 3.0

LAYER = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
         "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
         "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "TEXT": (63, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# via between METALS[i] and METALS[i+1]: layer, size, space, enclosure below and above
VIAS = [("Via1", 0.19, 0.29, 0.06, 0.06), ("Via2", 0.19, 0.29, 0.06, 0.06), ("Via3", 0.19, 0.29, 0.06, 0.06),
        ("Via4", 0.19, 0.29, 0.06, 0.06), ("TopVia1", 0.42, 0.42, 0.1, 0.42), ("TopVia2", 0.9, 1.06, 0.5, 0.5)]


# Netlists

def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumk])?", text.strip().lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_subckts(path):
    """Subcircuits of a SPICE file, xschem's commented header included: {name: (pins, params, devices)}."""
    lines = []
    for raw in open(path).read().splitlines():
        line = raw.strip()
        if line.lower().startswith(("**.subckt", "**.ends")):
            line = line[2:]
        elif line.startswith("*+"):
            line = line[1:]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            pins = [w for w in words[2:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[2:] if "=" in w)
            current = subckts.setdefault(words[1], (pins, params, []))
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xqrc":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            current[2].append({"name": words[0].lower(), "nodes": plain[:-1], "model": plain[-1], "params": params})
    return subckts


def value(text, params):
    text = text.strip("{}")
    return number(params.get(text, text))


def expand(instance, subckts):
    """Kit devices of one instance, with local nets mapped to the instance's nets and sizes evaluated."""
    pins, defaults, devices = subckts[instance["model"]]
    params = dict(defaults, **instance["params"])
    nets = dict(zip(pins, instance["nodes"]))
    flat = {}
    for device in devices:
        sizes = {k: value(v, params) for k, v in device["params"].items() if k in ("w", "l", "nx")}
        flat[device["name"]] = {"model": device["model"], "nets": [nets.get(n, n) for n in device["nodes"]], **sizes}
    return flat


def read_design():
    subckts = {}
    for path in list(CELLS.values()) + [CORE]:
        subckts.update(read_subckts(path))
    ports, _, instances = subckts["lna_core"]
    stages = [expand(i, subckts) for i in instances if i["model"] == "gain_stage"]
    mirror = [expand(i, subckts) for i in instances if i["model"] == "bias_mirror"][0]
    return ports, stages, mirror


# Drawing helpers

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")
pcells = {}


def layer(name, purpose=None):
    gds_layer, datatype = LAYER[name]
    return layout.layer(gds_layer, datatype if purpose is None else purpose)


def snap(x):
    return round(x / 0.005) * 0.005


def um(x):
    return f"{round(x * 1e6, 4):g}u"


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(name, x, y, **params):
    cell = pcell(name, **params)
    box = cell.dbbox()
    trans = pya.DCplxTrans(1, 0, False, snap(x - box.left), snap(y - box.bottom))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return Device(cell, trans)


class Device:
    def __init__(self, cell, trans):
        self.cell, self.trans = cell, trans
        self.box = cell.dbbox().transformed(trans)

    def shapes(self, name, purpose=0):
        boxes = []
        it = self.cell.begin_shapes_rec(layer(name, purpose))
        while not it.at_end():
            boxes.append((it.shape(), it.dtrans()))
            it.next()
        return boxes

    def pins(self):
        """Pin boxes of a PCell by its own labels (npn13G2), or by position (rppd: low, high)."""
        labels = [(s.text.string, t * s.dtext.trans.disp) for s, t in self.shapes("TEXT") if s.is_text()]
        boxes = [s.dbbox().transformed(t) for name in ("Metal1", "Metal2") for s, t in self.shapes(name, 2)]
        found = {}
        for text, point in labels:
            for box in boxes:
                if box.contains(pya.DPoint(point.x, point.y)):
                    found[text] = box.transformed(self.trans)
        if not found:
            ends = sorted(boxes, key=lambda b: b.center().y)
            found = {"low": ends[0].transformed(self.trans), "high": ends[-1].transformed(self.trans)}
        return found

    def plate(self, name):
        return [s.dbbox().transformed(t) for s, t in self.shapes(name)][0].transformed(self.trans)


def rect(name, x1, y1, x2, y2, purpose=None):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    top.shapes(layer(name, purpose)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(name, points, width=WIRE):
    """Manhattan wire through points, each segment widened by width/2 all round."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(name, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def stack(x, y, bottom, top_name, size=0.9, top_size=1.64):
    """Metal pads from bottom to top_name centred on x, y, with a via array between each pair.
    The lower pads stay small to keep the RF nets light; TopMetal1 takes its least width."""
    x, y = snap(x), snap(y)
    first, last = METALS.index(bottom), METALS.index(top_name)
    sizes = [top_size if metal == "TopMetal1" else size for metal in METALS]
    for index in range(first, last + 1):
        half = sizes[index] / 2
        rect(METALS[index], x - half, y - half, x + half, y + half)
    for index in range(first, last):
        via, side, space, below, above = VIAS[index]
        count = min(int((sizes[index] - 2 * below + space) // (side + space)),
                    int((sizes[index + 1] - 2 * above + space) // (side + space)))
        span = count * side + (count - 1) * space
        for i in range(count):
            for j in range(count):
                vx = snap(x - span / 2) + i * (side + space)
                vy = snap(y - span / 2) + j * (side + space)
                rect(via, vx, vy, vx + side, vy + side)


labels = {}


def label(net, name, x, y):
    """Port label on metal in the top cell: a pin box and its text."""
    x, y = snap(x), snap(y)
    rect(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2, purpose=2)
    top.shapes(layer(name, 25)).insert(pya.DText(net, pya.DTrans(x, y)))
    labels[net] = (name, x, y)


def vss_band(x1, x2, y):
    """Metal3 band with a 2 um substrate tie under it every 15 um or less."""
    rect("Metal3", x1, y - BAND / 2, x2, y + BAND / 2)
    count = max(2, math.ceil((x2 - x1) / 15.0) + 1)
    for i in range(count):
        tie(x1 + 2 + i * (x2 - x1 - 4) / (count - 1), y)


def tie(x, y):
    """2 um substrate tie centred on x, y, brought up to Metal3."""
    place("ptap1", x - 1.0, y - 1.0, w="2u", l="2u")
    stack(x, y, "Metal1", "Metal3")


# Gain stage
# Q sits with its collector trim and block cap above it and the damper to its right. In a stage
# with its emitter on vss, the base trim and feedback resistor sit beside its base stack, so the RF
# nets stay short and the long run is the feedback node on Metal5. A degenerated stage brings its
# emitter straight out to the core's left edge instead, so its base stack and trim go under Q.
# Devices are found by their schematic names (Q1, C1, C3, R1, C5, R2).

def base_offset(devices):
    """Distance from the npn's left edge to the base stack's centre."""
    probe = Device(pcell("npn13G2", Nx=int(devices["xq1"]["nx"])), pya.DCplxTrans())
    xc = probe.pins()["C"].center().x - probe.box.left
    collector = devices["xc3"]["w"] * 1e6 + 1.2
    return max(NEAR + PAD, collector / 2 - xc + NEAR + 0.45)


def degenerated(devices):
    collector, base, emitter, ground = devices["xq1"]["nets"]
    return emitter != ground


def fill(x1, y1, x2, y2, lower):
    """Via array between METALS[lower] and the metal above over the overlap x1, y1, x2, y2."""
    via, side, space, below, above = VIAS[lower]
    margin = max(below, above)
    counts = [int((length - 2 * margin + space) // (side + space)) for length in (x2 - x1, y2 - y1)]
    spans = [count * side + (count - 1) * space for count in counts]
    for i in range(counts[0]):
        for j in range(counts[1]):
            vx = snap((x1 + x2 - spans[0]) / 2) + i * (side + space)
            vy = snap((y1 + y2 - spans[1]) / 2) + j * (side + space)
            rect(via, vx, vy, vx + side, vy + side)


def draw_emitter_port(npn, net):
    """Emitter strap from the E strip to a pad at the core's left edge, Metal2 up to TopMetal2,
    where the emitter line attaches. Its length and width add series inductance that a C-only
    extraction cannot see."""
    strip = npn.pins()["E"]
    box = npn.box
    left, right = box.left, strip.right
    ye = strip.center().y

    # over the emitters: the E strip's own height, vias all along it
    for index in range(1, 5):
        rect(METALS[index], left, strip.bottom, right, strip.top)
        fill(strip.left, strip.bottom, right, strip.top, index)
    for name in ("TopMetal1", "TopMetal2"):
        rect(name, left, ye - 1.1, right, ye + 1.1)
    fill(strip.left, ye - 1.1, right, ye + 1.1, 5)

    # beside Q: a pad as tall as the device
    for index in range(1, 7):
        rect(METALS[index], left, box.bottom, strip.left, box.top)
        if index < 6:
            fill(left, box.bottom, strip.left, box.top, index)
    label(net, "TopMetal2", left + 0.2, ye)
    return {"length": right - left, "pad": (strip.left - left, box.height()), "strip": strip.height()}


def draw_stage(x, y, devices):
    collector_net, base_net, emitter_net, ground = devices["xq1"]["nets"]
    npn = place("npn13G2", x, y, Nx=int(devices["xq1"]["nx"]))
    pins = npn.pins()
    box = npn.box
    xc = pins["C"].center().x

    trim = devices["xc1"]
    width = trim["w"] * 1e6 + 1.2
    if degenerated(devices):
        # base: B strip down to a stack under Q, the base trim to its right
        # The drop stops at the strip's top edge, because with an odd Nx it runs under the
        # middle collector finger, which a wire end widened past the strip would crowd (M1.b).
        xb, yb = xc, box.bottom - NEAR - PAD
        rect("Metal1", xb - WIRE / 2, yb - WIRE / 2, xb + WIRE / 2, pins["B"].top)
        stack(xb, yb, "Metal1", "TopMetal1")
        base_trim = place("cmim", xb + PAD + NEAR, yb - width / 2, w=um(trim["w"]), l=um(trim["l"]))
    else:
        # base: B strip out to a stack, the base trim just beyond it
        yb = pins["B"].center().y
        xb = box.left - base_offset(devices)
        wire("Metal1", [(pins["B"].left, yb), (xb, yb)])
        stack(xb, yb, "Metal1", "TopMetal1")
        base_trim = place("cmim", xb - PAD - NEAR - width, yb - width / 2, w=um(trim["w"]), l=um(trim["l"]))
    wire("TopMetal1", [(base_trim.plate("TopMetal1").center().x, yb), (xb, yb)], TM1_WIRE)

    # collector: C strip up to a stack, collector trim just above it
    yc = box.top + NEAR + PAD
    wire("Metal1", [(xc, pins["C"].center().y), (xc, yc)])
    stack(xc, yc, "Metal1", "TopMetal1")
    trim = devices["xc3"]
    width = trim["w"] * 1e6 + 1.2
    collector_trim = place("cmim", xc - width / 2, yc + PAD + NEAR, w=um(trim["w"]), l=um(trim["l"]))
    wire("TopMetal1", [(xc, yc), (xc, collector_trim.plate("TopMetal1").center().y)], TM1_WIRE)

    # damper: rppd right of the collector trim and clear of Q, its bottom plate to the upper end
    damp = devices["xr1"]
    plate = collector_trim.plate("Metal5")
    xd = max(collector_trim.box.right + GAP, box.right) + 1.0
    damper = place("rppd", xd, plate.center().y - damp["l"] * 1e6 - 1.5, w=um(damp["w"]), l=um(damp["l"]), b=0)
    ends = damper.pins()
    xd, yd = ends["high"].center().x, ends["high"].top + 0.9
    wire("Metal1", [(xd, ends["high"].center().y), (xd, yd)], 0.3)
    stack(xd, yd, "Metal1", "Metal5")
    wire("Metal5", [(plate.center().x, yd), (xd, yd)], 0.9)
    grounded = [ends["low"]]
    right = max(box.right, damper.box.right)

    # block cap above the collector trim
    block = devices["xc5"]
    width = block["w"] * 1e6 + 1.2
    floor = max(collector_trim.box.top, damper.box.top, yd + 0.5) + NEAR
    block_cap = place("cmim", xc - width / 2, floor, w=um(block["w"]), l=um(block["l"]))
    wire("TopMetal1", [(xc, collector_trim.plate("TopMetal1").center().y),
                       (xc, block_cap.plate("TopMetal1").center().y)], TM1_WIRE)
    feedback = devices["xr2"]
    plate = block_cap.plate("Metal5")
    if feedback["nets"][1] == base_net:
        # shunt feedback: rppd standing on the base stack, its upper end up on Metal5 to the block cap
        resistor = place("rppd", xb - feedback["w"] * 1e6 / 2 - 0.2, yb + 0.45 + 0.5,
                         w=um(feedback["w"]), l=um(feedback["l"]), b=0)
        ends = resistor.pins()
        wire("Metal1", [(xb, ends["low"].center().y), (xb, yb)], 0.3)
        yr = ends["high"].top + 0.9
        wire("Metal1", [(xb, ends["high"].center().y), (xb, yr)], 0.3)
        stack(xb, yr, "Metal1", "Metal5")
        ym = plate.bottom + 1.0
        wire("Metal5", [(xb, yr), (xb, ym), (plate.left + 1.0, ym)], 0.9)
    elif feedback["nets"][1] == ground:
        # second damper: rppd right of the first, its upper end level with the block cap
        resistor = place("rppd", damper.box.right + GAP, plate.center().y - feedback["l"] * 1e6 - 1.5,
                         w=um(feedback["w"]), l=um(feedback["l"]), b=0)
        ends = resistor.pins()
        xr, yr = ends["high"].center().x, ends["high"].top + 0.9
        wire("Metal1", [(xr, ends["high"].center().y), (xr, yr)], 0.3)
        stack(xr, yr, "Metal1", "Metal5")
        wire("Metal5", [(plate.center().x, yr), (xr, yr)], 0.9)
        grounded.append(ends["low"])
        right = max(right, resistor.box.right)
    else:
        raise RuntimeError(f"series RC of {collector_net} ends on {feedback['nets'][1]}, neither base nor vss")

    # vss spine right of the stage: the lower ends of the dampers, and the emitter unless it has a port
    xs = right + GAP + 1.0
    tops = []
    for end in grounded:
        ylow = end.bottom - 0.9
        wire("Metal1", [(end.center().x, end.center().y), (end.center().x, ylow), (xs, ylow)], 0.3)
        stack(xs, ylow, "Metal1", "Metal3")
        tops.append(ylow)
    # Q's collector must lie within 20 um of a substrate tie (LU.b), and the band is too far
    # below once a long damper hangs under the stage, so each stage gets a tie of its own.
    strap, drops = None, []
    if degenerated(devices):
        strap = draw_emitter_port(npn, emitter_net)
        drops.append((box.left + 1.5, box.bottom - NEAR - 1.0))
        tie(*drops[-1])
    else:
        ye = pins["E"].center().y
        wire("Metal2", [(pins["E"].right, ye), (xs, ye)], min(pins["E"].height(), 1.5))
        stack(xs, ye, "Metal2", "Metal3")
        tie(xs, ye - 2.5)
        tops.append(ye)

    label(base_net, "TopMetal1", xb, yb)
    label(collector_net, "TopMetal1", xc, yc)
    return {"box": bounding(), "base_trim": base_trim, "spine": (xs, max(tops)), "drops": drops, "strap": strap}


def bounding():
    return top.dbbox()


def draw_stages(stages, x, y):
    results = []
    for devices in stages:
        start = x if not results else results[-1]["box"].right + 2 * GAP
        if not degenerated(devices):
            width = devices["xc1"]["w"] * 1e6 + 1.2
            start += width + NEAR + PAD + base_offset(devices)
        results.append(draw_stage(start, y, devices))

    # vss band under both stages, every spine and base-trim plate dropped onto it
    band_y = bounding().bottom - GAP - BAND / 2
    x1, x2 = bounding().left, bounding().right
    vss_band(x1, x2, band_y)
    for r in results:
        for xs, ye in [r["spine"]] + r["drops"]:
            wire("Metal3", [(xs, ye), (xs, band_y)], 1.0)
        plate = r["base_trim"].plate("Metal5")
        xp = plate.center().x
        wire("Metal5", [(xp, plate.center().y), (xp, band_y)], 0.9)
        stack(xp, band_y, "Metal3", "Metal5")
    return band_y, x1, x2, [r["strap"] for r in results if r["strap"]]


# Bias mirror
# Qb and Qr alternate as BRRB, repeated, so both sets share one centroid; the collectors
# run to Metal2 tracks above the row and the bases, one net each, to tracks below it.

def mirror_order(count_b, count_r):
    if count_b != count_r or count_b % 2:
        raise RuntimeError(f"common centroid wants equal even counts of Qb and Qr, got {count_b} and {count_r}")
    return ["D"] * DUMMIES + list("BRRB" * (count_b // 2)) + ["D"] * DUMMIES


def draw_mirror(mirror, x, top_y):
    queues = {"B": sorted(k for k in mirror if k.startswith("xqb")),
              "R": sorted(k for k in mirror if k.startswith("xqr"))}
    order = mirror_order(len(queues["B"]), len(queues["R"]))
    supply = mirror[queues["B"][0]]["nets"][0]
    replica = mirror[queues["R"][0]]["nets"][0]

    height = pcell("npn13G2", Nx=1).dbbox().height()
    y = top_y - 2 * GAP - height
    devices, xcur = [], x
    for kind in order:
        npn = place("npn13G2", xcur, y, Nx=1)
        name = None if kind == "D" else queues[kind].pop(0)
        devices.append((name, npn))
        xcur = npn.box.right + 1.0
    row = devices[0][1].box + devices[-1][1].box

    # tracks: collectors above (nb outer, cs inner), bases below in row order
    track = {replica: row.top + 1.2, supply: row.top + 2.4}
    bases = [mirror[name]["nets"][1] for name, _ in devices if name]
    for index, net in enumerate(bases):
        track[net] = row.bottom - 1.2 * (index + 1)

    # emitters and dummies on one Metal2 line
    ye = devices[0][1].pins()["E"].center().y
    wire("Metal2", [(row.left, ye), (row.right, ye)], 1.2)
    for name, npn in devices:
        pins = npn.pins()
        if name is None:
            xd = pins["C"].right - 0.3
            rect("Metal1", xd, pins["B"].bottom, xd + 0.3, pins["C"].top)
            vy = snap(ye - 0.095)
            rect("Via1", xd + 0.055, vy, xd + 0.245, vy + 0.19)
            continue
        collector, base = mirror[name]["nets"][:2]
        xp = pins["C"].center().x
        wire("Metal1", [(xp, pins["C"].center().y), (xp, track[collector])], 0.3)
        stack(xp, track[collector], "Metal1", "Metal2", 0.6)
        wire("Metal1", [(xp, pins["B"].center().y), (xp, track[base])], 0.3)
        stack(xp, track[base], "Metal1", "Metal2", 0.6)

    # base resistors right of the row: upper ends on nb, lower ends to their tracks or decaps
    resistors = sorted((k for k in mirror if mirror[k]["model"] == "rppd"),
                       key=lambda k: (mirror[k]["nets"][1] not in bases, k))
    xr = row.right + GAP
    lower = {}
    for name in resistors:
        device = mirror[name]
        resistor = place("rppd", xr, row.center().y - device["l"] * 1e6 / 2,
                         w=um(device["w"]), l=um(device["l"]), b=0)
        ends = resistor.pins()
        xp = ends["high"].center().x
        wire("Metal1", [(xp, ends["high"].center().y), (xp, track[supply])], 0.3)
        stack(xp, track[supply], "Metal1", "Metal2", 0.6)
        far = [n for n in device["nets"][:2] if n != supply][0]
        lower[far] = (xp, ends["low"])
        xr = resistor.box.right + GAP
    right = xr
    for net in bases:
        xp, end = lower[net]
        wire("Metal1", [(xp, end.center().y), (xp, track[net])], 0.3)
        stack(xp, track[net], "Metal1", "Metal2", 0.6)

    for net, yt in track.items():
        wire("Metal2", [(row.left + 1.0, yt), (right - GAP, yt)], 0.6)

    label(supply, "Metal2", row.left + 1.0, track[supply])
    label(replica, "Metal2", row.left + 1.0, track[replica])
    vb = {net: lower[net] for net in lower if net not in bases}
    return row, ye, right, vb, min(track.values())


def draw_decaps(mirror, x, top_y, vb, track_bottom):
    """Cold-end decaps, a column for each vb net, on one Metal5 plane dropped to a vss band."""
    columns = {}
    for name in sorted(k for k in mirror if mirror[k]["model"] == "cap_cmim"):
        columns.setdefault(mirror[name]["nets"][0], []).append(mirror[name])
    y = top_y - GAP - BAND - GAP
    caps, xcur = {}, x
    for net in sorted(columns):
        ycur = y
        for device in columns[net]:
            width = device["w"] * 1e6 + 1.2
            cap = place("cmim", xcur, ycur - width, w=um(device["w"]), l=um(device["l"]))
            caps.setdefault(net, []).append(cap)
            ycur = cap.box.bottom - 1.0
        xcur = max(c.box.right for c in caps[net]) + 1.0
    block = pya.DBox()
    for column in caps.values():
        for cap in column:
            block += cap.box
    rect("Metal5", block.left, block.bottom, block.right, block.top)
    lower_band = y + BAND / 2
    vss_band(block.left, block.right, lower_band)
    for i in range(4):
        xp = block.left + 2 + i * (block.width() - 4) / 3
        wire("Metal5", [(xp, block.top - 1.0), (xp, lower_band)], 0.9)
        stack(xp, lower_band, "Metal3", "Metal5")

    # each column's plates joined on TopMetal1 down its middle, then up to its resistor
    for level, (net, (xp, end)) in enumerate(sorted(vb.items(), key=lambda item: item[1][0])):
        plates = [cap.plate("TopMetal1") for cap in caps[net]]
        joined = plates[0] + plates[-1]
        xt = min(max(xp, joined.left + 2.0), joined.right - 2.0)
        yj = plates[0].top - 2.0
        wire("TopMetal1", [(xt, plates[0].center().y), (xt, plates[-1].center().y)], TM1_WIRE)
        ys = track_bottom - 2.4 - 4.0 * level
        wire("Metal1", [(xp, end.center().y), (xp, ys)], 0.3)
        stack(xp, ys, "Metal1", "TopMetal1")
        wire("TopMetal1", [(xp, ys), (xt, ys), (xt, yj)], TM1_WIRE)
        label(net, "TopMetal1", xt, yj)
    return block, lower_band


def main():
    ports, stages, mirror = read_design()
    band_y, x1, x2, straps = draw_stages(stages, 0.0, 0.0)
    row, ye, right, vb, track_bottom = draw_mirror(mirror, x1 + 6.0, band_y - BAND / 2)
    decap_row, lower_band = draw_decaps(mirror, x1, track_bottom - 4.0 * len(vb), vb, track_bottom)

    # vss: mirror emitter line to both bands by Metal3 risers at the row's ends
    for xp in (row.left - GAP, right):
        wire("Metal2", [(row.left, ye), (xp, ye)] if xp < row.left else [(row.right, ye), (xp, ye)], 1.2)
        stack(xp, ye, "Metal2", "Metal3")
        wire("Metal3", [(xp, band_y), (xp, lower_band)], 1.0)
    label("vss", "Metal3", x1 + 1.0, band_y)

    missing = [p for p in ports if p not in labels]
    if missing:
        raise RuntimeError(f"ports with no label: {' '.join(missing)}")
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    box = top.dbbox()
    print(f"lna_core: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2 -> {OUT}")
    for strap in straps:
        print(f"emitter strap: {strap['length']:.2f} um from the edge to the last emitter, pad {strap['pad'][0]:.2f}"
              f" um long and {strap['pad'][1]:.2f} um wide, then {strap['strip']:.2f} um wide over the emitters")


main()
