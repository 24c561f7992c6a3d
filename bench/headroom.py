"""Newpeak headroom: each transistor's saturation margin in the whole channel.

Run as signoff's command bench (--bench) from its $SIGNOFF_* variables.
"""

import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import post  # noqa: E402
from channel import Element, netlist_lines  # noqa: E402
from measure import MeasureError  # noqa: E402

# Blocks whose every transistor is judged
JUDGED_BLOCKS = ("np_csa", "np_ota")

# The channel's own netlists, below the cells that signoff supplies
PARENTS = ("netlist/np_shaper.spice", "netlist/np_channel.spice")
TOP = "np_channel"
TOP_INSTANCE = "xdut"

# One 50 fC pulse, the top of the range, after a rest; both ends of OUT's load
PULSE_ARRIVAL = 2e-6
CHARGE_FC = 50.0
PULSE_WIDTH = 5e-9
REST_WINDOW = (1.5e-6, 2e-6)
PULSE_WINDOW = (2e-6, 6e-6)
RUN_STOP = 6e-6
LOADS = [("pad", 20e-12), ("chip", 0.5e-12)]

QUANTITIES = ("vds", "vgs", "vth", "vdsat")
STATES = ("rest", "50fc")

# Devices set aside, each with its reason: (block, test on the device, reason)
SELECT_NETS = {f"sel{bit}" for bit in range(4)} | {f"selb{bit}" for bit in range(4)}
SET_ASIDE = [
    ("np_csa", lambda device: device.gate.lower() in SELECT_NETS,
     "injection switch or select inverter: a logic level, fully on or off"),
    (None, lambda device: device.drain.lower() == device.source.lower(),
     "MOS capacitor: drain and source on one net, no channel current"),
]


class Device:
    """One kit transistor of the channel, with its path in the flattened circuit."""

    def __init__(self, element, path, block):
        if len(element.nodes) != 4:
            raise MeasureError(f"{path}: a transistor needs four nodes, has {len(element.nodes)}")
        self.element = element
        self.path = path
        self.block = block
        self.drain, self.gate, self.source, self.body = element.nodes
        self.model = element.model
        self.label = element.name

    @property
    def vector_prefix(self):
        return f"@m.{self.path}.m{self.model}"

    def vector(self, quantity):
        return f"{self.vector_prefix}[{quantity}]"

    def signature(self):
        nets = lambda names: tuple(sorted(name.lower() for name in names))
        return (self.model, self.gate.lower(), nets([self.drain, self.source]),
                self.body.lower(), _number(self.element.params.get("w")),
                _number(self.element.params.get("l")), _number(self.element.params.get("m", "1")))


def _number(text):
    try:
        return round(float(text), 4)
    except (TypeError, ValueError):
        return text


def is_transistor(element):
    return element.kind == "X" and re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", element.model) is not None


def subcircuits(text):
    """Every subcircuit of a netlist: name -> (ports, elements), continuation lines joined."""
    lines = netlist_lines(text)
    found, name, ports, elements = {}, None, None, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise MeasureError(f"subcircuit {words[1]} opens inside {name}")
            name, ports, elements = words[1].lower(), [w for w in words[2:] if "=" not in w], []
        elif keyword == ".ends":
            if name is None:
                raise MeasureError(".ends with no open subcircuit")
            found[name] = (ports, elements)
            name = None
        elif name is not None and not keyword.startswith("."):
            elements.append(Element(line))
    if name is not None:
        raise MeasureError(f"subcircuit {name} never ends")
    return found


def channel_devices(circuits, top=TOP, prefix=TOP_INSTANCE):
    """Every transistor below the top instance, with its block (the nearest judged subcircuit)."""
    if top not in circuits:
        raise MeasureError(f"no subcircuit {top} in the netlists")
    devices = []

    def walk(name, path, block, depth):
        if depth > 20:
            raise MeasureError(f"{path}: subcircuits nest too deep")
        for element in circuits[name][1]:
            if element.kind != "X":
                continue
            child = f"{path}.{element.name.lower()}"
            if element.model in circuits:
                walk(element.model, child, element.model if element.model in JUDGED_BLOCKS
                     else block, depth + 1)
            elif is_transistor(element) and block is not None:
                devices.append(Device(element, child, block))

    walk(top, prefix, top if top in JUDGED_BLOCKS else None, 0)
    for block in JUDGED_BLOCKS:
        if not any(device.block == block for device in devices):
            raise MeasureError(f"no transistor of {block} found below {top}")
    return devices


def name_from_schematic(devices, schematic):
    """Give extracted devices of np_csa their schematic names where one device matches."""
    by_signature = {}
    for element in schematic:
        if is_transistor(element):
            key = Device(element, element.name, "np_csa").signature()
            by_signature.setdefault(key, []).append(element.name)
    for device in devices:
        if device.block == "np_csa":
            names = by_signature.get(device.signature(), [])
            if len(names) == 1:
                device.label = names[0]


def set_aside(device):
    """The reason a device is not judged, or None."""
    for block, test, reason in SET_ASIDE:
        if (block is None or device.block == block) and test(device):
            return reason
    return None


def margins(values):
    """Saturation margin and weak-inversion Vds (V) at each time point of one device.

    values holds BSIM4's vds, vgs, vth and vdsat, type-normalised (positive for
    a conducting pfet). A device whose drain sits below its source in that
    sense runs reversed: its source is the other diffusion. A point in weak
    inversion (Vgs below Vth) has no strong-inversion margin (NaN); a point
    in strong inversion has no weak-inversion Vds (NaN).
    """
    vds, vgs = np.asarray(values["vds"]), np.asarray(values["vgs"])
    vth, vdsat = np.asarray(values["vth"]), np.asarray(values["vdsat"])
    reversed_ = vds < 0
    vgs_source = np.where(reversed_, vgs - vds, vgs)
    vds_source = np.abs(vds)
    weak = vgs_source < vth
    strong_margin = np.where(weak, np.nan, vds_source - np.abs(vdsat))
    weak_vds = np.where(weak, vds_source, np.nan)
    return strong_margin, weak_vds


def least(array):
    """Smallest finite value, or None."""
    finite = np.asarray(array)[np.isfinite(array)]
    return float(np.min(finite)) if finite.size else None


def deck(header, netlist, devices, load):
    """The whole channel with one 50 fC pulse, saving each judged device's BSIM4 values."""
    current = CHARGE_FC * 1e-15 / PULSE_WIDTH
    start = PULSE_ARRIVAL
    saves = [device.vector(quantity) for device in devices for quantity in QUANTITIES]
    lines = [
        "* Newpeak headroom: every transistor at rest and after 50 fC",
        f".include {header}",
        f".include {netlist}",
        *(f".include {ROOT / parent}" for parent in PARENTS),
        "",
        "* supply",
        "VSUP VDDS 0 {vdd}",
        "RSUP VDDS VDD 0.5",
        "",
        "* detector with one 50 fC pulse of 5 ns",
        "CDET IN 0 10p",
        "ILEAK 0 IN 1n",
        f"IQ 0 IN pulse(0 {current:.6g} {start:.6g} 0.5n 0.5n {PULSE_WIDTH - 0.5e-9:.6g} 1)",
        "",
        "* tester's test level and idle codes",
        "VSTEP STEPS 0 0.05",
        "RSTEP STEPS TEST_STEP 50",
        f"{TOP_INSTANCE.upper()} VDD 0 IN OUT TEST_STEP 0 0 0 0 {TOP}",
        f"COUT OUT 0 {load:.6g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(OUT) v(xdut.csao) i(VSUP) v(VDDS)",
    ]
    for first in range(0, len(saves), 8):
        lines.append("save " + " ".join(saves[first:first + 8]))
    lines += [
        f"tran 5n {RUN_STOP:.6g} 0 20n",
        "wrdata headroom.dat v(OUT) v(xdut.csao) i(VSUP) v(VDDS) " + " ".join(saves),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def rest_power(table):
    """Supply current (uA) and power (mW) at rest, from i(vsup) and v(vdds) over REST_WINDOW."""
    for column in ("i(vsup)", "v(vdds)"):
        if column not in table:
            raise MeasureError(f"the run saved no {column}")
    mask = measure.span(table["time"], *REST_WINDOW)
    # VSUP's current is positive into its + node: a supply that feeds the
    # channel reads negative
    current = -float(np.mean(table["i(vsup)"][mask]))
    volts = float(np.mean(table["v(vdds)"][mask]))
    if not current > 0 or not volts > 0:
        raise MeasureError(f"supply at rest reads {current:g} A at {volts:g} V: not a supply "
                           "that feeds the channel")
    return current * 1e6, current * volts * 1e3


def run_ngspice(folder, name, text):
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    print(f"headroom: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = re.search(r"^\s*(Error|.*simulation\(s\) aborted|.*singular matrix|"
                       r".*timestep too small)", result.stdout + result.stderr, re.M | re.I)
    if result.returncode != 0 or failed:
        raise MeasureError(f"{name}: ngspice failed (see {folder / name}.log)")


def judge(table, devices):
    """Least margin of each device in each state: {state: [(margin, weak_vds, device)]}."""
    time = table["time"]
    windows = {"rest": measure.span(time, *REST_WINDOW), "50fc": measure.span(time, *PULSE_WINDOW)}
    result = {state: [] for state in STATES}
    for device in devices:
        values = {}
        for quantity in QUANTITIES:
            column = device.vector(quantity).lower()
            if column not in table:
                raise MeasureError(f"the run saved no {device.vector(quantity)}")
            values[quantity] = table[column]
        strong, weak = margins(values)
        for state, mask in windows.items():
            result[state].append((least(strong[mask]), least(weak[mask]), device))
    return result


def summary(judged):
    """Least strong-inversion margin and least weak-inversion Vds (V), each with its device."""
    strong = [(margin, device) for margin, _, device in judged if margin is not None]
    weak = [(vds, device) for _, vds, device in judged if vds is not None]
    return (min(strong, key=lambda pair: pair[0]) if strong else None,
            min(weak, key=lambda pair: pair[0]) if weak else None)


def describe(device):
    return f"{device.path} ({device.block} {device.label}, {device.model})"


def run(folder, header, netlist):
    circuits = {}
    texts = [pathlib.Path(netlist).read_text()] + [(ROOT / parent).read_text()
                                                   for parent in PARENTS]
    for text in texts:
        circuits.update(subcircuits(text))
    devices = channel_devices(circuits)
    schematic = subcircuits((ROOT / "netlist" / "np_csa.spice").read_text())
    if "np_csa" not in schematic:
        raise MeasureError("netlist/np_csa.spice holds no np_csa")
    name_from_schematic(devices, schematic["np_csa"][1])

    judged_devices = []
    report = []
    for device in devices:
        reason = set_aside(device)
        if reason:
            report.append(f"set aside: {describe(device)}: {reason}")
        else:
            judged_devices.append(device)
    print(f"headroom: {len(judged_devices)} transistors judged, "
          f"{len(devices) - len(judged_devices)} set aside", flush=True)

    figures = {"devices": len(judged_devices)}
    worst = {}
    for load, farads in LOADS:
        run_ngspice(folder, f"headroom_{load}", deck(header, netlist, judged_devices, farads))
        table = measure.read_table(folder / "headroom.dat",
                                   ["time", "v(out)", "v(xdut.csao)", "i(vsup)", "v(vdds)"])
        (folder / f"headroom_{load}.dat").write_bytes((folder / "headroom.dat").read_bytes())
        rest_mask = measure.span(table["time"], *REST_WINDOW)
        figures[f"out_rest_{load}_v"] = float(np.mean(table["v(out)"][rest_mask]))
        figures[f"out_low_{load}_v"] = float(np.min(table["v(out)"]))
        figures[f"csao_low_{load}_v"] = float(np.min(table["v(xdut.csao)"]))
        figures[f"idd_rest_{load}_ua"], figures[f"power_rest_{load}_mw"] = rest_power(table)
        judged = judge(table, judged_devices)
        for state in STATES:
            strong, weak = summary(judged[state])
            for kind, found in (("strong", strong), ("weak", weak)):
                if found is None:
                    continue
                key = (state, kind)
                if key not in worst or found[0] < worst[key][0]:
                    worst[key] = (found[0], found[1], load)
            for margin, vds, device in judged[state]:
                report.append(f"{state} {load}: {describe(device)}: "
                              + (f"Vds - Vdsat {margin * 1e3:.1f} mV" if margin is not None
                                 else "") + (" " if margin is not None and vds is not None else "")
                              + (f"weak-inversion Vds {vds * 1e3:.1f} mV" if vds is not None
                                 else ""))
    (folder / "headroom.txt").write_text("\n".join(report) + "\n")

    for state in STATES:
        if (state, "strong") not in worst:
            raise MeasureError(f"no device in strong inversion {state}: nothing judged")
        margin, device, load = worst[(state, "strong")]
        print(f"headroom: least margin {state}: {margin * 1e3:.1f} mV, {describe(device)}, "
              f"OUT at {load}", flush=True)
        figures[f"margin_{state}_mv"] = margin * 1e3
        if (state, "weak") in worst:
            vds, device, load = worst[(state, "weak")]
            print(f"headroom: least weak-inversion Vds {state}: {vds * 1e3:.1f} mV, "
                  f"{describe(device)}, OUT at {load}", flush=True)
            figures[f"weak_vds_{state}_mv"] = vds * 1e3
    figures["margin_mv"] = min(figures[f"margin_{state}_mv"] for state in STATES)
    weak = [figures[f"weak_vds_{state}_mv"] for state in STATES if f"weak_vds_{state}_mv" in figures]
    if weak:
        figures["weak_vds_mv"] = min(weak)
    return figures


def bench():
    return post.command_bench(
        "headroom", lambda header, netlist, folder: run(pathlib.Path(folder), header, netlist))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="store_true",
                        help="run as signoff's command bench, from $SIGNOFF_* variables")
    args = parser.parse_args(argv)
    if not args.bench:
        parser.error("only --bench runs here")
    return bench()


if __name__ == "__main__":
    sys.exit(main())
