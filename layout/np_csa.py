"""np_csa drawn core."""

import argparse
import math
import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# GDS layers of the kit (sky130A.map)
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "capm": (89, 44),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5),
        "m4": (71, 5), "m5": (72, 5)}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
CUTS = ["mcon", "via1", "via2", "via3", "via4"]
# cut size, pad below, pad above (um)
VIA = {"mcon": (0.17, 0.33, 0.32), "via1": (0.15, 0.32, 0.32),
       "via2": (0.20, 0.40, 0.50), "via3": (0.20, 0.50, 0.50),
       "via4": (0.80, 1.20, 2.00)}
WIRE = {"li": 0.17, "m1": 0.26, "m2": 0.30, "m3": 0.40, "m4": 0.40, "m5": 1.60}

TRACK_PITCH = 0.8
CELL_GAP = 3.5

HIGH_PO_WIDTHS = [0.35, 0.69, 1.41, 2.85, 5.73]


# ---------------------------------------------------------------- netlist

def read_netlist(path, cell):
    """Return (ports, devices) of one subcircuit, continuation lines joined."""
    lines = []
    for raw in open(path):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        params = dict(w.split("=") for w in words if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        devices.append({"name": words[0], "nodes": plain[:-1],
                        "model": plain[-1],
                        "params": {k: float(v) for k, v in params.items()}})
    if ports is None:
        sys.exit(f"np_csa: no subcircuit {cell} in {path}")
    return ports, devices


def fmt(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


# ------------------------------------------------------------ device cells

def mos_fingers(dev):
    """Split m fingers into cells of at most 100 fingers."""
    m = int(dev["params"].get("m", 1))
    cells = max(1, math.ceil(m / 100))
    base = m // cells
    return [base + (1 if i < m % cells else 0) for i in range(cells)]


# extracted length less the drawn legs, per generator and leg count (um)
SNAKE_OFFSET = {
    ("sky130_fd_pr__res_xhigh_po_0p35", 0.35, 8): 2.11,
    ("sky130_fd_pr__res_high_po_0p35", 0.35, 2): -4.03,
    ("sky130_fd_pr__res_high_po_0p69", 0.69, 2): 0.99,
    ("sky130_fd_pr__res_high_po_0p69", 0.69, 8): -0.27,
    ("sky130_fd_pr__res_high_po_0p69", 1.0, 2): 0.68,
    ("sky130_fd_pr__res_high_po_5p73", 5.73, 2): -4.05,
}


def res_geometry(dev):
    """Generator, width and leg length of a snaked poly resistor."""
    w, l = dev["params"]["w"], dev["params"]["l"]
    kind = "xhigh_po" if "xhigh" in dev["model"] else "high_po"
    # take the generator of the next smaller kit width, stretched where needed
    base = max(x for x in HIGH_PO_WIDTHS if x <= w + 1e-6)
    gen = f"sky130_fd_pr__res_{kind}_{base:.2f}".replace(".", "p")
    legs = 8 if l > 100 else 2
    leg = (l - SNAKE_OFFSET.get((gen, w, legs), 0.0)) / legs
    return gen, w, round(leg, 2), legs


def device_cells(devices):
    """Generator calls for every distinct device cell, keyed by cell name."""
    cells = {}
    for dev in devices:
        model, p = dev["model"], dev["params"]
        if "fet" in model:
            fingers = mos_fingers(dev)
            # give the input device's array dummies at its ends
            if sum(fingers) >= 100:
                fingers.append(4)
            for nf in set(fingers):
                cells[mos_cell(dev, nf)] = (model, {"w": p["w"], "l": p["l"], "nf": nf,
                                                    "guard": 1, "viagb": 100})
        elif "res_" in model:
            gen, w, leg, legs = res_geometry(dev)
            cells[res_cell(dev)] = (gen, {"w": w, "wmin": w, "wmax": w, "l": leg, "nx": legs,
                                          "snake": 1, "guard": 0})
        elif "cap_mim" in model:
            cells[mim_cell(dev)] = (model, {"w": p["w"], "l": p["l"]})
    return cells


def write_devices(cells, build):
    listing = os.path.join(build, "layout", "devices.txt")
    os.makedirs(os.path.dirname(listing), exist_ok=True)
    with open(listing, "w") as out:
        for name, (gen, params) in sorted(cells.items()):
            pairs = " ".join(f"{k} {v}" for k, v in params.items())
            out.write(f"{name} {gen} {pairs}\n")
    magicrc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                           "magic", "sky130A.magicrc")
    print(f"np_csa: magic writes {len(cells)} device cells", flush=True)
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", magicrc,
         os.path.join(ROOT, "layout", "devices.tcl")],
        cwd=os.path.dirname(build) or ".", capture_output=True, text=True)
    missing = [n for n in cells if not os.path.exists(
        os.path.join(build, "gds", "devices", n + ".gds"))]
    if run.returncode != 0 or missing:
        sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
        sys.exit(f"np_csa: magic did not write {missing}")


# ---------------------------------------------------------------- drawing

class Drawing:
    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.index = {k: layout.layer(*v) for k, v in LAYER.items()}
        self.text = {k: layout.layer(*v) for k, v in TEXT.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size, height=None):
        h = size if height is None else height
        self.box(layer, x - size / 2, y - h / 2, x + size / 2, y + h / 2)

    def wire(self, layer, x1, y1, x2, y2, width=None):
        half = (width or WIRE[layer]) / 2
        if x1 == x2:
            self.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        elif y1 == y2:
            self.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        else:
            raise ValueError("wires are straight")

    def stack(self, x, y, low, high):
        """Via stack from metal `low` to metal `high` at one point."""
        lo, hi = METALS.index(low), METALS.index(high)
        pads = {}
        for level in range(lo, hi):
            cut, below, above = VIA[CUTS[level]]
            self.square(CUTS[level], x, y, cut)
            pads[level] = max(pads.get(level, 0), below)
            pads[level + 1] = max(pads.get(level + 1, 0), above)
        for level, size in pads.items():
            self.square(METALS[level], x, y, size)

    def label(self, layer, x, y, name):
        self.top.shapes(self.text[layer]).insert(db.DText(name, db.DTrans(x, y)))


def shapes_of(cell, layout, layer):
    index = layout.find_layer(*LAYER[layer])
    if index is None:
        return []
    return [s.dbox for s in cell.shapes(index).each() if s.is_box() or s.is_polygon()]


def bbox_of(boxes):
    out = db.DBox()
    for b in boxes:
        out += b
    return out


# ---------------------------------------------------------------- placement

class Pin:
    def __init__(self, net, x, y, layer):
        self.net, self.x, self.y, self.layer = net, x, y, layer


class Placer:
    """Devices in an upper row (escapes down) and a lower row (escapes up)
    around one channel of horizontal tracks."""

    def __init__(self, layout, top):
        self.d = Drawing(layout, top)
        self.layout, self.top = layout, top
        self.pins = {"upper": [], "lower": []}

    def cell(self, name):
        return self.layout.cell(name)

    def place(self, name, x, y, rotate=False):
        cell = self.cell(name)
        box = cell.dbbox()
        if rotate:
            trans = db.DCplxTrans(1, 180, False, x + box.right, y + box.top)
        else:
            trans = db.DCplxTrans(1, 0, False, x - box.left, y - box.bottom)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    # ---- transistors
    def mos(self, name, x, y0, nets):
        """One finger group; nets = (drain, gate, source, body). Returns right edge."""
        cell = self.cell(name)
        lay = self.layout
        diff = bbox_of(shapes_of(cell, lay, "diff"))
        ring = bbox_of(shapes_of(cell, lay, "tap"))
        m1 = shapes_of(cell, lay, "m1")
        stripes = sorted((b for b in m1 if diff.bottom - 0.01 <= b.center().y <= diff.top + 0.01
                          and b.height() >= diff.height() - 0.05), key=lambda b: b.left)
        top_pads = [b for b in m1 if b.bottom > diff.top]
        bottom_pads = [b for b in m1 if b.top < diff.bottom and b.bottom > ring.bottom + 0.2]
        ring_m1 = [b for b in m1 if b.bottom <= ring.bottom + 0.2]
        box = cell.dbbox()
        left = x + 1.9
        trans = self.place(name, left, y0)
        t = lambda b: trans * b
        cx = (trans * box).center().x
        lo, hi = (trans * box).left, (trans * box).right
        drain, gate, source, body = nets
        d = self.d
        pins = self.pins["upper"]

        # source and drain stripes onto bars, out to each side
        stripes = [t(b) for b in stripes]
        ys = stripes[0].center().y
        if len(stripes) == 2:
            yd = ys
        else:
            ys, yd = ys + diff.height() / 4, ys - diff.height() / 4
        for i, b in enumerate(stripes):
            yb = ys if i % 2 == 0 else yd
            xb = b.center().x
            d.square("m1", xb, yb, 0.26, 0.34)
            d.square("via1", xb, yb, 0.15)
            d.square("m2", xb, yb, 0.26, 0.35)
        s_xs = [b.center().x for b in stripes[0::2]]
        d_xs = [b.center().x for b in stripes[1::2]]
        d.box("m2", lo - 0.85, ys - 0.15, max(s_xs), ys + 0.15)
        d.box("m2", min(d_xs), yd - 0.15, hi + 0.85, yd + 0.15)
        d.stack(lo - 0.7, ys, "m2", "m3")
        d.stack(hi + 0.7, yd, "m2", "m3")
        pins.append(Pin(source, lo - 0.7, ys, "m3"))
        pins.append(Pin(drain, hi + 0.7, yd, "m3"))

        # gate pads joined by a bar above, and below where they alternate
        alternate = len(top_pads) < len(stripes) - 1
        offset = 0.0
        for pads, lift in ((top_pads, 0.45), (bottom_pads, 0.0)):
            if not pads:
                continue
            pads = [t(b) for b in pads]
            bar = bbox_of(pads)
            # widen a lone pad to the metal's minimum area
            grow = max(0.0, (0.4 - bar.width()) / 2)
            d.box("m1", bar.left - grow, bar.bottom, bar.right + grow, bar.top)
            if lift == 0.0 and not alternate:
                continue
            gx, gy = cx + offset, bar.center().y + lift
            d.box("m1", min(gx - 0.16, bar.left), bar.bottom, max(gx + 0.16, bar.right), bar.top)
            d.wire("m1", gx, bar.center().y, gx, gy)
            d.stack(gx, gy, "m1", "m3")
            pins.append(Pin(gate, gx, gy, "m3"))
            offset += 0.9

        # body from the ring's lower side
        rb = t(bbox_of(ring_m1))
        yb = rb.center().y
        d.box("m1", lo - 1.76, yb - 0.13, rb.left + 0.2, yb + 0.13)
        d.stack(lo - 1.6, yb, "m1", "m3")
        pins.append(Pin(body, lo - 1.6, yb, "m3"))
        return hi + 3.2

    # ---- capacitors
    def mim(self, name, count, x, y0, nets, pins=None):
        """`count` squares in two rows, tops joined on m5 and bottoms on m3."""
        cell = self.cell(name)
        box = cell.dbbox()
        m4 = sorted(shapes_of(cell, self.layout, "m4"), key=lambda b: b.left)
        top_plate, strip = m4[0], m4[-1]
        d = self.d
        cols = math.ceil(count / 2) if count >= 4 else count
        rows = []
        for k in range(count):
            c, r = k % cols, k // cols
            if c == 0:
                rows.append([])
            rows[-1].append(self.place(name, x + c * (box.width() + 2.0),
                                       y0 + r * (box.height() + 2.0)))
        for row in rows:
            ym = (row[0] * top_plate).center().y
            for a, b in zip(row, row[1:]):
                d.box("m3", (a * box).right - 0.5, ym - 2, (b * box).left + 0.5, ym + 2)
            xs = [(t * top_plate).center().x for t in row]
            for xv in xs:
                d.stack(xv, ym, "m4", "m5")
            d.box("m5", xs[0] - 1.0, ym - 1.0, xs[-1] + 1.0, ym + 1.0)
        if len(rows) > 1:
            low, high = rows[0][0], rows[1][0]
            xm = (low * box).center().x
            d.box("m3", xm - 2, (low * box).top - 0.5, xm + 2, (high * box).bottom + 0.5)
            xt = (low * top_plate).center().x
            d.box("m5", xt - 1.0, (low * top_plate).center().y, xt + 1.0, (high * top_plate).center().y)
        first, last = rows[0][0], rows[0][-1]
        top, bottom = nets
        pins = self.pins["upper"] if pins is None else pins
        tp = first * top_plate
        sp = last * strip
        ybelow = (first * box).bottom - 2.2
        d.wire("m4", tp.center().x, tp.bottom + 0.3, tp.center().x, ybelow)
        d.stack(tp.center().x, ybelow, "m3", "m4")
        pins.append(Pin(top, tp.center().x, ybelow, "m3"))
        d.wire("m4", sp.center().x, sp.bottom + 0.3, sp.center().x, ybelow)
        d.stack(sp.center().x, ybelow, "m3", "m4")
        pins.append(Pin(bottom, sp.center().x, ybelow, "m3"))
        return (last * box).right + CELL_GAP

    # ---- resistors
    def res(self, name, x, y1, nets, well=None):
        """Snaked resistor hung below y1 with both ends on top, m1 escapes up.
        With `well`, the resistor lies over an n-well of its own tapped to it."""
        cell = self.cell(name)
        box = cell.dbbox()
        li = [b for b in shapes_of(cell, self.layout, "li")]
        margin = 1.6 if well else 0.0
        trans = self.place(name, x + margin, y1 - box.height() - (2.4 if well else 0), rotate=True)
        ends = sorted((trans * b for b in li), key=lambda b: b.left)
        d = self.d
        pins = []
        for end, net in zip(ends, nets):
            xe = end.center().x
            ye = end.top - 0.25
            d.square("mcon", xe, ye, 0.17)
            d.box("m1", xe - 0.145, ye - 0.3, xe + 0.145, ye + 0.3)
            pins.append((net, xe, ye))
        placed = trans * box
        if well:
            # n-well under the body, tapped above it
            d.box("nwell", placed.left - 1.2, placed.bottom - 1.2, placed.right + 1.2, placed.top + 2.6)
            tx, ty = placed.center().x, placed.top + 1.4
            d.box("tap", tx - 0.5, ty - 0.25, tx + 0.5, ty + 0.25)
            d.box("nsdm", tx - 0.63, ty - 0.38, tx + 0.63, ty + 0.38)
            d.square("licon", tx, ty, 0.17)
            d.box("li", tx - 0.25, ty - 0.165, tx + 0.25, ty + 0.165)
            d.stack(tx, ty, "li", "m1")
            pins.append((well, tx, ty))
        return pins, placed.right + margin + (2.0 if well else 1.5)

    # ---- MOS capacitors
    def moscap(self, name, x, y1, nets):
        """MOS capacitor hung below y1 with its gate on top, m1 escapes up.
        nets = (gate, other plate): source, drain and guard ring join the other
        plate on one m2 bar."""
        cell = self.cell(name)
        lay = self.layout
        diff = bbox_of(shapes_of(cell, lay, "diff"))
        ring = bbox_of(shapes_of(cell, lay, "tap"))
        m1 = shapes_of(cell, lay, "m1")
        stripes = [b for b in m1 if b.height() >= diff.height() - 0.05]
        top_pads = [b for b in m1 if b.bottom > diff.top]
        ring_m1 = [b for b in m1 if b.bottom <= ring.bottom + 0.2]
        box = cell.dbbox()
        margin = 1.5
        trans = self.place(name, x + margin, y1 - box.height() - 1.0)
        t = lambda b: trans * b
        placed = t(box)
        gate, plate = nets
        d = self.d

        # gate pads joined on one m1 bar, taken up from its middle
        bar = t(bbox_of(top_pads))
        d.box("m1", bar.left, bar.bottom, bar.right, bar.top)
        pins = [(gate, placed.center().x, bar.center().y)]

        # source and drain stripes on an m2 bar to the left of the cell, where
        # an m1 riser also takes the guard ring's lower side up
        ym = t(diff).center().y
        xl = t(ring).left - 0.8
        for b in stripes:
            xb = t(b).center().x
            d.square("m1", xb, ym, 0.26, 0.34)
            d.square("via1", xb, ym, 0.15)
            d.square("m2", xb, ym, 0.26, 0.35)
        right = max(t(b).center().x for b in stripes)
        d.box("m2", xl - 0.16, ym - 0.15, right, ym + 0.15)
        d.square("m1", xl, ym, 0.26, 0.34)
        d.square("via1", xl, ym, 0.15)
        d.square("m2", xl, ym, 0.26, 0.35)
        rb = t(bbox_of(ring_m1))
        d.box("m1", xl - 0.13, rb.bottom, rb.left + 0.2, rb.top)
        d.wire("m1", xl, rb.center().y, xl, ym)
        pins.append((plate, xl, ym))
        return pins, placed.right + margin + 1.5


def build(args):
    ports, devices = read_netlist(args.netlist, args.cell)
    cells = device_cells(devices)
    if not args.reuse:
        write_devices(cells, args.build)
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        layout.read(os.path.join(args.build, "gds", "devices", name + ".gds"))
    top = layout.create_cell(args.cell)
    placer = Placer(layout, top)
    return ports, devices, cells, layout, top, placer


# ---------------------------------------------------------------- the core

def injection_array(placer, x, y0, units, cf, in_net, out_net, ground):
    """Cf at the centre of a 7 x 7 grid, the units on the inner ring in
    common centroid, dummies on the outer ring. Far plates leave on m2
    below the plates to m1 buses; IN joins the top plates on m5."""
    d = placer.d
    pitch = 8.0
    unit_cell = placer.cell(units[0][1])
    ubox = unit_cell.dbbox()
    um4 = sorted(shapes_of(unit_cell, placer.layout, "m4"), key=lambda b: b.left)
    cf_cell = placer.cell(cf)
    cbox = cf_cell.dbbox()
    cm4 = sorted(shapes_of(cf_cell, placer.layout, "m4"), key=lambda b: b.left)

    # bit groups by size: one pair of opposite places per two units
    pairs = [((1, 1), (5, 5)), ((5, 1), (1, 5)), ((3, 1), (3, 5)), ((1, 3), (5, 3)),
             ((2, 1), (4, 5)), ((4, 1), (2, 5)), ((1, 2), (5, 4)), ((1, 4), (5, 2))]
    groups = {}
    for name, cellname, far in units:
        groups.setdefault(far, []).append(name)
    order = sorted(groups, key=lambda n: -len(groups[n]))
    places = {}
    queue = list(pairs)
    for net in order:
        need = len(groups[net])
        while need >= 2:
            a, b = queue.pop(0)
            places[a] = places[b] = net
            need -= 2
        if need == 1:
            a, b = queue.pop(-1)
            places[a] = net
            places[b] = None
    buses = order[::-1] + [out_net]
    nbus = len(buses)
    y_in = y0 + 1.5
    bus_y = {net: y_in + 2.0 + 0.9 * k for k, net in enumerate(buses)}
    ya = y_in + 2.0 + 0.9 * nbus + 1.0
    xa = x + 0.6 + 1.0 * nbus + 1.0
    center = lambda i, j: (xa + pitch * i + pitch / 2, ya + pitch * j + pitch / 2)
    lines = {net: [] for net in buses}
    dummies = []

    for i in range(7):
        for j in range(7):
            cx, cy = center(i, j)
            if 2 <= i <= 4 and 2 <= j <= 4:
                continue
            trans = db.DCplxTrans(1, 0, False, cx - ubox.center().x, cy - ubox.center().y)
            placer.top.insert(db.DCellInstArray(unit_cell.cell_index(), trans))
            top_plate, strip = trans * um4[0], trans * um4[-1]
            net = places.get((i, j))
            if net is None:
                # dummy: plates shorted, bottom plates joined around the ring
                d.box("m4", top_plate.right - 0.3, cy - 0.5, strip.left + 0.3, cy + 0.5)
                dummies.append((i, j, cx, cy))
                continue
            xs = strip.center().x
            d.stack(xs, cy, "m2", "m3")
            xl = xs + 0.8 * j
            d.wire("m2", xs, cy, xl, cy)
            d.wire("m2", xl, cy, xl, bus_y[net])
            d.stack(xl, bus_y[net], "m1", "m2")
            lines[net].append(xl)
            d.stack(top_plate.center().x, cy, "m4", "m5")

    # feedback capacitor at the centre
    cx, cy = center(3, 3)
    trans = db.DCplxTrans(1, 0, False, cx - cbox.center().x, cy - cbox.center().y)
    placer.top.insert(db.DCellInstArray(cf_cell.cell_index(), trans))
    top_plate, strip = trans * cm4[0], trans * cm4[-1]
    xs = strip.center().x
    d.stack(xs, cy, "m2", "m3")
    d.wire("m2", xs, cy, xs, bus_y[out_net])
    d.stack(xs, bus_y[out_net], "m1", "m2")
    lines[out_net].append(xs)
    d.stack(top_plate.center().x, cy, "m4", "m5")

    # dummies to ground, their bottom plates joined on m3 to each neighbour
    spots = {(i, j): (cx, cy) for i, j, cx, cy in dummies}
    for (i, j), (px, py) in spots.items():
        for di, dj in ((1, 0), (0, 1)):
            if (i + di, j + dj) in spots:
                qx, qy = spots[(i + di, j + dj)]
                d.box("m3", px - 1.0, py - 1.0, qx + 1.0, qy + 1.0)
    gx, gy = spots[(0, 0)]
    d.wire("m3", gx, gy, gx, y_in)
    placer.pins["upper"].append(Pin(ground, gx, y_in, "m3"))

    # IN on m5 over the inner ring and to Cf
    x1 = center(1, 1)[0] - 0.73
    x5 = center(5, 1)[0] - 0.73
    y1, y5 = center(1, 1)[1], center(1, 5)[1]
    d.box("m5", x1 - 0.8, y1 - 0.8, x5 + 0.8, y1 + 0.8)
    d.box("m5", x1 - 0.8, y5 - 0.8, x5 + 0.8, y5 + 0.8)
    d.box("m5", x1 - 0.8, y1 - 0.8, x1 + 0.8, y5 + 0.8)
    d.box("m5", x5 - 0.8, y1 - 0.8, x5 + 0.8, y5 + 0.8)
    d.box("m5", x1 - 0.8, cy - 0.8, top_plate.center().x + 0.8, cy + 0.8)
    xin = center(3, 0)[0] - 0.73
    d.box("m5", xin - 0.8, y_in - 1.0, xin + 0.8, y1)
    d.stack(xin, y_in, "m3", "m5")
    placer.pins["upper"].append(Pin(in_net, xin, y_in, "m3"))
    d.label("m5", xin, y1, in_net)

    # buses to pins at the left
    for k, net in enumerate(buses):
        xp = x + 0.6 + 1.0 * k
        yb = bus_y[net]
        d.wire("m1", xp, yb, max(lines[net]), yb)
        d.stack(xp, yb, "m1", "m3")
        placer.pins["upper"].append(Pin(net, xp, yb, "m3"))
        d.label("m1", xp, yb, net)
    return center(6, 0)[0] + pitch / 2 + CELL_GAP


def is_mos(dev):
    return "fet" in dev["model"]


def mos_cell(dev, nf):
    p = dev["params"]
    return f"np_{dev['model'].split('__')[1]}_w{fmt(p['w'])}_l{fmt(p['l'])}_nf{nf}"


def res_cell(dev):
    gen, w, leg, legs = res_geometry(dev)
    return f"np_{gen.split('__')[1]}_w{fmt(w)}_l{fmt(leg)}_x{legs}"


def mim_cell(dev):
    p = dev["params"]
    return f"np_mim_w{fmt(p['w'])}_l{fmt(p['l'])}"


def draw(placer, ports, devices, y_lower):
    """Upper row at y = 0 upward, lower row hanging from y_lower."""
    byname = {dev["name"]: dev for dev in devices}
    ground = ports[1]
    supply = ports[0]
    x_array = 0.0
    units = [dev for dev in devices if dev["name"].startswith("xcu")]
    cf = byname.get("xcf")
    switches = [dev for dev in devices if is_mos(dev) and re.match(r"xm[itg]\d", dev["name"])]
    # MOS capacitors (drain, source and body on one net) hang in the lower row
    moscaps = [dev for dev in devices if is_mos(dev)
               and dev["nodes"][0] == dev["nodes"][2] == dev["nodes"][3]]
    mos = [dev for dev in devices if is_mos(dev) and dev not in switches + moscaps]
    # the signal path first and side by side, the bias references after it
    path = ["xmin", "xmpc", "xmsink", "xmmd", "xmmo", "xmhz", "xm2", "xm2p"]
    references = [dev for dev in mos if dev["name"] not in path]
    mos = [byname[n] for n in path if n in byname]
    caps = [dev for dev in devices if "cap_mim" in dev["model"] and dev not in units and dev is not cf]
    res = [dev for dev in devices if "res_" in dev["model"]]
    well_res = [dev for dev in res if dev["nodes"][2] != ground]
    shield = [dev for dev in res if dev["name"].startswith("xrsh")]
    others = [dev for dev in res if dev not in well_res and dev not in shield]

    # upper row: switches, injection array, transistors, capacitors
    x = 0.0
    # the compensation capacitor follows the second stage
    small = [dev for dev in caps if int(dev["params"].get("m", 1)) == 1]
    caps = [dev for dev in caps if dev not in small]
    for dev in switches + mos + small + references:
        if not is_mos(dev):
            x = placer.mim(mim_cell(dev), 1, x, 0.0, dev["nodes"][:2])
            continue
        n = dev["nodes"]
        fingers = mos_fingers(dev)
        big = sum(fingers) >= 100
        if big:
            x = placer.mos(mos_cell(dev, 4), x, 0.0, [supply] * 4)
        for nf in fingers:
            x = placer.mos(mos_cell(dev, nf), x, 0.0, n)
        if big:
            x = placer.mos(mos_cell(dev, 4), x, 0.0, [supply] * 4)
        x += CELL_GAP
        if switches and dev is switches[-1]:
            x_array = x
            x = injection_array(placer, x, 0.0,
                                [(u["name"], mim_cell(u), u["nodes"][1]) for u in units],
                                mim_cell(cf), cf["nodes"][0], cf["nodes"][1], ground)
    for dev in caps:
        x = placer.mim(mim_cell(dev), int(dev["params"].get("m", 1)), x, 0.0, dev["nodes"][:2])

    # lower row, from the injection array on, nothing under the switches: Rf
    # over its shield wells, so that the select lines never run beside IN;
    # the gate filters' chains and their MOS capacitors; then the other
    # resistors, under the transistors they serve, so that their nets keep
    # short tracks (doc/failures/csa-layout-filter-capacitors.md)
    groups = []
    for dev in others:
        if groups and set(dev["nodes"][:2]) & set(groups[-1][-1]["nodes"][:2]):
            groups[-1].append(dev)
        else:
            groups.append([dev])
    filters = [group for group in groups if all("xhigh" in dev["model"] for dev in group)]
    rest = [group for group in groups if group not in filters]
    x = x_array
    ends = []
    capacitors = set()
    for dev in well_res + shield + [dev for group in filters for dev in group]:
        n = dev["nodes"]
        well = n[2] if dev in well_res else None
        pins, x = placer.res(res_cell(dev), x, y_lower, n[:2], well=well)
        ends.append(pins)
    for dev in moscaps:
        n = dev["nodes"]
        for nf in mos_fingers(dev):
            pins, x = placer.moscap(mos_cell(dev, nf), x, y_lower, (n[1], n[0]))
            capacitors.add(len(ends))
            ends.append(pins)
    for dev in [dev for group in rest for dev in group]:
        pins, x = placer.res(res_cell(dev), x, y_lower, dev["nodes"][:2])
        ends.append(pins)
    # orient each resistor so that it shares its left end with its left neighbour
    for k, pins in enumerate(ends):
        if k in capacitors:
            continue
        a, b = pins[0], pins[1]
        if k > 0 and b[0] == ends[k - 1][1][0]:
            a, b = (b[0], a[1], a[2]), (a[0], b[1], b[2])
        ends[k] = [a, b] + pins[2:]
    return ends


def route(placer, ends, ports, alone):
    """Join neighbouring resistor ends directly; everything else through one
    channel of m2 tracks between the rows."""
    d = placer.d
    count = {}
    for pins in ends:
        for net, x, y in pins:
            count[net] = count.get(net, 0) + 1
    for pin in placer.pins["upper"]:
        count[pin.net] = count.get(pin.net, 0) + 1
    lower = []
    for k, pins in enumerate(ends):
        for idx, (net, x, y) in enumerate(pins):
            nxt = ends[k + 1] if k + 1 < len(ends) else []
            if idx == 1 and count[net] == 2 and nxt and nxt[0][0] == net and nxt[0][2] == y:
                d.wire("m1", x, y, nxt[0][1], y)
                d.label("m1", (x + nxt[0][1]) / 2, y, net)
                continue
            if idx == 0 and k > 0 and count[net] == 2 and ends[k - 1][1][0] == net \
                    and ends[k - 1][1][2] == y:
                continue
            lower.append(Pin(net, x, y, "m1"))
    upper = placer.pins["upper"]
    nets = {}
    for pin in upper + lower:
        nets.setdefault(pin.net, []).append(pin)

    # pack nets into tracks, left edge first
    spans = sorted((min(p.x for p in ps), max(p.x for p in ps), net) for net, ps in nets.items())
    tracks = [math.inf] * len(alone)
    assign = {net: k for k, net in enumerate(alone)}
    for x1, x2, net in spans:
        if net in assign:
            continue
        for t, last in enumerate(tracks):
            if last + 2.0 < x1:
                tracks[t] = x2
                assign[net] = t
                break
        else:
            assign[net] = len(tracks)
            tracks.append(x2)
    ytop = -3.4
    ytrack = lambda t: ytop - TRACK_PITCH * t
    for x1, x2, net in spans:
        y = ytrack(assign[net])
        d.wire("m2", x1, y, x2, y)
        d.label("m2", x1, y, net)
    for pin in upper:
        y = ytrack(assign[pin.net])
        d.wire("m3", pin.x, pin.y, pin.x, y)
        d.stack(pin.x, y, "m2", "m3")
    for pin in lower:
        y = ytrack(assign[pin.net])
        d.wire("m1", pin.x, pin.y, pin.x, y)
        d.stack(pin.x, y, "m1", "m2")
    # an upper and a lower pin of one net that land close together on its
    # track share one m2 pad, so that their pads leave no notch under m2's
    # spacing
    for net, ps in nets.items():
        y = ytrack(assign[net])
        xs = sorted(p.x for p in ps)
        for a, b in zip(xs, xs[1:]):
            if 0 < b - a < 1.0:
                d.box("m2", a - 0.2, y - 0.2, b + 0.2, y + 0.2)

    # ports that no device uses still get a labelled piece of metal
    for k, port in enumerate(p for p in ports if p not in nets):
        d.box("m2", -8.0 - 3.0 * k, ytop - 0.5, -6.0 - 3.0 * k, ytop + 0.5)
        d.label("m2", -7.0 - 3.0 * k, ytop, port)
    return ytrack(len(tracks)) - 2.0, len(tracks)


def main():
    parser = argparse.ArgumentParser(description="draw the np_csa core")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "netlist", "np_csa.spice"))
    parser.add_argument("--cell", default="np_csa")
    parser.add_argument("--build", default=os.path.join(ROOT, "build"))
    parser.add_argument("--reuse", action="store_true", help="keep the device cells")
    args = parser.parse_args()
    ports, devices, cells, layout, top, placer = build(args)

    # place twice: the channel's height sets the lower row
    y_lower = -40.0
    for attempt in range(2):
        top.clear()
        placer.pins = {"upper": [], "lower": []}
        ends = draw(placer, ports, devices, y_lower)
        # IN on the first track with ground beside it
        alone = [d["nodes"][0] for d in devices if d["name"] == "xcf"] + [ports[1]]
        bottom, ntracks = route(placer, ends, ports, alone)
        y_lower = bottom
    out = os.path.join(args.build, "gds", f"{args.cell}.gds")
    layout.write(out)
    box = top.dbbox()
    print(f"np_csa: wrote {out}: {box.width():.1f} x {box.height():.1f} um, "
          f"{len(devices)} devices, {ntracks} tracks", flush=True)


if __name__ == "__main__":
    main()
