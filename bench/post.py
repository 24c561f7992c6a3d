"""Figures of the Newpeak benches, printed as "name = number" for signoff.

Each deck writes its waveforms into the run folder ($SIGNOFF_DIR); this
script reads them, prints the figures and exits non-zero when a table, a
column or a pulse is missing.
"""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# Charges and arrival times that the decks apply (fC, s)
PULSE_ARRIVALS = {10: 2.0025e-6, 50: 30.0025e-6}
LINEARITY_CHARGES = [1, 2, 5, 10, 20, 30, 40, 50]
LINEARITY_FIRST = 2.0025e-6
LINEARITY_PITCH = 20e-6
# charges (fC) between which the linearity bench gives the gain's compression
COMPRESSION_CHARGES = (10, 50)
INJECT_UNITS = [1, 2, 4, 8]
INJECT_EXTERNAL_FIRST = 2.0025e-6
INJECT_PITCH = 16e-6
POWER_WINDOW = (8e-6, 10e-6)
ENC_ARRIVAL = 2.0025e-6
ENC_CHARGE_FC = 1.0


# OUT rests near VREF (1.0 to 1.2 V) plus the pole-zero network's offset; a
# baseline outside this range is a false operating point, not a figure.
BASELINE_RANGE = (0.6, 1.5)


def check_baseline(time, out, start=0.5e-6, stop=1.5e-6):
    """Fail on a run whose OUT does not rest inside BASELINE_RANGE before the first pulse."""
    base = measure.average(time, out, start, stop)
    low, high = BASELINE_RANGE
    if not low <= base <= high:
        raise MeasureError(f"OUT rests at {base:.3f} V, outside {low} to {high} V: "
                           "a false operating point")
    return base


# CSAO rests one input Vsg below VDD less the leakage's drop on Rf: 0.76 V
# (ss_cold) to 1.28 V (ff_hot) at the corners. The window leaves about 0.2 V
# for mismatch and the crossings on either side, and excludes the loop's
# latched states (CSAO at either rail, or beyond them).
CSAO_RANGE = (0.5, 1.5)

# Power-up: ramp ends (s), the rest window at the run's end (which the deck's
# step marks hold to a step of 2 ns or less, checked against REST_MAX_STEP),
# and the drift over the last SETTLE_SPAN that still counts as rest (V)
POWERUP_RAMPS = {"fast": 1e-6, "slow": 1e-3}
REST_SPAN = 5e-6
REST_MAX_STEP = 2.5e-9
SETTLE_SPAN = 1e-3
REST_DRIFT = 0.02


def shaper_gain():
    """K1 times the passive network's own gain (X's long Rd Cd), with K2 = 1,
    worked out from netlist/np_shaper.spice at the kit's typical R and C
    (model/shaper_network.py's netlist_design): the shaper's gain over an ideal
    CR-(RC)^4, whose peak is 4^4 e^-4 / 4! = 0.195 of its input step.
    """
    if "gain" not in _SHAPER:
        sys.path.insert(0, os.path.join(ROOT, "model"))
        import shaper_network
        from netlist import NetlistError
        try:
            _SHAPER["gain"] = shaper_network.netlist_design()["shaper_gain"]
        except NetlistError as error:
            raise MeasureError(f"the shaper's gain from its netlist: {error}") from None
    return _SHAPER["gain"]


_SHAPER = {}


def emit(name, value):
    """Print one figure in signoff's form."""
    print(f"{name} = {value:.6g}")


def command_bench(name, run, extra=()):
    """Run a command bench from signoff's $SIGNOFF_* variables and print its figures.

    run takes the header, the cells' netlist, the run folder and the values of
    the extra variables, and returns a dict of figures. Exits 2 on a missing
    variable and 1 on a measurement that fails.
    """
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") + tuple(extra)
    missing = [variable for variable in names if variable not in os.environ]
    if missing:
        print(f"{name}: signoff's environment lacks {', '.join(missing)}", file=sys.stderr)
        return 2
    try:
        figures = run(*(os.environ[variable] for variable in names))
    except (MeasureError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        emit(figure, value)
    return 0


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


def pulse_gain(table):
    """Gain (mV/fC), peaking time (us) and CSAO step (mV/fC) of the 10 fC pulse."""
    time, out, csao = table["time"], table["v(out)"], table["v(xdut.csao)"]
    arrival = PULSE_ARRIVALS[10]
    amplitude, peaking = measure.pulse_response(time, out, arrival)[1:]
    csao_base = measure.average(time, csao, arrival - 0.5e-6, arrival)
    csao_step = csao_base - float(np.interp(arrival + 0.1e-6, time, csao))
    return amplitude * 1e3 / 10, peaking * 1e6, csao_step * 1e3 / 10


def pulse(folder):
    columns = ["time", "v(out)", "v(xdut.csao)"]
    table = measure.read_table(os.path.join(folder, "pulse.dat"), columns)
    check_baseline(table["time"], table["v(out)"])
    gain, peaking, csao_step = pulse_gain(table)
    emit("gain_mv_fc", gain)
    emit("peaking_us", peaking)
    emit("csao_mv_fc", csao_step)
    emit("shaper_gain", shaper_gain())
    emit("peak_factor", gain / csao_step / shaper_gain())
    time, out = table["time"], table["v(out)"]
    base50, amp50, peaking50 = measure.pulse_response(time, out, PULSE_ARRIVALS[50])
    emit("gain50_mv_fc", amp50 * 1e3 / 50)
    emit("undershoot_pct", measure.undershoot_pct(
        time, out, base50, amp50, PULSE_ARRIVALS[50] + peaking50, time[-1]))
    vrefb_moves(folder)
    # the light end of the load range: gain and peaking judged again
    light = measure.read_table(os.path.join(folder, "pulse_light.dat"), columns)
    check_baseline(light["time"], light["v(out)"])
    gain, peaking, _ = pulse_gain(light)
    emit("gain_mv_fc", gain)
    emit("peaking_us", peaking)


# VREFB: the reference buffer's output inside np_shaper, which Rd and the
# first section's divider return to. The pulse deck writes it from np_shaper's
# own node; the window after each charge is the pulse's (PULSE_WINDOW).
VREFB_NODE = "v(xdut.xshaper.vrefb)"
PULSE_WINDOW = 5e-6


def vrefb_moves(folder):
    """VREFB's largest move from its rest (mV) after 10 fC and after 50 fC."""
    path = os.path.join(folder, "pulse_vrefb.dat")
    try:
        table = measure.read_table(path, ["time", VREFB_NODE])
    except MeasureError as error:
        raise MeasureError(f"no VREFB figure: the deck could not write {VREFB_NODE}, "
                           "np_shaper's node VREFB (renamed? then name it in bench/pulse.spice "
                           f"and VREFB_NODE): {error}") from None
    time, vrefb = table["time"], table[VREFB_NODE]
    for charge, arrival in PULSE_ARRIVALS.items():
        rest = measure.average(time, vrefb, arrival - 0.5e-6, arrival)
        after = measure.span(time, arrival, arrival + PULSE_WINDOW)
        move = vrefb[after] - rest
        emit(f"vrefb_rest_{charge}fc_v", rest)
        emit(f"vrefb_move_{charge}fc_mv", float(np.max(np.abs(move))) * 1e3)


def linearity(folder):
    table = measure.read_table(os.path.join(folder, "linearity.dat"), ["time", "v(out)"])
    time, out = table["time"], table["v(out)"]
    check_baseline(time, out)
    amplitudes = []
    for index, charge in enumerate(LINEARITY_CHARGES):
        arrival = LINEARITY_FIRST + index * LINEARITY_PITCH
        amplitudes.append(measure.pulse_response(time, out, arrival)[1])
    for charge, amplitude in zip(LINEARITY_CHARGES, amplitudes):
        emit(f"amplitude_{charge}fc_mv", amplitude * 1e3)
    emit("inl_pct", measure.inl_pct(LINEARITY_CHARGES, amplitudes))
    # the gain's compression from 10 to 50 fC: positive when it falls at 50 fC
    low, high = COMPRESSION_CHARGES
    emit("compression_pct", measure.compression_pct(
        low, amplitudes[LINEARITY_CHARGES.index(low)],
        high, amplitudes[LINEARITY_CHARGES.index(high)]))


REPLICA_RAMP = (0.3e-6, 1.0e-6, 1e6)


def ramp_capacitance_ff(time, current, start=REPLICA_RAMP[0], stop=REPLICA_RAMP[1],
                        slope=REPLICA_RAMP[2]):
    """Capacitance of a replica driven by a voltage ramp: C = -I / (dV/dt), in fF."""
    return -measure.average(time, current, start, stop) / slope * 1e15


def unit_charges(folder, unit_ff=None):
    """Unit injection capacitance (fF) and test level (V) of the deck's replica."""
    path = os.path.join(folder, "replica.txt")
    values = scalars(path)
    if unit_ff is None:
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
    check_baseline(time, out)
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
    table = measure.read_table(os.path.join(folder, "channel.dat"), ["time", "v(out)", "i(vrep)"])
    time, out = table["time"], table["v(out)"]
    check_baseline(time, out)
    unit_ff, step_v = unit_charges(folder, ramp_capacitance_ff(time, table["i(vrep)"]))
    strobes = strobe_times(time, table, len(INJECT_UNITS))
    charges = [units * unit_ff * step_v for units in INJECT_UNITS]
    amplitudes = [measure.pulse_response(time, out, edge)[1] * 1e3 for edge in strobes]
    for units, amplitude in zip(INJECT_UNITS, amplitudes):
        emit(f"burst_code{units}_mv", amplitude)
    slope, intercept = measure.fit_line(charges, amplitudes)
    emit("unit_ff", unit_ff)
    emit("burst_offset_mv", intercept)
    emit("burst_gain_mv_fc", slope)


# Each reference's unit current at rest, read through a replica of its output
# diode: the start-up row's window of 5 to 20 uA, which the four corners fill
# from 7.9 uA (ss_cold) to 12.5 uA (ff_hot). A dead or stalled reference
# reads near zero.
IREF_RANGE = (5e-6, 20e-6)

# Blocks of the power bench's block-by-block copy, and how far their sum may
# stand from the channel's own supply current before the copy is not the
# channel
POWER_BLOCKS = ("bias", "csa", "shaper")
POWER_SPLIT_TOLERANCE = 0.02


def check_level(name, value, low, high, scale=1.0, unit="V"):
    """Fail on a level outside low to high: the run is not at the channel's operating point."""
    if not low <= value <= high:
        raise MeasureError(f"{name} is {value * scale:.4g} {unit}, outside {low * scale:g} to "
                           f"{high * scale:g} {unit}: the channel is not at its operating point")
    return value


def power(folder):
    path = os.path.join(folder, "power.dat")
    columns = ["time", "i(vsup)", "v(out)", "v(xdut.csao)", "i(vrept_meter)", "i(vrepc_meter)"]
    columns += [f"i(v{block}_meter)" for block in POWER_BLOCKS]
    table = measure.read_table(path, columns)
    time = table["time"]

    def rest(column):
        return measure.average(time, table[column], *POWER_WINDOW)

    # the channel must be alive before its power counts
    out = check_level("OUT", rest("v(out)"), *BASELINE_RANGE)
    csao = check_level("CSAO", rest("v(xdut.csao)"), *CSAO_RANGE)
    iref_track = check_level("the tracking reference's current", rest("i(vrept_meter)"),
                             *IREF_RANGE, 1e6, "uA")
    iref_csa = check_level("the CSA reference's current", rest("i(vrepc_meter)"),
                           *IREF_RANGE, 1e6, "uA")

    current = -rest("i(vsup)")
    values = scalars(os.path.join(folder, "supply.txt"))
    vdd = need(values, "vdd_v", os.path.join(folder, "supply.txt"))
    if current <= 0:
        raise MeasureError("supply current is not positive")

    # each block's share, from the block-by-block copy
    blocks = {block: rest(f"i(v{block}_meter)") for block in POWER_BLOCKS}
    split = sum(blocks.values())
    if abs(split - current) > POWER_SPLIT_TOLERANCE * current:
        raise MeasureError(f"the blocks draw {split * 1e6:.1f} uA in all, the channel "
                           f"{current * 1e6:.1f} uA: the block-by-block copy is not the channel")

    emit("out_v", out)
    emit("csao_v", csao)
    emit("iref_track_ua", iref_track * 1e6)
    emit("iref_csa_ua", iref_csa * 1e6)
    for block, share in blocks.items():
        emit(f"idd_{block}_ua", share * 1e6)
    emit("idd_ua", current * 1e6)
    emit("power_mw", current * vdd * 1e3)


def settle_time(time, value, final, tolerance=REST_DRIFT):
    """Last time at which value lies further than tolerance from its final level."""
    away = np.nonzero(np.abs(value - final) > tolerance)[0]
    return float(time[away[-1]]) if away.size else float(time[0])


def rest_window(time, value):
    """Lowest and highest level, peak to peak and drift of a power-up run's rest window.

    Every point of the window is read, at the deck's fine step: an average
    would hide an oscillation. Fails if the window's step is coarser than
    REST_MAX_STEP. The drift is the window's mid-range less the level
    SETTLE_SPAN earlier.
    """
    end = time[-1]
    mask = measure.span(time, end - REST_SPAN, end)
    step = float(np.max(np.diff(time[mask])))
    if step > REST_MAX_STEP:
        raise MeasureError(f"the run steps {step * 1e9:.3g} ns in its rest window, over "
                           f"{REST_MAX_STEP * 1e9:g} ns: too coarse to see an oscillation")
    lowest, highest = float(np.min(value[mask])), float(np.max(value[mask]))
    earlier = measure.average(time, value, end - SETTLE_SPAN - REST_SPAN, end - SETTLE_SPAN)
    return lowest, highest, highest - lowest, (lowest + highest) / 2 - earlier


def powerup(folder):
    """Rest levels after each ramp, lowest and highest, and their peak to peak.

    The rows powerup_out and powerup_csao judge the lowest and the highest
    point of each rest window (both are printed under out_v and csao_v), and
    powerup_ripple the largest peak to peak. A run still settling
    (REST_DRIFT) prints its figures and then fails.
    """
    columns = ["time", "v(outf)", "v(xf.csao)", "v(inf)", "v(outs)", "v(xs.csao)", "v(ins)"]
    table = measure.read_table(os.path.join(folder, "powerup.dat"), columns)
    time = table["time"]
    if time[-1] < max(POWERUP_RAMPS.values()) + SETTLE_SPAN + REST_SPAN:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the slow ramp can rest")
    window = measure.span(time, time[-1] - REST_SPAN, time[-1])
    levels = {(ramp, name): rest_window(time, table[column.format(tag=tag)])
              for ramp, tag in (("fast", "f"), ("slow", "s"))
              for name, column in (("out", "v(out{tag})"), ("csao", "v(x{tag}.csao)"))}
    unsettled = []
    for ramp, tag in (("fast", "f"), ("slow", "s")):
        settled = []
        for name, column in (("out", f"v(out{tag})"), ("csao", f"v(x{tag}.csao)")):
            lowest, highest, swing, drift = levels[ramp, name]
            emit(f"{name}_v", lowest)
            emit(f"{name}_v", highest)
            emit(f"{name}_{ramp}_min_v", lowest)
            emit(f"{name}_{ramp}_max_v", highest)
            emit(f"{name}_{ramp}_pp_mv", swing * 1e3)
            settled.append(settle_time(time, table[column], (lowest + highest) / 2))
            if abs(drift) > REST_DRIFT:
                unsettled.append(f"{name.upper()} moved {drift * 1e3:.0f} mV over the last "
                                 f"{SETTLE_SPAN * 1e3:g} ms after the {ramp} ramp")
        in_csao = table[f"v(in{tag})"][window] - table[f"v(x{tag}.csao)"][window]
        emit(f"in_csao_{ramp}_mv", float(np.mean(in_csao)) * 1e3)
        emit(f"settle_{ramp}_ms", (max(settled) - POWERUP_RAMPS[ramp]) * 1e3)
    emit("rest_step_ns", float(np.max(np.diff(time[window]))) * 1e9)
    emit("rest_pp_mv", max(level[2] for level in levels.values()) * 1e3)
    if unsettled:
        raise MeasureError("; ".join(unsettled) + ": not at rest")


def loop_gain(folder, name):
    """Middlebrook's loop gain from the voltage and the current injection runs."""
    voltage = measure.read_table(os.path.join(folder, f"loop_{name}_v.dat"),
                                 ["frequency", "tv_re", "tv_im"])
    current = measure.read_table(os.path.join(folder, f"loop_{name}_i.dat"),
                                 ["frequency", "ti_re", "ti_im"])
    frequency = voltage["frequency"]
    if frequency.shape != current["frequency"].shape or not np.allclose(
            frequency, current["frequency"]):
        raise MeasureError(f"loop {name}: the two injection runs have different frequencies")
    tv = voltage["tv_re"] + 1j * voltage["tv_im"]
    ti = current["ti_re"] + 1j * current["ti_im"]
    return frequency, measure.middlebrook(tv, ti)


LOOPS = ("buffer", "sk1", "sk2", "buffer_pad", "sk1_pad", "sk2_pad")


def loops(folder):
    phase_margins, gain_margins = [], []
    for name in LOOPS:
        frequency, gain = loop_gain(folder, name)
        crossings = measure.unity_crossings(frequency, gain)
        margin, crossing = measure.phase_margin(frequency, gain)
        emit(f"pm_{name}_deg", margin)
        emit(f"ugf_{name}_mhz", crossing / 1e6)
        emit(f"crossings_{name}", len(crossings))
        decibels, critical = measure.gain_margin(frequency, gain)
        emit(f"gm_{name}_db", decibels)
        emit(f"gm_{name}_mhz", critical / 1e6)
        phase_margins.append(margin)
        gain_margins.append(decibels)
    emit("min_pm_deg", min(phase_margins))
    emit("min_gm_db", min(gain_margins))


# Start-up ripple: each reference's replica current over each ramp's last
# window, which the deck's step marks hold to a step of 2 ns. A step longer
# than RIPPLE_MAX_STEP there could pass an oscillation of tens of MHz unseen.
STARTUP_WINDOWS = {"fast": (180e-6, 200e-6), "slow": (1.18e-3, 1.2e-3)}
STARTUP_REPLICAS = {("csa", "fast"): "i(vcrepf_meter)", ("csa", "slow"): "i(vcreps_meter)",
                    ("track", "fast"): "i(vrepf_meter)", ("track", "slow"): "i(vreps_meter)"}
RIPPLE_MAX_STEP = 2.5e-9

# Each reference's own current: its core mirror's diode (xcp2 for the CSA
# reference, xtp2 for the tracking reference), averaged over the same
# windows. CORE_WINDOWS are the rows reference_csa and reference_track of
# signoff/newpeak.toml, whose comment gives the run they come from. A
# reference outside its window is dead, half or stalled: its ripple is then
# no figure, so the ripple row fails instead of reading a quiet dead line.
STARTUP_CORES = {("csa", "fast"): "core_csa_fast", ("csa", "slow"): "core_csa_slow",
                 ("track", "fast"): "core_track_fast", ("track", "slow"): "core_track_slow"}
CORE_WINDOWS = {"csa": (2.97e-6, 3.39e-6), "track": (1.90e-6, 3.29e-6)}


def startup(folder):
    path = os.path.join(folder, "startup_ripple.dat")
    columns = list(STARTUP_REPLICAS.values()) + list(STARTUP_CORES.values())
    table = measure.read_table(path, ["time"] + columns)
    time = table["time"]

    # each reference's own current after each ramp
    live = {}
    for (reference, ramp), column in STARTUP_CORES.items():
        current = measure.average(time, table[column], *STARTUP_WINDOWS[ramp])
        emit(f"core_{reference}_{ramp}_ua", current * 1e6)
        emit(f"core_{reference}_ua", current * 1e6)
        low, high = CORE_WINDOWS[reference]
        live[reference, ramp] = low <= current <= high
        if not live[reference, ramp]:
            print(f"post.py startup: the {reference} reference carries {current * 1e6:.4g} uA "
                  f"after the {ramp} ramp, outside {low * 1e6:g} to {high * 1e6:g} uA: "
                  "no ripple figure for it", file=sys.stderr)

    # ripple, peak to peak, only of a reference that carries its current
    ripples, steps = [], []
    for (reference, ramp), column in STARTUP_REPLICAS.items():
        mask = measure.span(time, *STARTUP_WINDOWS[ramp])
        step = float(np.max(np.diff(time[mask])))
        if step > RIPPLE_MAX_STEP:
            raise MeasureError(f"the run steps {step * 1e9:.3g} ns in the {ramp} ramp's last "
                               f"window, over {RIPPLE_MAX_STEP * 1e9:g} ns: too coarse for ripple")
        steps.append(step)
        if not live[reference, ramp]:
            continue
        ripple = float(np.ptp(table[column][mask]))
        emit(f"ripple_{reference}_{ramp}_ua", ripple * 1e6)
        ripples.append(ripple)
    emit("ripple_step_ns", max(steps) * 1e9)
    if all(live.values()):
        emit("ripple_ua", max(ripples) * 1e6)


# Bias loops: each reference's loop with OUT at 0.5 pF and with the pad's 20 pF
BIAS_LOOPS = ("csa_ref", "track", "csa_ref_pad", "track_pad")


def lost_gain_margin(frequency, gain, first_fall):
    """Gain margin (dB, negative) of a loop whose lag passes 180 deg while |T| is
    still above 1 and has not come back at the first unity crossing: -20 log10
    |T| where the lag last rises through 180 deg below that crossing.
    """
    lag = measure.phase_lag(gain)
    rises = np.nonzero((lag[:-1] < 180) & (lag[1:] >= 180) & (frequency[1:] <= first_fall))[0]
    if not rises.size:
        raise MeasureError("the loop's lag never rises through 180 deg below its unity crossing")
    index = int(rises[-1])
    weight = (180 - lag[index]) / (lag[index + 1] - lag[index])
    log_f = np.log(frequency[index:index + 2])
    log_t = np.log(np.abs(gain[index:index + 2]))
    critical = np.exp(log_f[0] + weight * (log_f[1] - log_f[0]))
    log_at = log_t[0] + weight * (log_t[1] - log_t[0])
    return float(-20 * log_at / np.log(10)), float(critical)


def loop_margins(frequency, gain):
    """Phase margin (None without a unity crossing), crossing count, gain margin (dB)
    and the frequencies of the two, for one loop.

    A loop whose |T| stays below 1 at every frequency, such as a beta
    multiplier's positive loop, has no phase margin; its gain margin is taken
    as -20 log10 of its largest |T|, which the margin at any critical
    crossing can only exceed. A loop whose |T| never falls back below 1 in the
    band fails.
    """
    crossings = measure.unity_crossings(frequency, gain)
    magnitude = np.abs(gain)
    if crossings:
        margin, crossing = measure.phase_margin(frequency, gain)
        if margin < 0 and not measure.critical_crossings(frequency, gain):
            decibels, critical = lost_gain_margin(frequency, gain, crossings[0][0])
        else:
            decibels, critical = measure.gain_margin(frequency, gain)
        return margin, crossing, len(crossings), decibels, critical
    if np.max(magnitude) >= 1:
        raise MeasureError("loop gain never falls through 1 in the band")
    peak = int(np.argmax(magnitude))
    return None, None, 0, float(-20 * np.log10(magnitude[peak])), float(frequency[peak])


def bias_loop(folder):
    path = os.path.join(folder, "bias_op.txt")
    values = scalars(path)
    iref_track = check_level("the tracking reference's current",
                             need(values, "iref_track_a", path), *IREF_RANGE, 1e6, "uA")
    iref_csa = check_level("the CSA reference's current",
                           need(values, "iref_csa_a", path), *IREF_RANGE, 1e6, "uA")
    check_level("OUT", need(values, "out_v", path), *BASELINE_RANGE)
    check_level("CSAO", need(values, "csao_v", path), *CSAO_RANGE)
    emit("iref_track_ua", iref_track * 1e6)
    emit("iref_csa_ua", iref_csa * 1e6)

    phase_margins, gain_margins = [], []
    for name in BIAS_LOOPS:
        frequency, gain = loop_gain(folder, name)
        margin, crossing, count, decibels, critical = loop_margins(frequency, gain)
        emit(f"t0_{name}", float(gain[0].real))
        emit(f"crossings_{name}", count)
        if margin is not None:
            emit(f"pm_{name}_deg", margin)
            emit(f"ugf_{name}_mhz", crossing / 1e6)
            phase_margins.append(margin)
        emit(f"gm_{name}_db", decibels)
        emit(f"gm_{name}_mhz", critical / 1e6)
        gain_margins.append(decibels)
    if not phase_margins:
        raise MeasureError("no bias loop crosses unity gain: no phase margin to give")
    emit("min_pm_deg", min(phase_margins))
    emit("min_gm_db", min(gain_margins))


ENC_GROUPS = [
    ("rf", ("xnrf",)),
    ("leakage", ("xnleak",)),
    ("csa", ("xdut.xcsa.", "xnsf", "xnpf", "xnhf")),
    ("differentiator", ("xdut.xshaper.xnet.xrd1.", "xdut.xshaper.xnet.xrd2.",
                        "xdut.xshaper.xnet.xrpz", "xdut.xshaper.xnet.xrsc.")),
    ("sk1", ("xdut.xshaper.xnet.xr1.", "xdut.xshaper.xnet.xr2.", "xdut.xshaper.xnet.xra1.",
             "xdut.xshaper.xnet.xrb1.", "xdut.xshaper.xnet.xrb1n.", "xdut.xshaper.xa1.")),
    ("sk2", ("xdut.xshaper.xnet.xr3.", "xdut.xshaper.xnet.xr4.", "xdut.xshaper.xa2.")),
    ("buffer", ("xdut.xshaper.xbuf.", "xdut.xshaper.xnet.xrvf", "xdut.xshaper.xnet.xrbf",
                "xdut.xshaper.xnet.xrsn.", "xnvf", "xnbf")),
    ("bias", ("xdut.xbias.",)),
    # what the shaper holds besides the groups above
    ("shaper_other", ("xdut.xshaper.",)),
]

# The shaper's own share: every amplifier, resistor and the reference path
SHAPER_GROUPS = ("differentiator", "sk1", "sk2", "buffer", "shaper_other")

# Bands of the split: the integrated noise of each .noise run over its span
ENC_BANDS = [("low", "enc_band_low.txt"), ("mid", "enc_band_mid.txt"),
             ("high", "enc_band_high.txt")]
ENC_BAND_TOLERANCE = 0.02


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


def group_shares(parts):
    """Squared output noise of each ENC group, from each device's share."""
    shares = {group: 0.0 for group, _ in ENC_GROUPS + [("bench", ())]}
    for device, value in parts.items():
        shares[group_of(device)] += value ** 2
    return shares


def shaper_share(shares):
    """Squared output noise of the shaper's groups together."""
    return sum(shares[group] for group in SHAPER_GROUPS)


# OUT's load range: the pad and probe (20 pF) and the on-chip next stage
# (0.5 pF); the deck writes the second load's files with the suffix
ENC_LOADS = [("pad", "", 20.0), ("chip", "_chip", 0.5)]
BOLTZMANN = 1.380649e-23
SUPPLY_RESISTOR = "rsup"


def supply_density_nv(folder):
    """Thermal noise density of the bench's supply resistor (nV/rtHz) at the run's temperature."""
    path = os.path.join(folder, "enc_supply.txt")
    values = scalars(path)
    kelvin = need(values, "temp_c", path) + 273.15
    ohms = need(values, "rsup_ohm", path)
    if not 150 < kelvin < 450 or not 0 < ohms < 100:
        raise MeasureError(f"{path}: temperature {kelvin} K or supply resistor {ohms} ohm out of range")
    return (4 * BOLTZMANN * kelvin * ohms) ** 0.5 * 1e9


def enc_at_load(folder, suffix):
    """ENC of one load with its split by group and band, as (figures, enc_e, supply share)."""
    figures = {}
    table = measure.read_table(os.path.join(folder, f"enc_pulse{suffix}.dat"), ["time", "v(out)"])
    check_baseline(table["time"], table["v(out)"])
    amplitude = measure.pulse_response(table["time"], table["v(out)"], ENC_ARRIVAL)[1]
    per_electron = amplitude / (ENC_CHARGE_FC / measure.ELECTRON_FC)
    total, parts = noise_parts(os.path.join(folder, f"enc_parts{suffix}.txt"))
    shares = group_shares(parts)
    for group, share in shares.items():
        figures[f"enc_{group}_e"] = share ** 0.5 / per_electron
    figures["enc_shaper_e"] = shaper_share(shares) ** 0.5 / per_electron

    # the split by band, each band by group too
    band_sum = 0.0
    for band, name in ENC_BANDS:
        stem, extension = os.path.splitext(name)
        band_total, band_parts = noise_parts(os.path.join(folder, stem + suffix + extension))
        band_sum += band_total ** 2
        figures[f"enc_band_{band}_e"] = band_total / per_electron
        band_shares = group_shares(band_parts)
        for group, share in band_shares.items():
            figures[f"enc_{group}_{band}_e"] = share ** 0.5 / per_electron
        figures[f"enc_shaper_{band}_e"] = shaper_share(band_shares) ** 0.5 / per_electron
    if abs(band_sum - total ** 2) > ENC_BAND_TOLERANCE * total ** 2:
        raise MeasureError(f"the bands add to {band_sum ** 0.5:.4g} V, the whole run gives "
                           f"{total:.4g} V")
    if SUPPLY_RESISTOR not in parts:
        raise MeasureError(f"enc_parts{suffix}.txt lacks the supply resistor {SUPPLY_RESISTOR}")
    figures["uv_per_electron"] = per_electron * 1e6
    figures["enc_e"] = total / per_electron
    return figures, total / per_electron, parts[SUPPLY_RESISTOR] / per_electron


def enc(folder):
    density = supply_density_nv(folder)
    runs = {load: enc_at_load(folder, suffix) for load, suffix, _ in ENC_LOADS}
    for load, (figures, _, supply) in runs.items():
        for name, value in figures.items():
            emit(f"{name[:-2]}_{load}_e" if name.endswith("_e") else f"{name}_{load}", value)
        emit(f"vdd_sensitivity_{load}_e_per_nv", supply / density)

    # the worse load is the figure, with its split under the plain names
    worst = max(runs, key=lambda load: runs[load][1])
    for name, value in runs[worst][0].items():
        if name != "enc_e":
            emit(name, value)
    emit("enc_worst_load_pf", {load: picofarads for load, _, picofarads in ENC_LOADS}[worst])
    # the shaper's own share and its part above 2 MHz, the worse of the two loads
    emit("enc_shaper_worst_e", max(run[0]["enc_shaper_e"] for run in runs.values()))
    emit("enc_shaper_high_worst_e", max(run[0]["enc_shaper_high_e"] for run in runs.values()))
    emit("vdd_sensitivity_e_per_nv", max(supply / density for _, _, supply in runs.values()))
    emit("enc_e", runs[worst][1])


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
    frequency, gain = table["frequency"], csa_return_ratio(output, admittance)
    # The replica of Cf and Rf differs from the drawn network by a few 1e-4,
    # which sets T's estimate where |T| is large: its phase there is no
    # guide, so the CSA's sign is checked on V(CSAO)/V(IN) instead.
    open_loop = output[0] / node_in[0]
    if open_loop.real >= 0 or abs(open_loop.imag) > abs(open_loop.real):
        raise MeasureError(f"V(CSAO)/V(IN) at {frequency[0]:g} Hz is {open_loop:.3g}: "
                           "the CSA does not invert")
    margin, crossing = measure.phase_margin(frequency, gain, wrap_first=True)
    emit("pm_deg", margin)
    emit("ugf_mhz", crossing / 1e6)
    emit("crossings", len(measure.unity_crossings(frequency, gain, wrap_first=True)))
    decibels, critical = measure.gain_margin(frequency, gain, wrap_first=True)
    emit("gm_db", decibels)
    emit("gm_mhz", critical / 1e6)
    emit("a0", float(abs(open_loop)))


CSA_PULSE_DEVICES = ("cascode", "sink", "input", "mirror", "hzsink", "stage2", "pullup")
CSA_PULSE_STATES = ("rest", "50fc", "strobe")


def csa_pulse(folder):
    path = os.path.join(folder, "csa_pulse.txt")
    values = scalars(path)
    rest = need(values, "csao_rest_v", path)
    low, high = CSAO_RANGE
    if not low <= rest <= high:
        raise MeasureError(f"CSAO rests at {rest:.3f} V, outside {low} to {high} V: "
                           "a false operating point")
    for name in ("csao_rest_v", "idd_ua", "csa_mv_fc", "gain1_mv_fc", "gain50_mv_fc",
                 "rise10_ns", "rise50_ns", "strobe_up_mv"):
        emit(name, need(values, name, path))
    emit("rise_ns", max(need(values, "rise10_ns", path), need(values, "rise50_ns", path)))

    # least saturation margin of each state, and of each device in it
    for state in CSA_PULSE_STATES:
        margins = [need(values, f"margin_{state}_{device}_mv", path)
                   for device in CSA_PULSE_DEVICES]
        for device, margin in zip(CSA_PULSE_DEVICES, margins):
            emit(f"margin_{state}_{device}_mv", margin)
        emit(f"margin_{state}_mv", min(margins))


def csa_inject(folder):
    path = os.path.join(folder, "csa_inject.txt")
    values = scalars(path)
    errors = [need(values, f"error_pct_bit{bit}", path) for bit in range(len(INJECT_UNITS))]
    emit("cu_ff", need(values, "cu_ff", path))
    for bit, error in enumerate(errors):
        emit(f"error_pct_bit{bit}", error)
    emit("error_pct", abs(measure.worst(errors)))


COMMANDS = {"pulse": pulse, "linearity": linearity, "inject": inject,
            "channel": channel, "power": power, "loops": loops, "enc": enc,
            "csa_loop": csa_loop, "csa_pulse": csa_pulse, "csa_inject": csa_inject,
            "powerup": powerup, "bias_loop": bias_loop,
            "startup": startup}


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
