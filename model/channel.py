"""Newpeak channel model: ENC terms from block benches at one corner."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import enc  # noqa: E402
import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Detector of the specification and the bench's 1 fC test pulse
DETECTOR_F = 10e-12
LEAKAGE_A = 1e-9
PULSE_ARRIVAL = 2.0025e-6
PULSE_CHARGE_FC = 1.0

# res_xhigh_po body: the kit's temperature law, from 25 C
XHIGH_TC1 = -1.47e-3
XHIGH_TC1_PER_SHEET = -5e-7
XHIGH_TC2 = 2.7e-6
XHIGH_TNOM = 25.0

# Bands of the input device's spectrum: white level and 1/f fit
WHITE_BAND = (2e6, 2e7)
FLICKER_BAND = (1.0, 1e4)

# Frequency of the input capacitance and of the Rf line's capacitance
CAPACITANCE_HZ = 1e6

SIMULATION_TIMEOUT = 900

# OUT's load range: the pad and probe, and the on-chip next stage
LOADS = [("pad", 20e-12), ("chip", 0.5e-12)]


# ---- Equations ----

def integrate(frequency, values):
    """Trapezoid integral over a rising frequency grid (model/enc.py's), failing as a measurement."""
    try:
        return enc.integrate_log(frequency, values)
    except ValueError as error:
        raise MeasureError(str(error)) from None


def enc_of_current(frequency, current_density_sq, transfer, volts_per_electron):
    """ENC (e rms) of a current noise density at IN: sqrt(int S_i |Z_T|^2 df) / V_e."""
    if volts_per_electron <= 0:
        raise MeasureError("the peak response to one electron must be positive")
    power = integrate(frequency, np.asarray(current_density_sq) * np.abs(transfer) ** 2)
    return math.sqrt(power) / volts_per_electron


def series_as_current(frequency, voltage_density_sq, capacitance):
    """A gate voltage noise acts on IN as the current S_v (2 pi f C_in)^2."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return np.asarray(voltage_density_sq) * (omega * capacitance) ** 2


def flicker_density(frequency, coefficient, exponent):
    """1/f density of the input device: K_f / f^alpha (V^2/Hz)."""
    return coefficient / np.asarray(frequency, dtype=float) ** exponent


def xhigh_ratio(celsius, sheet_ohm):
    """R(T) / R(25 C) of a res_xhigh_po body by the kit's coefficients."""
    delta = celsius - XHIGH_TNOM
    tc1 = XHIGH_TC1 + XHIGH_TC1_PER_SHEET * sheet_ohm
    return 1 + tc1 * delta + XHIGH_TC2 * delta ** 2


def rf_current(admittance, celsius, sheet_ohm):
    """4kT Re{Y} of the Rf line, its bodies taken to the corner's temperature.

    ngspice holds the res_xhigh_po bodies at their 25 C value, so the line's
    admittance is scaled by R(25 C) / R(T); every segment has the same ratio.
    """
    conductance = np.real(admittance) / xhigh_ratio(celsius, sheet_ohm)
    if np.any(conductance[:3] <= 0):
        raise MeasureError("the Rf line's conductance at low frequency is not positive")
    return 4 * BOLTZMANN * (celsius + KELVIN) * conductance


def shot_current(current):
    """2qI of a DC current."""
    return 2 * ELECTRON * current


def white_level(frequency, density_sq, band=WHITE_BAND):
    """White level of a spectrum: its median over a band."""
    frequency = np.asarray(frequency)
    mask = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(mask) < 3:
        raise MeasureError(f"the spectrum holds fewer than 3 points in {band[0]:g} to {band[1]:g} Hz")
    return float(np.median(np.asarray(density_sq)[mask]))


def flicker_fit(frequency, density_sq, white, band=FLICKER_BAND):
    """K_f and alpha of (S_v - white) = K_f / f^alpha, by a line in log-log."""
    frequency = np.asarray(frequency)
    excess = np.asarray(density_sq) - white
    mask = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(mask) < 3:
        raise MeasureError("the spectrum holds fewer than 3 points in the 1/f band")
    if np.any(excess[mask] <= 0):
        raise MeasureError("no 1/f excess over the white level in the 1/f band")
    slope, intercept = np.polyfit(np.log(frequency[mask]), np.log(excess[mask]), 1)
    return float(math.exp(intercept)), float(-slope)


def impulse_response(frequency, transfer, times, window=4e-6):
    """h(t) = 2 Re int Z(f) exp(j 2 pi f t) df of a transfer known on a log grid.

    Magnitude (in log) and unwrapped phase are interpolated onto a fine linear
    grid; a transfer that is still large at the grid's top end fails.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if np.any(transfer == 0) or not np.all(np.isfinite(transfer)):
        raise MeasureError("the transfer holds a zero or a non-finite point")
    magnitude = np.abs(transfer)
    if magnitude[-1] > 1e-3 * magnitude.max():
        raise MeasureError("the transfer has not fallen by 60 dB at the grid's top end")
    top = frequency[np.nonzero(magnitude > 1e-4 * magnitude.max())[0][-1]]
    # A step of 1/(40 T) puts the response's alias 40 windows away.
    step = 1.0 / (40 * window)
    # midpoints from 0 Hz; below the grid's first point the transfer is taken as there
    fine = np.arange(step / 2, top, step)
    phase = np.unwrap(np.angle(transfer))
    log_magnitude = np.interp(np.log(fine), np.log(frequency), np.log(magnitude))
    fine_phase = np.interp(np.log(fine), np.log(frequency), phase)
    values = np.exp(log_magnitude + 1j * fine_phase) * step
    kernel = np.exp(2j * math.pi * np.outer(times, fine))
    return 2 * np.real(kernel @ values)


def peak_per_electron(frequency, transfer, stop=4e-6, points=401):
    """Peak (V) and peaking time (s) of OUT after one electron into IN.

    The channel is non-inverting from CSAO, so OUT falls: the peak is the
    response's largest excursion below zero. A coarse grid finds it and a
    fine one around it reads it.
    """
    times = np.linspace(0, stop, points)
    response = impulse_response(frequency, transfer, times, stop)
    index = int(np.argmin(response))
    if response[index] >= 0 or -response[index] < response.max() or index in (0, points - 1):
        raise MeasureError("no negative pulse in the channel's impulse response")
    pitch = times[1] - times[0]
    times = np.linspace(times[index] - pitch, times[index] + pitch, 41)
    response = impulse_response(frequency, transfer, times, stop)
    index = int(np.argmin(response))
    return float(-response[index] * ELECTRON), float(times[index])


def total_enc(terms):
    """Uncorrelated terms add in power."""
    return math.sqrt(sum(value ** 2 for value in terms.values()))


def error_pct(model, transistor):
    """Distance of the model from the transistor figure, in % of the latter."""
    if transistor <= 0:
        raise MeasureError("the transistor ENC must be positive")
    return 100 * abs(model - transistor) / transistor


def enc_terms(frequency, transfer, volts_per_electron, capacitance, white, flicker,
              rf_admittance, celsius, sheet_ohm, leakage, other_sq):
    """Each ENC term (e rms) of the channel.

    white: the input device's white density (V^2/Hz); flicker: (K_f, alpha);
    other_sq: the other devices' output noise (V^2) at OUT.
    """
    def term(current_density_sq):
        return enc_of_current(frequency, current_density_sq, transfer, volts_per_electron)

    ones = np.ones(len(frequency))
    return {
        "thermal": term(series_as_current(frequency, white * ones, capacitance)),
        "flicker": term(series_as_current(frequency, flicker_density(frequency, *flicker),
                                          capacitance)),
        "rf": term(rf_current(rf_admittance, celsius, sheet_ohm)),
        "leakage": term(shot_current(leakage) * ones),
        "other": math.sqrt(other_sq) / volts_per_electron,
    }


# ---- Netlist ----

class Element:
    """One element line of a netlist: name, nodes, model and parameters."""

    def __init__(self, line):
        fields = line.split()
        self.line = line
        self.name = fields[0]
        self.kind = self.name[0].upper()
        params = [field for field in fields[1:] if "=" in field]
        words = [field for field in fields[1:] if "=" not in field]
        self.params = dict(field.split("=", 1) for field in params)
        if self.kind == "X":
            self.model = words[-1].lower()
            self.nodes = words[:-1]
        elif self.kind == "C" or self.kind == "R":
            self.model = self.kind.lower()
            self.nodes = words[:2]
            self.value = words[2] if len(words) > 2 else None
        else:
            self.model = words[-1].lower() if words else ""
            self.nodes = words[:-1]

    @property
    def is_capacitor(self):
        return self.kind == "C" or "cap_" in self.model

    @property
    def is_resistor(self):
        return self.kind == "R" or "__res_" in self.model

    @property
    def is_xhigh(self):
        return "res_xhigh_po" in self.model


def netlist_lines(text):
    """A netlist's lines with comments dropped and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subckt_elements(text, name):
    """Element lines of one subcircuit, continuation lines joined."""
    lines = netlist_lines(text)
    inside = False
    ports = None
    elements = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            inside = True
            ports = [word for word in words[2:] if "=" not in word]
            continue
        if inside and words[0].lower() == ".ends":
            return ports, elements
        if inside and not line.startswith("."):
            elements.append(Element(line))
    raise MeasureError(f"no complete subcircuit {name} in the netlist")


def same(node, name):
    return node.upper() == name.upper()


def input_device(elements):
    """The pfet whose gate is IN."""
    found = [element for element in elements
             if element.kind in "XM" and "pfet" in element.model and len(element.nodes) == 4
             and same(element.nodes[1], "IN")]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} pfets have their gate on IN; the model needs one")
    return found[0]


def rf_network(elements, start="IN", ends=("CSAO", "VSS")):
    """Resistors reached from IN through resistors and their bodies' terminals, up to CSAO and VSS."""
    reached = {start.upper()}
    stops = {end.upper() for end in ends}
    chosen = []
    grown = True
    while grown:
        grown = False
        for element in elements:
            if element in chosen or not element.is_resistor:
                continue
            if any(node.upper() in reached for node in element.nodes[:2]):
                chosen.append(element)
                for node in element.nodes:
                    if node.upper() not in stops and node.upper() not in reached:
                        reached.add(node.upper())
                grown = True
    if not any(element.is_xhigh for element in chosen):
        raise MeasureError("no res_xhigh_po line found from IN")
    return chosen, reached


def wire_capacitors(elements, nodes):
    """Capacitors that touch any of the nodes."""
    return [element for element in elements
            if element.is_capacitor and any(node.upper() in nodes for node in element.nodes)]


def xhigh_length(element):
    try:
        return float(element.params["l"])
    except (KeyError, ValueError):
        raise MeasureError(f"{element.name}: no length for its noise twin") from None


def xhigh_width(element):
    if "w" in element.params:
        return float(element.params["w"])
    match = re.search(r"res_xhigh_po_(\d)p(\d+)", element.model)
    if not match:
        raise MeasureError(f"{element.name}: no width for its noise twin")
    return float(f"{match.group(1)}.{match.group(2)}")


def noise_twins(elements, path, rename, skip=()):
    """Noise-only twins (bench/noise_sources.spice) of the silent res_xhigh_po bodies."""
    lines = []
    for element in elements:
        if element.is_xhigh and element not in skip:
            a, b = (rename(node) for node in element.nodes[:2])
            lines.append(f"XN{path}_{element.name} {a} {b} np_noise_xhigh "
                         f"w={xhigh_width(element)} l={xhigh_length(element)}")
    return lines


# ---- Block benches ----

def header_lines(header, netlist):
    return [f".include {header}", f".include {netlist}"]


def channel_deck(header, netlist, detector=DETECTOR_F, shaper=None, load=LOADS[0][1]):
    """The enc bench's circuit and noise-only sources at one OUT load, with a run that gives the total."""
    text = (ROOT / "bench" / "enc.spice").read_text()
    body = text.split(".control")[0]
    title, body = body.split("\n", 1)
    body = body.replace(".include netlist/", f".include {ROOT}/netlist/")
    body = body.replace(".include bench/", f".include {ROOT}/bench/")
    if shaper:
        body = body.replace(f".include {ROOT}/netlist/np_shaper.spice", f".include {shaper}")
    body, count = re.subn(r"^CDET IN 0 \S+", f"CDET IN 0 {detector:.6g}", body, flags=re.M)
    if count != 1:
        raise MeasureError("bench/enc.spice has no detector line 'CDET IN 0 ...'")
    body, count = re.subn(r"^COUT OUT 0 \S+", f"COUT OUT 0 {load:.6g}", body, flags=re.M)
    if count != 1:
        raise MeasureError("bench/enc.spice has no load line 'COUT OUT 0 ...'")
    return "\n".join([
        "* Newpeak channel ENC from .noise (the enc bench's circuit)",
        *header_lines(header, netlist), body,
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "tran 5n 8u", "wrdata channel_pulse.dat v(OUT)",
        "noise v(OUT) IQ dec 20 1 1g 1", "setplot noise2", "print all > channel_parts.txt",
        ".endc", ".end", ""])


def csa_node(node, ports):
    """Name in the CSA block bench of a node of np_csa."""
    top = {"VDD": "VDD", "VSS": "0", "IN": "IN", "CSAO": "CSAO", "TEST_STEP": "TEST_STEP",
           "SEL0": "0", "SEL1": "0", "SEL2": "0", "SEL3": "0", "VBP": "VBP", "VBPC": "VBPC",
           "VBN": "VBN", "VBNC": "VBNC"}
    for port in ports:
        if same(node, port):
            return top[port.upper()]
    return f"xcsa.{node}"


def csa_deck(header, netlist, elements, ports, device, skip, detector=DETECTOR_F):
    """np_csa on np_bias with the detector, loaded by the differentiator's input."""
    def rename(node):
        return csa_node(node, ports)
    twins = noise_twins(elements, "csa", rename, skip)
    probes = sorted({rename(node) for node in device.nodes} | {"IN", "CSAO"})
    return "\n".join([
        "* Newpeak CSA block noise",
        *header_lines(header, netlist),
        f".include {ROOT}/bench/noise_sources.spice",
        "VSUP VDDS 0 {vdd}", "RSUP VDDS VDD 0.5",
        f"CDET IN 0 {detector:.6g}", f"ILEAK 0 IN {LEAKAGE_A:g}", "IQ 0 IN dc 0 ac 1",
        "VSTEP STEPS 0 0.05", "RSTEP STEPS TEST_STEP 50",
        "XBIAS VDD 0 VBP VBPC VBN VBNC VREF np_bias",
        "XCSA VDD 0 IN CSAO TEST_STEP 0 0 0 0 VBP VBPC VBN VBNC np_csa",
        "* the differentiator's input: Cd to Rd",
        "CLOAD CSAO LOAD 20p", "RLOAD LOAD 0 9.14k",
        *twins,
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "op",
        *[f'echo "node {probe} = $&v({probe})"' for probe in probes],
        "ac dec 50 1 1g",
        "let zr = real(v(CSAO))", "let zi = imag(v(CSAO))",
        "wrdata csa_ac.txt zr zi",
        "noise v(CSAO) IQ dec 50 1 1g 1", "setplot noise1",
        "wrdata csa_noise.txt all",
        ".endc", ".end", ""])


def device_deck(header, netlist, device, voltages):
    """The input device alone at the CSA's operating point: gm, Cgg and its input noise."""
    names = ["D", "G", "S", "B"]
    params = " ".join(f"{key}={value}" for key, value in device.params.items())
    drives = [f"V{name} {name} 0 dc {voltages[index]:.6g}" + (" ac 1" if name == "G" else "")
              for index, name in enumerate(names) if name != "D"]
    path = f"@m.xin.msky130_fd_pr__{device.model.split('__')[-1]}"
    return "\n".join([
        "* Newpeak input device",
        *header_lines(header, netlist),
        f"XIN D G S B {device.model} {params}",
        *drives,
        f"VD DS 0 dc {voltages[0]:.6g}", "VSENSE D DS 0", "HI OUT 0 VSENSE 1",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "op",
        f'echo "device gm = $&{path}[gm]"',
        f'echo "device cgg = $&{path}[cgg]"',
        f'echo "device id = $&{path}[id]"',
        "noise v(OUT) VG dec 20 1 1g", "setplot noise1",
        "wrdata device_noise.txt inoise_spectrum",
        ".endc", ".end", ""])


def passives_deck(header, netlist, elements, network, reached, inputs, in_volts, csao_volts):
    """Capacitance on IN, and the Rf line's admittance at its operating point."""
    def rf_node(node):
        upper = node.upper()
        if upper == "IN":
            return "INR"
        if upper == "CSAO":
            return "CSAO"
        if upper == "VSS":
            return "0"
        return f"rf_{node}" if upper in reached else "0"

    def cap_node(node):
        return "IN" if same(node, "IN") else "0"

    def placed(element, rename, prefix):
        nodes = " ".join(rename(node) for node in element.nodes)
        if element.kind == "X":
            params = " ".join(f"{key}={value}" for key, value in element.params.items())
            return f"X{prefix}{element.name} {nodes} {element.model} {params}"
        return f"{element.kind}{prefix}{element.name} {nodes} {element.value}"

    network_caps = [element for element in wire_capacitors(elements, reached - {"IN"})]
    lines = ["* Newpeak input capacitance and Rf line", *header_lines(header, netlist),
             f"VIN IN 0 dc {in_volts:.6g} ac 1", f"VINR INR 0 dc {in_volts:.6g} ac 1",
             f"VCSAO CSAO 0 dc {csao_volts:.6g}",
             "* the corner's res_xhigh_po sheet resistance, read back as a voltage",
             "VSHEET SHEET 0 {sw_sky130_fd_pr__res_xhigh_po_rs}", "RSHEET SHEET 0 1meg"]
    lines += [placed(element, cap_node, "C_") for element in inputs]
    lines += [placed(element, rf_node, "R_") for element in network + network_caps]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "op", 'echo "sheet ohm = $&v(SHEET)"',
              "ac dec 50 1 1g",
              "let cr = real(-i(VIN))", "let ci = imag(-i(VIN))",
              "let yr = real(-i(VINR))", "let yi = imag(-i(VINR))",
              "wrdata passives_ac.txt cr ci yr yi",
              ".endc", ".end", ""]
    return "\n".join(lines)


SHAPER_PORTS = {"VDD": "VDD", "VSS": "0", "CSAO": "CSAO", "OUT": "OUT", "VREF": "VREF",
                "VBN": "VBN"}


def shaper_twins(text):
    """Noise twins of every res_xhigh_po body of np_shaper and of the subcircuits it places."""
    ports, elements = subckt_elements(text, "np_shaper")

    def top_node(node):
        for port in ports:
            if same(node, port):
                return SHAPER_PORTS[port.upper()]
        return f"xshaper.{node}"

    lines = noise_twins(elements, "shaper", top_node)
    names = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.M | re.I))
    for instance in elements:
        if instance.kind != "X" or instance.model not in {name.lower() for name in names}:
            continue
        inner_ports, inner = subckt_elements(text, instance.model)
        outer = {port.upper(): top_node(node) for port, node in zip(inner_ports, instance.nodes)}
        prefix = f"xshaper.{instance.name.lower()}"
        lines += noise_twins(inner, f"shaper_{instance.name}",
                             lambda node, outer=outer, prefix=prefix:
                             outer.get(node.upper(), f"{prefix}.{node}"))
    return lines


def shaper_deck(header, netlist, csao_volts, shaper=None, load=LOADS[0][1]):
    """np_shaper on np_bias, driven at CSAO from the CSA's rest level, with its load on OUT."""
    shaper = shaper or ROOT / "netlist" / "np_shaper.spice"
    return "\n".join([
        "* Newpeak shaper block noise",
        *header_lines(header, netlist),
        f".include {shaper}", f".include {ROOT}/bench/noise_sources.spice",
        "VSUP VDDS 0 {vdd}", "RSUP VDDS VDD 0.5",
        "XBIAS VDD 0 VBP VBPC VBN VBNC VREF np_bias",
        f"VCSAO CSAO 0 dc {csao_volts:.6g} ac 1",
        f"XSHAPER VDD 0 CSAO OUT VREF VBN np_shaper", f"COUT OUT 0 {load:.6g}",
        *shaper_twins(pathlib.Path(shaper).read_text()),
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "op",
        "ac dec 50 1 1g",
        "let hr = real(v(OUT))", "let hi = imag(v(OUT))",
        "wrdata shaper_ac.txt hr hi",
        "noise v(OUT) VCSAO dec 50 1 1g 1", "setplot noise2",
        "print all > shaper_parts.txt",
        ".endc", ".end", ""])


def run_deck(folder, name, text):
    """Write and run one deck; return its printed "name = number" lines."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"model: running {name}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=SIMULATION_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran out of time") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = re.search(r"^\s*(Error|.*simulation\(s\) aborted|.*singular matrix)", result.stdout
                       + result.stderr, re.M | re.I)
    if result.returncode != 0 or failed:
        raise MeasureError(f"{name}: ngspice failed (see {folder / name}.log)")
    values = {}
    for key, value in re.findall(r"^(\w+ \S+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M):
        values[key] = float(value)
    return values


def spectra(path):
    """Per-device output noise spectra (V/rtHz) of an ngspice noise1 table."""
    with open(path) as handle:
        names = handle.readline().split()
    table = measure.read_table(path)
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise MeasureError(f"{path} lacks frequency or onoise_spectrum")
    # ngspice joins onoise and a device's name with '.' or '_', and a part
    # (1overf, id, thermal, ...) to its device the same way
    columns = {name[len("onoise") + 1:]: name.lower() for name in names
               if name[:len("onoise") + 1] in ("onoise.", "onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name, column in columns.items():
        if any(name[:cut] in columns for cut in range(1, len(name)) if name[cut] in "._"):
            continue
        devices[name] = table[column]
    if not devices:
        raise MeasureError(f"{path} holds no device spectra")
    summed = sum(density ** 2 for density in devices.values())
    total = table["onoise_spectrum"] ** 2
    if np.any(np.abs(summed - total) > 0.01 * total):
        raise MeasureError(f"{path}: the device spectra do not add to onoise_spectrum")
    return table["frequency"], table["onoise_spectrum"], devices


def device_path(name):
    """Instance path of an ngspice noise name such as m.xcsa.xm2.msky130_..."""
    return name.split(".", 1)[1].lower() if "." in name else name.lower()


def complex_table(path, real, imaginary):
    table = measure.read_table(path, ["frequency", real, imaginary])
    return table["frequency"], table[real] + 1j * table[imaginary]


def on_grid(frequency, source_frequency, values):
    """Complex values interpolated in log frequency onto another grid."""
    if frequency[0] < source_frequency[0] * 0.999 or frequency[-1] > source_frequency[-1] * 1.001:
        raise MeasureError("grids of the block benches do not overlap")
    x = np.log(frequency)
    source = np.log(source_frequency)
    return np.interp(x, source, values.real) + 1j * np.interp(x, source, values.imag)


def transistor_enc(folder):
    """The channel's ENC from its .noise, as the enc bench reads it."""
    table = measure.read_table(folder / "channel_pulse.dat", ["time", "v(out)"])
    post.check_baseline(table["time"], table["v(out)"])
    _, amplitude, peaking = measure.pulse_response(table["time"], table["v(out)"], PULSE_ARRIVAL)
    per_electron = amplitude / (PULSE_CHARGE_FC / measure.ELECTRON_FC)
    total, _ = post.noise_parts(str(folder / "channel_parts.txt"))
    return total / per_electron, per_electron, peaking


def run_model(folder, header, netlist, celsius, detector=DETECTOR_F, shaper=None,
              transistors=True):
    """Every block bench and the model's terms at one corner; figures as a dict."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ports, elements = subckt_elements(pathlib.Path(netlist).read_text(), "np_csa")
    device = input_device(elements)
    network, reached = rf_network(elements)
    skip = set(network) | {device}
    inputs = [element for element in wire_capacitors(elements, {"IN"})
              if not any(node.upper() in reached - {"IN"} for node in element.nodes)]
    print(f"model: input device {device.name} ({device.params.get('w')} x "
          f"{device.params.get('l')} um, m={device.params.get('m', 1)}), "
          f"{len(inputs)} capacitors on IN, Rf line of {len(network)} resistors", flush=True)
    figures = {}

    # CSA block: operating point, transfer to CSAO and its other devices' noise
    values = run_deck(folder, "csa", csa_deck(header, netlist, elements, ports, device, skip,
                                              detector))
    node_volts = [post.need(values, f"node {csa_node(node, ports)}", "csa")
                  for node in device.nodes]
    in_volts = post.need(values, "node IN", "csa")
    csao_volts = post.need(values, "node CSAO", "csa")
    low, high = post.CSAO_RANGE
    if not low <= csao_volts <= high:
        raise MeasureError(f"CSAO rests at {csao_volts:.3f} V in the CSA block, outside {low} to "
                           f"{high} V: a false operating point")
    frequency, z_csa = complex_table(folder / "csa_ac.txt", "zr", "zi")
    noise_frequency, _, devices = spectra(folder / "csa_noise.txt")
    excluded = {f"xcsa.{element.name.lower()}" for element in skip}
    other_csao = np.zeros(len(noise_frequency))
    for name, density in devices.items():
        path = device_path(name)
        inside = path.startswith("xcsa.") or path.startswith("xbias.") or path.startswith("xncsa_")
        if inside and not any(path == cut or path.startswith(cut + ".") for cut in excluded):
            other_csao += density ** 2
    if not np.allclose(noise_frequency, frequency, rtol=1e-6):
        raise MeasureError("the CSA's AC and noise grids differ")

    # input device alone at that operating point
    values = run_deck(folder, "device", device_deck(header, netlist, device, node_volts))
    gm = post.need(values, "device gm", "device")
    cgg = abs(post.need(values, "device cgg", "device"))
    table = measure.read_table(folder / "device_noise.txt", ["frequency", "inoise_spectrum"])
    density_sq = table["inoise_spectrum"] ** 2
    white = white_level(table["frequency"], density_sq)
    flicker = flicker_fit(table["frequency"], density_sq, white)

    # passives: capacitance on IN and the Rf line's admittance
    values = run_deck(folder, "passives", passives_deck(header, netlist, elements, network,
                                                        reached, inputs, in_volts, csao_volts))
    sheet = post.need(values, "sheet ohm", "passives")
    table = measure.read_table(folder / "passives_ac.txt", ["frequency", "cr", "ci", "yr", "yi"])
    omega = 2 * math.pi * CAPACITANCE_HZ
    c_wiring = float(np.interp(math.log(CAPACITANCE_HZ), np.log(table["frequency"]),
                               table["ci"])) / omega
    rf_admittance = on_grid(frequency, table["frequency"], table["yr"] + 1j * table["yi"])
    c_line = float(np.interp(math.log(CAPACITANCE_HZ), np.log(frequency),
                             rf_admittance.imag)) / omega
    capacitance = detector + cgg + c_wiring + c_line

    # shaper block at each OUT load: transfer from CSAO and its own noise at OUT
    model_enc = {}
    for load, farads in LOADS:
        run_deck(folder, f"shaper_{load}", shaper_deck(header, netlist, csao_volts, shaper,
                                                       farads))
        shaper_frequency, h_shaper = complex_table(folder / "shaper_ac.txt", "hr", "hi")
        h_shaper = on_grid(frequency, shaper_frequency, h_shaper)
        _, parts = post.noise_parts(str(folder / "shaper_parts.txt"))
        shaper_sq = sum(value ** 2 for name, value in parts.items()
                        if device_path(name).startswith(("xshaper.", "xbias.", "xnshaper_")))

        # the channel's transfer and its peak response to one electron
        transfer = z_csa * h_shaper
        volts_per_electron, peaking = peak_per_electron(frequency, transfer)
        other_sq = integrate(frequency, other_csao * np.abs(h_shaper) ** 2) + shaper_sq
        terms = enc_terms(frequency, transfer, volts_per_electron, capacitance, white, flicker,
                          rf_admittance, celsius, sheet, LEAKAGE_A, other_sq)
        model_enc[load] = total_enc(terms)
        figures[f"enc_{load}_e"] = model_enc[load]
        if load == max(model_enc, key=model_enc.get):
            worst = {f"enc_{name}_e": value for name, value in terms.items()}
            worst.update({"uv_per_electron": volts_per_electron * 1e6,
                          "peaking_us": peaking * 1e6})

    # the worse load's terms are the model's figures
    figures.update(worst)
    figures["enc_e"] = max(model_enc.values())
    figures.update({
        "gm_ms": gm * 1e3, "cgg_pf": cgg * 1e12, "cin_wiring_pf": c_wiring * 1e12,
        "cin_rf_line_pf": c_line * 1e12, "cin_total_pf": capacitance * 1e12,
        "white_nv": math.sqrt(white) * 1e9,
        "gamma": white * gm / (4 * BOLTZMANN * (celsius + KELVIN)),
        "flicker_coefficient_v2": flicker[0], "flicker_exponent": flicker[1],
        "rf_mohm": 1e-6 * xhigh_ratio(celsius, sheet) / float(rf_admittance.real[0])})

    # the transistors at each load; the row judges the larger distance
    if transistors:
        errors, transistor = [], {}
        for load, farads in LOADS:
            run_deck(folder, f"channel_{load}", channel_deck(header, netlist, detector, shaper,
                                                             farads))
            enc_transistor, per_electron, transistor_peaking = transistor_enc(folder)
            transistor[load] = enc_transistor
            figures[f"enc_transistor_{load}_e"] = enc_transistor
            figures[f"enc_error_{load}_pct"] = error_pct(model_enc[load], enc_transistor)
            errors.append(figures[f"enc_error_{load}_pct"])
            if load == max(transistor, key=transistor.get):
                figures["transistor_uv_per_electron"] = per_electron * 1e6
                figures["transistor_peaking_us"] = transistor_peaking * 1e6
        figures["enc_transistor_e"] = max(transistor.values())
        figures["enc_error_pct"] = max(errors)
    return figures


def bench():
    """The signoff command bench: every block bench at $SIGNOFF_CORNER."""
    return post.command_bench(
        "model", lambda header, netlist, folder, celsius: run_model(folder, header, netlist,
                                                                     float(celsius)),
        extra=("SIGNOFF_TEMP",))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="store_true",
                        help="run as signoff's command bench, from $SIGNOFF_* variables")
    args = parser.parse_args(argv)
    if not args.bench:
        parser.error("only --bench runs here; the sweeps are model/sweeps.py")
    return bench()


if __name__ == "__main__":
    sys.exit(main())
