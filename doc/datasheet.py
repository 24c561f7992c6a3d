"""Newpeak datasheet plots and tables"""

import argparse
import csv
import io
import json
import math
import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CHANNEL_CONFIG = os.path.join(ROOT, "signoff", "newpeak.toml")
CSA_CONFIG = os.path.join(ROOT, "signoff", "np_csa.toml")

# The pulse bench's first charge, and the span drawn around its arrival (s)
PULSE_CHARGE_FC = 10
PULSE_SPAN = (-0.5e-6, 6e-6)

# A figure recomputed here must match the run's post.log, which prints six digits
AGREEMENT = 1e-4

# What each bench simulates, for the results table
CHANNEL_NETLIST = "extracted CSA"
BENCH_NETLISTS = {
    "enc": CHANNEL_NETLIST, "pulse": CHANNEL_NETLIST, "linearity": CHANNEL_NETLIST,
    "inject": CHANNEL_NETLIST, "power": CHANNEL_NETLIST, "channel": CHANNEL_NETLIST,
    "csa_loop": CHANNEL_NETLIST, "loops": CHANNEL_NETLIST, "powerup": CHANNEL_NETLIST,
    "bias_loop": CHANNEL_NETLIST, "headroom": CHANNEL_NETLIST,
    "csa_inject": "extracted CSA (np_csa run)",
    "startup": "schematic np_bias alone",
    "model": "model, from block benches of the extracted CSA",
    "seq_bench": "RTL and kit gates", "seq_reset": "RTL and kit gates", "seq_flow": "routed gates",
}

# Blocks of the ENC split, in post.py's grouping, with their names in the datasheet
ENC_LABELS = {
    "csa": "CSA", "rf": "Rf", "leakage": "leakage", "differentiator": "differentiator",
    "sk1": "Sallen-Key 1", "sk2": "Sallen-Key 2", "buffer": "reference buffer",
    "bias": "bias", "shaper_other": "shaper, other", "bench": "bench sources",
}
ENC_TOLERANCE = 0.02

# Files written, in doc/
PULSE_PNG = "pulse_shape.png"
BURST_PNG = "burst_gain.png"
NOISE_PNG = "enc_split.png"
FIGURE_SIZE = (6.0, 4.0)
DPI = 100
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange"}


def agree(computed, recorded, what):
    """Fail unless a recomputed figure matches the run's own."""
    if abs(computed - recorded) > AGREEMENT * max(abs(recorded), 1e-12):
        raise MeasureError(f"{what}: {computed:.6g} here, {recorded:.6g} in the run")


def printed(path, messages=False):
    """Figures that a post.log holds, each name with its values in printed order.

    With messages, a line that is not 'name = ...' is one of a command bench's
    own messages in its command.log (such as 'headroom: least margin ...') and
    is passed over; a 'name = ...' line must still hold a number.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"no file {path}: {error}") from None
    figures = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, separator, text = line.partition("=")
        if messages and not (separator and name.strip().isidentifier()):
            continue
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not separator or not name.strip() or not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: unreadable line '{line.strip()}'")
        figures.setdefault(name.strip(), []).append(value)
    if not figures:
        raise MeasureError(f"{path} holds no figure")
    return figures


def need(figures, name, path, index=0):
    values = figures.get(name, [])
    if len(values) <= index:
        raise MeasureError(f"{path} lacks {name}" + (f" (value {index + 1})" if index else ""))
    return values[index]


def corner_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise MeasureError(f"no folder {folder}")
    return folder


# ---- Curves ----

def pulse_shape(run, corner):
    """OUT after the 10 fC charge, baseline removed, from the arrival on."""
    folder = corner_folder(run, "pulse", corner)
    table = measure.read_table(os.path.join(folder, "pulse.dat"), ["time", "v(out)"])
    time, out = table["time"], table["v(out)"]
    post.check_baseline(time, out)
    arrival = post.PULSE_ARRIVALS[PULSE_CHARGE_FC]
    base, amplitude, peaking = measure.pulse_response(time, out, arrival)

    # the first gain printed is the 20 pF load's, which pulse.dat holds
    log = os.path.join(folder, "post.log")
    figures = printed(log)
    gain = amplitude * 1e3 / PULSE_CHARGE_FC
    agree(gain, need(figures, "gain_mv_fc", log), f"pulse gain at {corner}")
    agree(peaking * 1e6, need(figures, "peaking_us", log), f"pulse peaking time at {corner}")

    mask = measure.span(time, arrival + PULSE_SPAN[0], arrival + PULSE_SPAN[1])
    return {"time_us": (time[mask] - arrival) * 1e6, "out_mv": (out[mask] - base) * 1e3,
            "gain_mv_fc": gain, "peaking_us": peaking * 1e6, "amplitude_mv": amplitude * 1e3}


def burst_line(run, corner="tt"):
    """Peaks of the sequencer's four codes against the replica charges, and their line.

    The steps are post.py's channel figures, repeated to keep the points; the
    run's own post.log must agree with them.
    """
    folder = corner_folder(run, "channel", corner)
    table = measure.read_table(os.path.join(folder, "channel.dat"), ["time", "v(out)", "i(vrep)"])
    time, out = table["time"], table["v(out)"]
    base = post.check_baseline(time, out)
    unit_ff, step_v = post.unit_charges(folder, post.ramp_capacitance_ff(time, table["i(vrep)"]))
    strobes = post.strobe_times(time, table, len(post.INJECT_UNITS))
    charges = [units * unit_ff * step_v for units in post.INJECT_UNITS]
    peaks = [measure.pulse_response(time, out, edge)[1] * 1e3 for edge in strobes]
    slope, intercept = measure.fit_line(charges, peaks)

    log = os.path.join(folder, "post.log")
    figures = printed(log)
    for units, peak in zip(post.INJECT_UNITS, peaks):
        agree(peak, need(figures, f"burst_code{units}_mv", log), f"code {units} peak")
    agree(unit_ff, need(figures, "unit_ff", log), "unit capacitance")
    agree(slope, need(figures, "burst_gain_mv_fc", log), "burst slope")
    return {"time_us": time * 1e6, "out_mv": (out - base) * 1e3,
            "strobes_us": [edge * 1e6 for edge in strobes], "charges_fc": charges,
            "peaks_mv": peaks, "slope": slope, "intercept": intercept, "unit_ff": unit_ff}


def quadrature(values):
    """Root of the sum of squares."""
    return math.sqrt(sum(value * value for value in values))


def enc_split(run, corner):
    """ENC of each block (e rms) and the total, from the enc bench's post.log."""
    log = os.path.join(corner_folder(run, "enc", corner), "post.log")
    figures = printed(log)
    blocks = {group: need(figures, f"enc_{group}_e", log) for group in ENC_LABELS}
    total = need(figures, "enc_e", log)
    if any(value < 0 for value in blocks.values()) or total <= 0:
        raise MeasureError(f"{log}: a negative or zero ENC")
    if abs(quadrature(blocks.values()) ** 2 - total ** 2) > ENC_TOLERANCE * total ** 2:
        raise MeasureError(f"{log}: the blocks add to {quadrature(blocks.values()):.1f} e, "
                           f"the total is {total:.1f} e")
    return blocks, total


# ---- Results table ----

def spec_rows(config):
    """[[spec]] rows of a sign-off configuration, those of its included files first."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {config}: {error}") from None
    includes = data.get("include", [])
    rows = []
    for include in [includes] if isinstance(includes, str) else includes:
        rows += spec_rows(os.path.join(ROOT, include))
    return rows + data.get("spec", [])


def run_values(run):
    """Each row's (where, value) pairs from the run's spec/values.csv."""
    path = os.path.join(run, "spec", "values.csv")
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not {"row", "where", "value"} <= set(reader.fieldnames or []):
                raise MeasureError(f"{path} lacks a row, where or value column")
            for number, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    value = math.nan
                if not record["row"] or not record["where"] or not math.isfinite(value):
                    raise MeasureError(f"{path}:{number}: unreadable record")
                values.setdefault(record["row"], []).append((record["where"], value))
    except OSError as error:
        raise MeasureError(f"no file {path}: {error}") from None
    if not values:
        raise MeasureError(f"{path} holds no value")
    return values


def run_report(run):
    """The run's report.json."""
    path = os.path.join(run, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise MeasureError(f"no file {path}: {error}") from None
    except ValueError:
        report = None
    try:
        figures, items = report["figures"], report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        figures, items = None, None
    if not isinstance(figures, dict) or not isinstance(items, list):
        raise MeasureError(f"{path} is not a sign-off report with figures and spec items")
    return report


def check_extracted(run, cell="np_csa"):
    """Fail unless the run simulated the cell as extracted from its layout."""
    path = os.path.join(run, "netlists", f"{cell}.spice")
    try:
        with open(path) as handle:
            title = handle.readline()
    except OSError as error:
        raise MeasureError(f"no file {path}: {error}") from None
    if "extracted" not in title:
        raise MeasureError(f"{path} is not an extracted netlist, so the run did not simulate "
                           f"the drawn {cell}")


def fmt(value):
    return f"{value:.4g}"


def spread(values):
    """A value, or the least and the greatest of several."""
    low, high = fmt(min(values)), fmt(max(values))
    return low if low == high else f"{low} to {high}"


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        raise MeasureError(f"row {row.get('name')} has no limit")
    return f"{text} {unit}".strip()


def row_label(row):
    notes = []
    if row.get("stretch"):
        notes.append("stretch")
    if row.get("corners"):
        notes.append(", ".join(row["corners"]) + " only")
    if row.get("samples"):
        notes.append(f"{row['samples']} samples")
    for key, choices in row.get("at", {}).items():
        choices = choices if isinstance(choices, list) else [choices]
        notes.append(f"{key} " + ", ".join(str(choice) for choice in choices))
    return row["name"] + (f" ({', '.join(notes)})" if notes else "")


def worst_where(entries, worst, name):
    """Where the report's worst value of a row was measured."""
    for where, value in entries:
        if math.isclose(value, worst, rel_tol=1e-6):
            return where
    raise MeasureError(f"row {name}: the report's worst value {worst:g} is not in values.csv")


def extreme(entries, pick):
    """The least or greatest value with where it was measured, the first of equals."""
    value = pick(value for _, value in entries)
    where = next(where for where, found in entries if found == value)
    return f"{fmt(value)} ({where})"


def result_row(row, values, report):
    """One line of the results table: row, limit, min, typ (tt), max, netlist, status."""
    name = row["name"]
    bench = row["figure"].split(".")[0]
    if bench not in BENCH_NETLISTS:
        raise MeasureError(f"row {name}: no netlist is known for bench {bench}")
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    item = items.get(name)
    entries = values.get(name, [])
    typical = [value for where, value in entries if where == "tt" or where.startswith("tt ")]
    if not entries:
        if item is None or item.get("status") != "fail" or not item.get("pending"):
            raise MeasureError(f"row {name} has no value and is not pending")
        return [row_label(row), limit_text(row), "", "", "", BENCH_NETLISTS[bench], "later run"]
    worst = report["figures"].get(f"spec.{name}")
    if worst is None:
        raise MeasureError(f"the report has no worst value for row {name}")
    worst_where(entries, worst, name)
    if row.get("stretch"):
        status = "stretch"
    elif item is None:
        raise MeasureError(f"the report has no verdict on row {name}")
    elif item.get("status") == "pass":
        status = "met"
    elif item.get("pending"):
        status = "open, signoff/pending"
    else:
        status = "missed"
    return [row_label(row), limit_text(row), extreme(entries, min),
            spread(typical) if typical else "", extreme(entries, max), BENCH_NETLISTS[bench],
            status]


def layout_rows(report, cell="np_csa"):
    """DRC and LVS lines of a drawn block's run."""
    lines = []
    for check, limit in (("drc", "no violation"), ("lvs", "match")):
        items = [item for item in report["checks"].get(check, {}).get("items", [])
                 if item.get("name") == cell]
        if len(items) != 1:
            raise MeasureError(f"the report has no {check} item for {cell}")
        status = "met" if items[0].get("status") == "pass" else "missed"
        lines.append([f"{cell} {check.upper()}", limit, "", items[0].get("text", ""), "",
                      "layout", status])
    return lines


def markdown_table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def results_table(channel_run, csa_run):
    channel_report, csa_report = run_report(channel_run), run_report(csa_run)
    check_extracted(channel_run)
    check_extracted(csa_run)
    channel_values, csa_values = run_values(channel_run), run_values(csa_run)
    lines = [result_row(row, channel_values, channel_report) for row in spec_rows(CHANNEL_CONFIG)]
    lines += [result_row(row, csa_values, csa_report) for row in spec_rows(CSA_CONFIG)]
    lines += layout_rows(csa_report)
    return markdown_table(["row", "limit", "min (where)", "typ (tt)", "max (where)", "netlist",
                           "status"], lines)


def corner_figures(run, corner):
    """Power at rest (headroom bench) and supply-noise sensitivity (enc bench) at a corner."""
    headroom_log = os.path.join(corner_folder(run, "headroom", corner), "command.log")
    enc_log = os.path.join(corner_folder(run, "enc", corner), "post.log")
    headroom, enc = printed(headroom_log, messages=True), printed(enc_log)
    figures = {"idd_ua": need(headroom, "idd_rest_pad_ua", headroom_log),
               "power_mw": need(headroom, "power_rest_pad_mw", headroom_log),
               "sensitivity": need(enc, "vdd_sensitivity_e_per_nv", enc_log)}
    if figures["idd_ua"] <= 0 or figures["power_mw"] <= 0 or figures["sensitivity"] < 0:
        raise MeasureError(f"{corner}: a supply current, power or sensitivity out of range")
    return figures


def corner_table(run):
    lines = []
    for corner in CORNERS:
        figures = corner_figures(run, corner)
        lines.append([corner, f"{figures['idd_ua']:.1f}", f"{figures['power_mw']:.3f}",
                      f"{figures['sensitivity']:.3g}"])
    return markdown_table(["corner", "supply current at rest (uA)", "power at rest (mW)",
                           "ENC per nV/rtHz on VDD (e)"], lines)


def area_block():
    """model/area.py's table on the checkout's netlists and drawn GDS."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import area
    import netlist as spice
    from provenance import made_by
    try:
        lines = area.report(spice.Netlist(*[os.path.join(ROOT, "netlist", f"{name}.spice")
                                            for name in area.NETLISTS]),
                            "np_channel", os.path.join(ROOT, "build", "gds"))
    except area.NetlistError as error:
        raise MeasureError(f"area: {error}") from None
    if not any(line.startswith("np_csa drawn") for line in lines):
        raise MeasureError("area: no drawn np_csa in build/gds (run make layout)")
    return (f"Generated by model/area.py ({made_by('make area')}). Do not edit it by hand.\n\n"
            "```\n" + "\n".join(lines) + "\n```")


def noise_table(splits):
    lines = []
    for group, label in ENC_LABELS.items():
        lines.append([label] + [f"{splits[corner][0][group]:.1f}" for corner in CORNERS])
    lines.append(["**total**"] + [f"**{splits[corner][1]:.1f}**" for corner in CORNERS])
    return markdown_table(["block (e rms)"] + list(CORNERS), lines)


def replace_block(text, name, body):
    """Put body between the sheet's markers for name."""
    begin, end = f"<!-- generated: {name} -->", f"<!-- end generated: {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MeasureError(f"the datasheet lacks one pair of markers for {name}")
    head, rest = text.split(begin)
    return head + begin + "\n" + body + "\n" + end + rest.split(end, 1)[1]


# ---- Plots ----

def titled(axes, title, label, source):
    axes.set_title(f"{title}\n{source}, run {label}", fontsize=9)


def pulse_plot(curves, label):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        curve = curves[corner]
        axes.plot(curve["time_us"], curve["out_mv"], color=CORNER_COLOURS[corner], lw=1.2,
                  label=f"{corner}: {curve['gain_mv_fc']:.2f} mV/fC, {curve['peaking_us']:.3f} us")
        axes.plot(curve["peaking_us"], -curve["amplitude_mv"], "o", ms=3,
                  color=CORNER_COLOURS[corner])
    axes.axhline(0, color="grey", lw=0.5)
    axes.set_xlabel("time from the charge's arrival (us)")
    axes.set_ylabel("OUT - baseline (mV)")
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    titled(axes, f"Pulse after {PULSE_CHARGE_FC} fC, 20 pF at OUT", label,
           "extracted CSA, schematic shaper")
    return figure


def burst_plot(burst, label):
    figure, (wave, line) = plt.subplots(1, 2, figsize=FIGURE_SIZE,
                                        gridspec_kw={"width_ratios": [1.4, 1]})
    wave.plot(burst["time_us"], burst["out_mv"], color="black", lw=0.8)
    for units, edge in zip(post.INJECT_UNITS, burst["strobes_us"]):
        wave.axvline(edge, color="tab:blue", lw=0.5, ls="--")
        wave.annotate(str(units), (edge, 1), xycoords=("data", "axes fraction"),
                      xytext=(2, -10), textcoords="offset points", fontsize=8, color="tab:blue")
    wave.set_xlabel("time (us)")
    wave.set_ylabel("OUT - baseline (mV)")
    wave.grid(alpha=0.3)

    charges = np.array(burst["charges_fc"])
    span = np.linspace(0, charges.max() * 1.05, 20)
    line.plot(charges, burst["peaks_mv"], "o", color="black", ms=4, label="code peaks")
    line.plot(span, burst["slope"] * span + burst["intercept"], color="tab:red", lw=1,
              label=f"fit {burst['slope']:.3f} mV/fC")
    line.set_xlabel("injected charge (fC)")
    line.set_ylabel("peak, baseline - OUT (mV)")
    line.legend(fontsize=7, loc="upper left")
    line.grid(alpha=0.3)
    figure.suptitle(f"Test burst at tt: codes 1, 2, 4, 8 at the dashed strobes, "
                    f"Cu {burst['unit_ff']:.2f} fF\n"
                    f"extracted CSA, schematic shaper, run {label}", fontsize=9)
    figure.tight_layout()
    return figure


def noise_plot(splits, label):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    groups = [group for group in ENC_LABELS if any(splits[c][0][group] > 0 for c in CORNERS)]
    positions = np.arange(len(groups))
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        blocks, total = splits[corner]
        axes.bar(positions + (index - 1.5) * width, [blocks[group] for group in groups], width,
                 color=CORNER_COLOURS[corner], label=f"{corner} (total {total:.0f} e)")
    axes.set_xticks(positions, [ENC_LABELS[group] for group in groups], rotation=30,
                    ha="right", fontsize=8)
    axes.set_ylabel("ENC (e rms)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, axis="y")
    titled(axes, "ENC by block, 10 pF and 1 nA", label, "extracted CSA, schematic shaper")
    figure.tight_layout()
    return figure


def png(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    return buffer.getvalue()


# ---- Command ----

def sibling_run(run):
    """The np_csa run folder beside a newpeak one (build/signoff/np_csa, or np_csa-HASH)."""
    head, tail = os.path.split(os.path.normpath(run))
    if "newpeak" not in tail:
        raise MeasureError(f"cannot tell the np_csa run beside {run}: give --csa-run")
    return os.path.join(head, tail.replace("newpeak", "np_csa", 1))


def build(run, csa_run, label, sheet_text, area_text):
    """Every file's new content, or an error before anything is written."""
    if not label.strip():
        raise MeasureError("the run needs a label")
    if not os.path.isdir(run):
        raise MeasureError(f"no run folder {run}")
    curves = {corner: pulse_shape(run, corner) for corner in CORNERS}
    burst = burst_line(run)
    splits = {corner: enc_split(run, corner) for corner in CORNERS}
    results = results_table(run, csa_run)

    command = f'make datasheet RUN={run} LABEL="{label}"'
    if os.path.normpath(csa_run) != os.path.normpath(sibling_run(run)):
        command += f" CSA_RUN={csa_run}"
    note = f"Generated from run {label} by `{command}`. Do not edit it by hand."
    sheet = replace_block(sheet_text, "results", f"{note}\n\n{results}")
    sheet = replace_block(sheet, "noise", f"{note}\n\n{noise_table(splits)}")
    sheet = replace_block(sheet, "corners", f"{note}\n\n{corner_table(run)}")
    sheet = replace_block(sheet, "area", area_text)
    return {PULSE_PNG: png(pulse_plot(curves, label)),
            BURST_PNG: png(burst_plot(burst, label)),
            NOISE_PNG: png(noise_plot(splits, label))}, sheet


def main(argv):
    parser = argparse.ArgumentParser(description="Newpeak datasheet plots and tables")
    parser.add_argument("run", help="the newpeak sign-off run folder (build/signoff/newpeak)")
    parser.add_argument("--csa-run", help="the np_csa run folder; default: beside RUN")
    parser.add_argument("--label", required=True, help='the run\'s name, e.g. "ci 45fc999 2026-12-23"')
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNGs")
    parser.add_argument("--sheet", default=os.path.join(ROOT, "doc", "datasheet.md"))
    args = parser.parse_args(argv[1:])
    try:
        print(f"datasheet: reading {args.run}")
        csa_run = args.csa_run or sibling_run(args.run)
        try:
            with open(args.sheet) as handle:
                sheet_text = handle.read()
        except OSError as error:
            raise MeasureError(f"no datasheet {args.sheet}: {error}") from None
        images, sheet = build(args.run, csa_run, args.label, sheet_text, area_block())
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name, data in images.items():
        path = os.path.join(args.out, name)
        with open(path, "wb") as handle:
            handle.write(data)
        print(f"datasheet: wrote {path} ({len(data) // 1024} kB)")
    with open(args.sheet, "w") as handle:
        handle.write(sheet)
    print(f"datasheet: wrote the results and noise tables in {args.sheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
