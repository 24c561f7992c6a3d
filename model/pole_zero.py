"""Newpeak pole-zero tail on silicon: Rf (res_xhigh_po) against Rpz (res_high_po).

Usage: python3 model/pole_zero.py [--netlist-dir netlist] [--extracted FILE] [--kit DIR]

The CSA's output decays with Rf Cf and the differentiator's zero is Rpz Cd.
When they differ, the CSA's step leaves behind the pulse a slow exponential
of time constant Rf Cf. With the shaper's amplifiers ideal, OUT for a charge
is the CSA's step A0 e^(-t / Rf Cf) through the shaper's transfer H(s) (the
pole-zero CR and first section solved as one network, the second section's
Sallen-Key), so the tail's height is the residue H(-1 / Rf Cf) A0, taken here
in % of the same waveform's peak. H(-1 / Rf Cf) holds the factor
(1 - r), r = Rpz Cd / (Rf Cf), and each of the network's poles passes the slow
exponential at 1 / (1 - tau_i / Rf Cf): the hand rule
(1 - r) tau / (Rpz Cd) / 0.195 leaves those out and reads about a fifth low.
A positive tail has the pulse's polarity (OUT stays below its baseline,
r < 1, the cold case); a negative one is an undershoot (r > 1, the hot case).
The script also gives the undershoot that the pulse bench's figure (the
stretch row) reads from that waveform: its largest excursion past the
baseline after the peak, over 30 us.

Rf, Cf, Rpz and Cd are read from the netlists (Rf the resistor chain from IN
to CSAO in np_csa, Cf the MIM between IN and CSAO plus the drawn plate edges
between them from the extraction when there is one, Rpz the chain from CSAO
to the node X that Cd joins, in np_shaper_net), and the rest of the shaper's
network from model/shaper_network.py's netlist_design; every res_high_po of
the network follows its temperature law, K1 (a ratio, a fifth of its return
n-diffusion) is held at its typical value. The resistors' temperature laws,
R(T) = R(tnom) (1 + tc1 (T - tnom) + tc2 (T - tnom)^2), are read from the
kit's $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice:
res_xhigh_po's body is `.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
tc2 = 2.7e-6 tnom = 25` (sw_sky130_fd_pr__res_xhigh_po_rs from
parameters_res_nom.spice) and its heads `.model reshead r tc1 tc2 tnom`;
res_high_po's body is `.model rbody_model r` with
tc1 = {tc1sky130_fd_pr__res_generic_pobody}, tc2 = {tc2sky130_fd_pr__res_generic_pobody},
tnom = 30 (both .param lines of the same file), its head `.model rhead_model r`
with no coefficient. MIM capacitors have no temperature coefficient in the kit.

ngspice drops res_xhigh_po's body coefficient: the kit writes that body as a
resistor whose r is an expression of its voltages (rbody t1 t2 resbody
r = {...v(t1,t2)...}), and ngspice applies no tc1 or tc2 to such a resistor,
so in every bench Rf keeps its 25 C value while Rpz follows its coefficient.
The script gives the tail both ways: on silicon (the kit's coefficients) and
as ngspice simulates it (Rf's body held).
"""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import netlist as spice  # noqa: E402
import shaper_network  # noqa: E402
from netlist import NetlistError  # noqa: E402

TEMPERATURES = (-20.0, 27.0, 85.0)
NOMINAL = 27.0
EXTRACTED = ROOT / "build" / "extracted" / "np_csa_merged.spice"

# the kit's resistor models: device -> (body model, head model)
KIT_MODELS = {"res_xhigh_po": ("resbody", "reshead"),
              "res_high_po": ("rbody_model", "rhead_model")}


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set: no kit to read the coefficients from")
    return pathlib.Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous"


def joined_lines(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"no kit file {path}: {error}") from None
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def leading_value(text, scope):
    """A kit .param's nominal value: its first {...} (the corner's figure), without
    the Monte Carlo terms that follow it."""
    match = re.match(r"\{([^}]*)\}", text)
    return spice.evaluate(match.group(1) if match else text, scope)


def temperature_laws(folder):
    """{device: {"body": (tc1, tc2, tnom), "head": (...)}} from the kit's model files."""
    scope = {"corner_factor": 1.0}
    for line in joined_lines(folder / "parameters_res_nom.spice"):
        words = line.split()
        if words[0].lower() == ".param" and len(words) > 1 and "=" in words[1]:
            name, _, value = " ".join(words[1:]).partition("=")
            try:
                scope[name.strip().lower()] = leading_value(value.strip(), scope)
            except NetlistError:
                continue
    lines = joined_lines(folder / "models_resistors.spice")
    for line in lines:
        words = line.split()
        if words[0].lower() == ".param":
            for word in words[1:]:
                name, equals, value = word.partition("=")
                if equals and name.lower().startswith("tc"):
                    scope[name.lower()] = spice.evaluate(value, scope)
    laws = {}
    for device, (body, head) in KIT_MODELS.items():
        inside, models = False, {}
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt" and words[1].lower() == f"sky130_fd_pr__{device}":
                inside = True
            elif words[0].lower() == ".ends" and inside:
                break
            elif inside and words[0].lower() == ".model" and len(words) > 2:
                models[words[1].lower()] = spice.assignments(
                    word for word in words[3:] if "=" in word)
        if body not in models or head not in models:
            raise NetlistError(f"the kit's {device} lacks model {body} or {head}")
        laws[device] = {}
        for part, name in (("body", body), ("head", head)):
            params = models[name]
            if "tnom" not in params and ("tc1" in params or "tc2" in params):
                raise NetlistError(f"the kit's {device} {name} has a coefficient but no tnom")
            laws[device][part] = tuple(spice.evaluate(params[key], scope) if key in params
                                       else default for key, default in
                                       (("tc1", 0.0), ("tc2", 0.0), ("tnom", 27.0)))
    return laws


def factor(law, celsius):
    tc1, tc2, tnom = law
    return 1 + tc1 * (celsius - tnom) + tc2 * (celsius - tnom) ** 2


def chain_parts(net, subckt, start, stop):
    """[(device, head ohms, body ohms)] of the resistor chain from start to stop."""
    parts = []
    for element, values in spice.resistor_chain(net, subckt, start, stop):
        m = values.get("m", 1.0)
        if "res_xhigh_po" in element.model:
            heads, body = spice.xhigh_po_parts(values["w"], values["l"])
            parts.append(("res_xhigh_po", heads / m, body / m))
        elif "res_high_po" in element.model:
            whole = spice.high_po_ohm(values["w"], values["l"])
            weff = values["w"] - 0.001 - spice.narrow(values["w"])
            head = spice.HIGH_PO_HEAD_SHEET / (weff + 0.1558)
            parts.append(("res_high_po", head / m, (whole - head) / m))
        else:
            raise NetlistError(f"{element.name}: no temperature law for {element.model}")
    return parts


def chain_ohm(parts, laws, celsius, hold_xhigh_body=False):
    total = 0.0
    for device, head, body in parts:
        total += head * factor(laws[device]["head"], celsius)
        held = hold_xhigh_body and device == "res_xhigh_po"
        total += body * (factor(laws[device]["body"], 25.0 if held else celsius))
    return total


def plate_edges(path, start="IN", stop="CSAO"):
    """Farads of the plain capacitors between start and stop in an extracted np_csa."""
    net = spice.Netlist(path)
    found = 0.0
    for element in net.subckt("np_csa").elements:
        if element.kind == "C" and {node.upper() for node in element.nodes} == {start, stop}:
            found += spice.number(element.value)
    return found


def tail_pct(ratio, tau, tau_pz):
    """The hand rule: (1 - r) tau / (Rpz Cd) / PF, in % (no pole's gain on the tail)."""
    return (1 - ratio) * tau / tau_pz / shaper_network.PEAK_FACTOR * 100


# the pulse bench's span after the 50 fC pulse, over which it reads the undershoot
UNDERSHOOT_SPAN = 30e-6


def shaper_polynomials(values):
    """OUT / CSAO of the shaper with ideal amplifiers as (numerator, denominator)
    polynomials in s, in units of kohm, nF and us (s in 1/us).

    The pole-zero CR and first section by nodal analysis (unknowns X, M1, P1;
    O1 = K1 P1): P1 = Ycd / (R1 R2 det M), and the unity-gain second section
    1 / (1 + s C4 (R3 + R4) + s^2 R3 R4 C3 C4).
    """
    poly = np.poly1d
    r = {name: values[name] / 1e3 for name in ("rpz", "rd", "r1", "r2", "r3", "r4")}
    c = {name: values[name] / 1e-9 for name in ("cd", "c1", "c2", "c3", "c4")}
    k1 = values["k1"]
    ycd = poly([c["cd"], 1 / r["rpz"]])
    a11 = ycd + poly([1 / r["rd"] + 1 / r["r1"]])
    a22 = poly([c["c1"], 1 / r["r1"] + 1 / r["r2"]])
    a23 = poly([-c["c1"] * k1, -1 / r["r2"]])
    a33 = poly([c["c2"], 1 / r["r2"]])
    determinant = a11 * (a22 * a33 - a23 * poly([-1 / r["r2"]])) - poly([1 / r["r1"] ** 2]) * a33
    second = poly([r["r3"] * r["r4"] * c["c3"] * c["c4"], c["c4"] * (r["r3"] + r["r4"]), 1.0])
    return k1 * ycd, determinant * poly([r["r1"] * r["r2"]]) * second


def tail_and_undershoot(values, tau_f, span=UNDERSHOOT_SPAN, points=30001):
    """Tail height and undershoot, in % of the peak, for the CSA's step decaying
    with tau_f (s) through the shaper of values (ideal amplifiers)."""
    from scipy import signal

    numerator, denominator = shaper_polynomials(values)
    tau_us = tau_f * 1e6
    # OUT = H(s) / (s + 1 / tau_f) for a unit step at CSAO that decays with tau_f
    slow = np.poly1d([1.0, 1.0 / tau_us])
    time = np.linspace(0.0, span * 1e6, points)
    _, response = signal.impulse((numerator.coeffs, (denominator * slow).coeffs), T=time)
    peak_index = int(np.argmax(response))
    peak = float(response[peak_index])
    if not peak > 0 or peak_index in (0, points - 1):
        raise NetlistError("the shaper's response has no peak inside its span")
    residue = numerator(-1.0 / tau_us) / denominator(-1.0 / tau_us)
    tail = float(residue) / peak * 100
    undershoot = max(0.0, float(-np.min(response[peak_index:]))) / peak * 100
    return tail, undershoot


def undershoot_pct(values, tau_f):
    return tail_and_undershoot(values, tau_f)[1]


def pole_zero(netlist_dir, extracted, kit):
    """Figures of the pole-zero tail: (lines to print, {name: value})."""
    laws = temperature_laws(kit)
    net = spice.Netlist(*(pathlib.Path(netlist_dir) / f"{name}.spice"
                          for name in ("np_csa", "np_shaper")))
    design = shaper_network.netlist_design(pathlib.Path(netlist_dir) / "np_shaper.spice")
    rf_parts = chain_parts(net, "np_csa", "IN", "CSAO")
    if not any(device == "res_xhigh_po" for device, _, _ in rf_parts):
        raise NetlistError("np_csa: Rf from IN to CSAO holds no res_xhigh_po")
    cf = spice.capacitors_between(net, "np_csa", "IN", "CSAO")
    edges = plate_edges(extracted) if extracted and pathlib.Path(extracted).exists() else 0.0
    nodes, cell = design["nodes"], "np_shaper_net"
    chains = {"rpz": ("CSAO", nodes["x"]), "rd": (nodes["x"], "VREFB"),
              "r1": (nodes["x"], nodes["m1"]), "r2": (nodes["m1"], "P1"),
              "r3": ("O1", nodes["m2"]), "r4": (nodes["m2"], "P2")}
    parts = {name: chain_parts(net, cell, *ends) for name, ends in chains.items()}

    def shaper_at(celsius):
        values = {name: design[name] for name in ("cd", "c1", "c2", "c3", "c4", "k1")}
        values.update({name: chain_ohm(chain, laws, celsius) for name, chain in parts.items()})
        return values

    nominal = shaper_at(NOMINAL)
    lines = [f"Rf {chain_ohm(rf_parts, laws, NOMINAL) / 1e6:.3f} Mohm "
             f"({len(rf_parts)} segments), Cf {(cf + edges) * 1e15:.2f} fF "
             f"(kit MIM {cf * 1e15:.2f} fF + drawn plate edges {edges * 1e15:.2f} fF"
             f"{'' if edges else ': no extraction read'}), Rpz {nominal['rpz'] / 1e3:.2f} kohm, "
             f"Cd {design['cd'] * 1e12:.2f} pF, tau {design['tau'] * 1e9:.1f} ns, "
             f"K1 {design['k1']:.3f} at {NOMINAL:g} C",
             f"{'T (C)':>6s} {'Rf Cf us':>9s} {'Rpz Cd us':>10s} {'ratio':>7s} {'tail %':>7s} "
             f"{'undershoot %':>13s} {'rule %':>7s} {'ngspice ratio':>14s} {'ngspice tail %':>15s} "
             f"{'ngspice undershoot %':>21s}"]
    figures = {}
    for celsius in TEMPERATURES:
        values = shaper_at(celsius)
        tau = design["tau"] * values["r3"] / nominal["r3"]
        tau_pz = values["rpz"] * values["cd"]
        tau_f = chain_ohm(rf_parts, laws, celsius) * (cf + edges)
        tau_f_sim = chain_ohm(rf_parts, laws, celsius, hold_xhigh_body=True) * (cf + edges)
        ratio, ratio_sim = tau_pz / tau_f, tau_pz / tau_f_sim
        tail, under = tail_and_undershoot(values, tau_f)
        tail_sim, under_sim = tail_and_undershoot(values, tau_f_sim)
        rule = tail_pct(ratio, tau, tau_pz)
        lines.append(f"{celsius:6.0f} {tau_f * 1e6:9.3f} {tau_pz * 1e6:10.3f} {ratio:7.4f} "
                     f"{tail:7.2f} {under:13.2f} {rule:7.2f} {ratio_sim:14.4f} {tail_sim:15.2f} "
                     f"{under_sim:21.2f}")
        tag = f"{'m' if celsius < 0 else ''}{abs(celsius):g}c"
        figures.update({f"ratio_{tag}": ratio, f"tail_{tag}_pct": tail,
                        f"undershoot_{tag}_pct": under, f"rule_{tag}_pct": rule,
                        f"ratio_sim_{tag}": ratio_sim, f"tail_sim_{tag}_pct": tail_sim,
                        f"undershoot_sim_{tag}_pct": under_sim,
                        f"rf_factor_{tag}": chain_ohm(rf_parts, laws, celsius)
                        / chain_ohm(rf_parts, laws, NOMINAL)})
    figures["tail_pct"] = max((figures["tail_m20c_pct"], figures["tail_85c_pct"]), key=abs)
    figures["undershoot_pct"] = max(figures["undershoot_m20c_pct"], figures["undershoot_85c_pct"])
    lines.append("tail: the slow exponential's height in % of the peak, positive in the pulse's "
                 "polarity, negative an undershoot; undershoot: what the pulse bench's figure "
                 "(the stretch row) reads; rule: the hand rule; ideal amplifiers throughout")
    lines.append(f"on silicon, the worse of -20 and 85 C: tail {figures['tail_pct']:.2f} % of the "
                 f"peak, undershoot {figures['undershoot_pct']:.2f} %")
    return lines, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="pole-zero tail with the kit's temperature laws")
    parser.add_argument("--netlist-dir", default=str(ROOT / "netlist"))
    parser.add_argument("--extracted", default=str(EXTRACTED),
                        help="np_csa's extraction, for Cf's drawn plate edges")
    parser.add_argument("--kit", default=None,
                        help="the kit's combined/continuous folder (default from $PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        kit = pathlib.Path(args.kit) if args.kit else kit_folder()
        lines, figures = pole_zero(args.netlist_dir, args.extracted, kit)
    except NetlistError as error:
        print(f"pole_zero: {error}", file=sys.stderr)
        return 1
    print("pole-zero tail on silicon (model/pole_zero.py)")
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
