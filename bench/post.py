"""Figures of the Newpeak benches, printed as "name = number" for signoff.

Each deck writes its waveforms into the run folder ($SIGNOFF_DIR); this
script reads them, prints the figures and exits non-zero when a table, a
column or a pulse is missing.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# Charges and arrival times that the decks apply (fC, s)
PULSE_ARRIVALS = {10: 2.0025e-6, 50: 30.0025e-6}
LINEARITY_CHARGES = [1, 2, 5, 10, 20, 30, 40, 50]
LINEARITY_FIRST = 2.0025e-6
LINEARITY_PITCH = 20e-6
INJECT_UNITS = [1, 2, 4, 8]
INJECT_EXTERNAL_FIRST = 2.0025e-6
INJECT_PITCH = 16e-6
POWER_WINDOW = (8e-6, 10e-6)
SHAPER_GAIN = 2.26 * 2.26
ENC_ARRIVAL = 2.0025e-6
ENC_CHARGE_FC = 1.0


def emit(name, value):
    """Print one figure in signoff's form."""
    print(f"{name} = {value:.6g}")


def scalars(path):
    """Read "name = number" lines that a deck echoed into a file."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                if "=" in line:
                    name, _, number = line.partition("=")
                    try:
                        values[name.strip()] = float(number)
                    except ValueError:
                        raise MeasureError(f"{path}: unreadable value in '{line.strip()}'") from None
    except OSError as error:
        raise MeasureError(f"no file {path}: {error}") from None
    return values


def need(values, name, path):
    if name not in values:
        raise MeasureError(f"{path} lacks {name}")
    return values[name]


def pulse(folder):
    table = measure.read_table(os.path.join(folder, "pulse.dat"), ["time", "v(out)", "v(xdut.csao)"])
    time, out, csao = table["time"], table["v(out)"], table["v(xdut.csao)"]
    base10, amp10, peaking10 = measure.pulse_response(time, out, PULSE_ARRIVALS[10])
    csao_base = measure.average(time, csao, PULSE_ARRIVALS[10] - 0.5e-6, PULSE_ARRIVALS[10])
    csao_step = csao_base - float(np.interp(PULSE_ARRIVALS[10] + 0.1e-6, time, csao))
    gain = amp10 * 1e3 / 10
    emit("gain_mv_fc", gain)
    emit("peaking_us", peaking10 * 1e6)
    emit("csao_mv_fc", csao_step * 1e3 / 10)
    emit("peak_factor", gain / (csao_step * 1e3 / 10) / SHAPER_GAIN)
    base50, amp50, peaking50 = measure.pulse_response(time, out, PULSE_ARRIVALS[50])
    emit("gain50_mv_fc", amp50 * 1e3 / 50)
    emit("undershoot_pct", measure.undershoot_pct(
        time, out, base50, amp50, PULSE_ARRIVALS[50] + peaking50, time[-1]))


def linearity(folder):
    table = measure.read_table(os.path.join(folder, "linearity.dat"), ["time", "v(out)"])
    time, out = table["time"], table["v(out)"]
    amplitudes = []
    for index, charge in enumerate(LINEARITY_CHARGES):
        arrival = LINEARITY_FIRST + index * LINEARITY_PITCH
        amplitudes.append(measure.pulse_response(time, out, arrival)[1])
    for charge, amplitude in zip(LINEARITY_CHARGES, amplitudes):
        emit(f"amplitude_{charge}fc_mv", amplitude * 1e3)
    emit("inl_pct", measure.inl_pct(LINEARITY_CHARGES, amplitudes))


def unit_charges(folder):
    """Unit injection charge (fC) from the deck's replica capacitor and test level."""
    path = os.path.join(folder, "replica.txt")
    values = scalars(path)
    unit_ff = need(values, "cu_ff", path)
    step_v = need(values, "test_step_v", path)
    if not 5 < unit_ff < 100 or not 0.01 < step_v < 0.2:
        raise MeasureError(f"{path}: replica Cu {unit_ff} fF or test level {step_v} V out of range")
    return unit_ff, step_v


def strobe_times(time, table, count):
    """Rising edges of SEL0..SEL3, one each, in code order."""
    edges = []
    for bit in range(count):
        column = f"v(sel{bit})"
        if column not in table:
            raise MeasureError(f"table lacks {column}")
        rises = measure.rising_edges(time, table[column], 0.9)
        if not rises:
            raise MeasureError(f"SEL{bit} never rises")
        edges.append(rises[0])
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise MeasureError(f"strobes out of order: {edges}")
    return edges


def inject(folder):
    unit_ff, step_v = unit_charges(folder)
    table = measure.read_table(os.path.join(folder, "inject.dat"), ["time", "v(out)"])
    time, out = table["time"], table["v(out)"]
    external = [measure.pulse_response(time, out, INJECT_EXTERNAL_FIRST + k * INJECT_PITCH)[1]
                for k in range(len(INJECT_UNITS))]
    strobes = strobe_times(time, table, len(INJECT_UNITS))
    coded = [measure.pulse_response(time, out, edge)[1] for edge in strobes]
    errors = [(code - ext) / ext * 100 for code, ext in zip(coded, external)]
    for units, error in zip(INJECT_UNITS, errors):
        emit(f"error_code{units}_pct", error)
    emit("unit_ff", unit_ff)
    emit("error_pct", abs(measure.worst(errors)))


def channel(folder):
    unit_ff, step_v = unit_charges(folder)
    table = measure.read_table(os.path.join(folder, "channel.dat"), ["time", "v(out)"])
    time, out = table["time"], table["v(out)"]
    strobes = strobe_times(time, table, len(INJECT_UNITS))
    charges = [units * unit_ff * step_v for units in INJECT_UNITS]
    amplitudes = [measure.pulse_response(time, out, edge)[1] * 1e3 for edge in strobes]
    for units, amplitude in zip(INJECT_UNITS, amplitudes):
        emit(f"burst_code{units}_mv", amplitude)
    slope, intercept = measure.fit_line(charges, amplitudes)
    emit("burst_offset_mv", intercept)
    emit("burst_gain_mv_fc", slope)


def power(folder):
    path = os.path.join(folder, "power.dat")
    table = measure.read_table(path, ["time", "i(vsup)"])
    current = -measure.average(table["time"], table["i(vsup)"], *POWER_WINDOW)
    values = scalars(os.path.join(folder, "supply.txt"))
    vdd = need(values, "vdd_v", "supply.txt")
    if current <= 0:
        raise MeasureError("supply current is not positive")
    emit("idd_ua", current * 1e6)
    emit("power_mw", current * vdd * 1e3)


def loops(folder):
    margins = []
    for name in ("buffer", "sk1", "sk2", "sk2_pad"):
        table = measure.read_table(os.path.join(folder, f"loop_{name}.dat"),
                                   ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"])
        tv = table["tv_re"] + 1j * table["tv_im"]
        ti = table["ti_re"] + 1j * table["ti_im"]
        margin, crossing = measure.phase_margin(table["frequency"], measure.middlebrook(tv, ti))
        emit(f"pm_{name}_deg", margin)
        emit(f"ugf_{name}_mhz", crossing / 1e6)
        margins.append(margin)
    emit("min_pm_deg", min(margins))


ENC_GROUPS = [
    ("rf", ("xnrf",)),
    ("leakage", ("xnleak",)),
    ("csa", ("xdut.xcsa.", "xnsf", "xnpf", "xnhf")),
    ("differentiator", ("xdut.xshaper.xnet.xrd.", "xdut.xshaper.xnet.xrpz.", "xnrpz")),
    ("sk1", ("xdut.xshaper.xnet.xr1.", "xdut.xshaper.xnet.xr2.", "xdut.xshaper.xnet.xra1.",
             "xdut.xshaper.xnet.xrb1.", "xdut.xshaper.xa1.")),
    ("sk2", ("xdut.xshaper.xnet.xr3.", "xdut.xshaper.xnet.xr4.", "xdut.xshaper.xnet.xra2.",
             "xdut.xshaper.xnet.xrb2.", "xdut.xshaper.xa2.", "xdut.xshaper.xrout.")),
    ("buffer", ("xdut.xshaper.xbuf.",)),
    ("bias", ("xdut.xbias.",)),
]


def noise_parts(path):
    """Total output noise and each device's share (V rms) from ngspice's noise summary.

    ngspice names a device's total onoise_total.DEVICE or onoise_total_DEVICE
    and adds its parts (1overf, thermal, id, ...) behind one more '.' or '_'.
    """
    values = scalars(path)
    total = need(values, "onoise_total", path)
    names = sorted(name[len("onoise_total") + 1:] for name in values
                   if name[:len("onoise_total") + 1] in ("onoise_total.", "onoise_total_"))
    known = set(names)
    devices = [name for name in names
               if not any(name[:cut] in known for cut in range(1, len(name))
                          if name[cut] in "._")]
    parts = {name: values["onoise_total" + sep + name] for name in devices
             for sep in "._" if "onoise_total" + sep + name in values}
    summed = sum(value ** 2 for value in parts.values())
    if not parts or abs(summed - total ** 2) > 0.01 * total ** 2:
        raise MeasureError(f"{path}: device noise adds to {summed ** 0.5:.4g} V, total is {total:.4g} V")
    return total, parts


def group_of(device):
    """Block of a device, from its instance path."""
    path = device.split(".", 1)[1] if "." in device else device
    for group, prefixes in ENC_GROUPS:
        if any(path.startswith(prefix) for prefix in prefixes):
            return group
    return "bench"


def enc(folder):
    table = measure.read_table(os.path.join(folder, "enc_pulse.dat"), ["time", "v(out)"])
    amplitude = measure.pulse_response(table["time"], table["v(out)"], ENC_ARRIVAL)[1]
    per_electron = amplitude / (ENC_CHARGE_FC / measure.ELECTRON_FC)
    total, parts = noise_parts(os.path.join(folder, "enc_parts.txt"))
    shares = {}
    for device, value in parts.items():
        group = group_of(device)
        shares[group] = shares.get(group, 0.0) + value ** 2
    for group, _ in ENC_GROUPS + [("bench", ())]:
        emit(f"enc_{group}_e", shares.get(group, 0.0) ** 0.5 / per_electron)
    emit("uv_per_electron", per_electron * 1e6)
    emit("enc_e", total / per_electron)


def csa_return_ratio(output, admittance, current=1.0):
    """CSA loop gain from an AC current into IN: T = -V(CSAO) Yf / (I + V(CSAO) Yf)."""
    product = np.asarray(output) * np.asarray(admittance)
    return -product / (current + product)


def csa_loop(folder):
    columns = ["frequency", "csao_re", "csao_im", "in_re", "in_im", "yf_re", "yf_im"]
    table = measure.read_table(os.path.join(folder, "csa_loop.dat"), columns)
    output = table["csao_re"] + 1j * table["csao_im"]
    node_in = table["in_re"] + 1j * table["in_im"]
    admittance = table["yf_re"] + 1j * table["yf_im"]
    margin, crossing = measure.phase_margin(table["frequency"], csa_return_ratio(output, admittance))
    emit("pm_deg", margin)
    emit("ugf_mhz", crossing / 1e6)
    emit("a0", float(np.abs(output[0] / node_in[0])))


COMMANDS = {"pulse": pulse, "linearity": linearity, "inject": inject,
            "channel": channel, "power": power, "loops": loops, "enc": enc,
            "csa_loop": csa_loop}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        print(f"usage: post.py {{{'|'.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        COMMANDS[argv[1]](folder)
    except MeasureError as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
