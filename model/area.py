"""Newpeak area: each block's device area summed from its netlist.

Usage: python3 model/area.py [--top np_channel] [--netlist FILE ...] [--gds-dir build/gds]

An estimate from the schematic netlists until a block is drawn, and beside it
the drawn block's bounding box from its GDS where one exists. The rules, per
kit device instance and times its m (units of um; the kit's library runs with
scale 1e-6):

- MIM (sky130_fd_pr__cap_mim_m3_1): (w + 2 e) x (l + 2 e), e = 0.2 um, the
  met3 bottom plate around capm as the kit's own generator draws it
  (bot_surround in libs.tech/magic/sky130A.tcl, sky130_fd_pr__cap_mim_m3_1_draw;
  the KLayout deck's capm.3 asks 0.14 um or more). The 1.2 um between
  neighbouring bottom plates (capm.2b) is not counted, so an array of m units
  is about (w + 1.6)^2 / (w + 0.4)^2 larger drawn. Capacitance is the kit's
  typical law, C = ca (w + dw) (l + dw) m, ca 2 fF/um2, dw 0.15 um
  (parameters_cap_nom.spice: sw_cap_mim_ca, sw_cap_mim_dw).
- Poly resistors (res_high_po, res_xhigh_po): (w + s) x (l + 2 h), the body
  with a head of h = 1.985 um at each end (res_to_endcont: the poly contact
  end beyond the body, in the kit generator's sky130::res_device) and the
  spacing s = 0.48 um to the next segment beside it (res_spacing of the
  generators sky130_fd_pr__res_high_po_*_draw and res_xhigh_po_*_draw).
- n-diffusion resistors (res_generic_nd): the same rule with h = 0.37 um and
  s = 0.30 um (res_to_endcont, res_spacing of sky130_fd_pr__res_generic_nd_draw).
- Transistors (nfet_*, pfet_*), MOS capacitors among them (drain, source and
  body on one node): the drawn diffusion W x (L + 2 d), the gate with a
  source and a drain region of d = 0.29 um each (gate_to_diffcont 0.145 +
  contact_size / 2 0.085 + diff_surround 0.06, the ruleset of sky130A.tcl;
  the netlists' ad = 0.29 W). With nf fingers: (W / nf) x (nf L + (nf + 1) d).
  Wells, guard rings and wiring are not counted.

Plain R, C, V, I and E elements (wire-load estimates, probes) are no devices
and are left out. A kit device without a rule, a missing value, or a netlist
that cannot be read ends the script with an error.
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import netlist as spice  # noqa: E402
from netlist import NetlistError  # noqa: E402

MIM_ENCLOSURE = 0.2
POLY_HEAD = 1.985
POLY_SPACING = 0.48
ND_HEAD = 0.37
ND_SPACING = 0.30
MOS_DIFFUSION = 0.29

NETLISTS = ["np_bias", "np_csa", "np_ota", "np_shaper", "np_channel"]
KINDS = ("mim", "resistor", "mos", "mos_cap")


class Tally:
    """Area by kind (um2) and MIM capacitance (F) of a set of devices."""

    def __init__(self):
        self.area = {kind: 0.0 for kind in KINDS}
        self.mim_farad = 0.0

    def add(self, other):
        for kind in KINDS:
            self.area[kind] += other.area[kind]
        self.mim_farad += other.mim_farad

    @property
    def total(self):
        return sum(self.area.values())


def need(values, name, element):
    if name not in values:
        raise NetlistError(f"{element.name}: no {name} for its area")
    value = values[name]
    if not value > 0:
        raise NetlistError(f"{element.name}: {name} = {value} is no size")
    return value


def device(element, values, tally):
    """Add one kit device's area (and MIM capacitance) to tally."""
    model = element.model
    m = values.get("m", 1.0)
    if m <= 0 or m != int(m):
        raise NetlistError(f"{element.name}: m = {m} is no count")
    if "__cap_mim_m3" in model:
        w, l = need(values, "w", element), need(values, "l", element)
        tally.area["mim"] += (w + 2 * MIM_ENCLOSURE) * (l + 2 * MIM_ENCLOSURE) * m
        tally.mim_farad += spice.mim_farad(w, l, m)
    elif "__res_high_po" in model or "__res_xhigh_po" in model:
        w, l = need(values, "w", element), need(values, "l", element)
        tally.area["resistor"] += (w + POLY_SPACING) * (l + 2 * POLY_HEAD) * m
    elif "__res_generic_nd" in model:
        w, l = need(values, "w", element), need(values, "l", element)
        tally.area["resistor"] += (w + ND_SPACING) * (l + 2 * ND_HEAD) * m
    elif "__nfet_" in model or "__pfet_" in model:
        w, l = need(values, "w", element), need(values, "l", element)
        fingers = values.get("nf", 1.0)
        if fingers < 1 or fingers != int(fingers):
            raise NetlistError(f"{element.name}: nf = {fingers} is no count")
        if len(element.nodes) != 4:
            raise NetlistError(f"{element.name}: a transistor needs four nodes")
        area = w / fingers * (fingers * l + (fingers + 1) * MOS_DIFFUSION) * m
        drain, _, source, body = (node.upper() for node in element.nodes)
        tally.area["mos_cap" if drain == source == body else "mos"] += area
    else:
        raise NetlistError(f"{element.name}: no area rule for {model}")


def cell_tally(net, name, scope, breakout=None, path=""):
    """Tally of one instance of subckt name, whole; breakout collects the
    parameterised children (name, model, parameters, tally) it holds."""
    tally = Tally()
    for element in net.subckt(name).elements:
        if element.kind != "X":
            continue
        if net.is_own(element):
            inner = net.scope(element.model, element.params, scope)
            child = cell_tally(net, element.model, inner, None, path + element.name + ".")
            tally.add(child)
            if breakout is not None and net.subckt(element.model).defaults:
                shown = {key: inner[key] for key in net.subckt(element.model).defaults}
                breakout.append((path + element.name, element.model, shown, child))
        else:
            device(element, net.values(element, scope), tally)
    return tally


def blocks(net, top):
    """Rows (label, tally) per block of top, each parameterised child broken out."""
    rows, whole = [], Tally()
    scope = net.scope(top)
    for element in net.subckt(top).elements:
        if element.kind != "X":
            continue
        if not net.is_own(element):
            raise NetlistError(f"{top}: {element.name} is a device, not a block")
        inner = net.scope(element.model, element.params, scope)
        children = []
        tally = cell_tally(net, element.model, inner, children, element.name + ".")
        whole.add(tally)
        rows.append((f"{element.model} ({element.name})", tally, element.model))
        if children:
            own = Tally()
            own.add(tally)
            for path, model, params, child in children:
                words = " ".join(f"{key}={value:g}" for key, value in params.items())
                rows.append((f"  {path} {model} {words}", child, None))
                for kind in KINDS:
                    own.area[kind] -= child.area[kind]
                own.mim_farad -= child.mim_farad
            rows.append((f"  {element.model}'s own devices", own, None))
    rows.append((f"channel ({top})", whole, None))
    return rows


def gds_area_um2(path):
    """Bounding-box area (um2), width and height (um) of a GDS's top cell."""
    try:
        import klayout.db as db
    except ImportError:
        raise NetlistError(f"{path}: no klayout.db to read it (run with $PYTHON_EXE)") from None
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise NetlistError(f"{path}: unreadable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise NetlistError(f"{path}: {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty():
        raise NetlistError(f"{path}: an empty top cell")
    return box.width() * box.height(), box.width(), box.height()


def report(net, top, gds_dir):
    """The printed table: lines of text."""
    rows = blocks(net, top)
    lines = [f"{'block':66s} {'um2':>10s} {'mm2':>8s} {'MIM um2':>9s} {'res um2':>9s} "
             f"{'MOS um2':>8s} {'MOScap':>7s} {'MIM pF':>7s}"]
    for label, tally, _ in rows:
        lines.append(f"{label:66s} {tally.total:10.0f} {tally.total / 1e6:8.4f} "
                     f"{tally.area['mim']:9.0f} {tally.area['resistor']:9.0f} "
                     f"{tally.area['mos']:8.0f} {tally.area['mos_cap']:7.0f} "
                     f"{tally.mim_farad * 1e12:7.2f}")
    channel = rows[-1][1].total
    drawn = False
    for label, tally, model in rows:
        if model is None:
            continue
        path = pathlib.Path(gds_dir).resolve() / f"{model}.gds"
        if path.exists():
            area, width, height = gds_area_um2(path)
            shown = path.relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path
            lines.append(f"{model} drawn ({shown}): bounding box {width:.1f} x {height:.1f} um, "
                         f"{area:.0f} um2, {area / 1e6:.4f} mm2 (netlist estimate "
                         f"{tally.total / 1e6:.4f} mm2)")
            channel += area - tally.total
            drawn = True
    if drawn:
        lines.append(f"channel with each drawn block at its bounding box: {channel:.0f} um2, "
                     f"{channel / 1e6:.4f} mm2")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="device area of each block from the netlists")
    parser.add_argument("--top", default="np_channel")
    parser.add_argument("--netlist", nargs="+",
                        default=[str(ROOT / "netlist" / f"{name}.spice") for name in NETLISTS])
    parser.add_argument("--gds-dir", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args(argv)
    try:
        print("area: device area from the netlists (rules in model/area.py)")
        for line in report(spice.Netlist(*args.netlist), args.top, args.gds_dir):
            print(line)
    except NetlistError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
