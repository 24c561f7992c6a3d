"""Crossings run: each block's shortest bench at the corner crossings and the CI corners.

Writes a configuration of its own under build/crossings (the sign-off
configuration and its corners stay as they are), runs every bench at every
corner with `signoff sim`, and writes doc/crossings.md from the tables that
signoff leaves. Not part of CI: `make crossings` runs it.
"""

import argparse
import concurrent.futures
import datetime
import os
import pathlib
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
from provenance import made_by  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "newpeak.toml"
WORK = pathlib.Path("build/crossings")
REPORT = ROOT / "doc" / "crossings.md"

# The specification's ranges allow these besides the CI corners: slow and
# cold with the passives low, fast and hot at the low supply, fast and cold
# at the high supply with the passives high.
CROSSINGS = [
    {"name": "ss_cold_rc_low", "process": "ss", "vdd": 1.7, "temp": -20, "res": "low",
     "cap": "low"},
    {"name": "ff_hot_1v7", "process": "ff", "vdd": 1.7, "temp": 85},
    {"name": "ff_cold_rc_high", "process": "ff", "vdd": 1.9, "temp": -20, "res": "high",
     "cap": "high"},
]
CI_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# block, bench, figures with no row of their own and the plan's target for each
BENCHES = [
    ("bias", "startup", {"vref_v": (1.0, 1.2)}),
    ("OTA", "ota", {"a0_db": (70, None), "a0_low_db": (70, None),
                    "ugf_follower_mhz": (None, None), "pm_follower_deg": (60, None),
                    "pm_pad_deg": (60, None), "a0_out_low_db": (None, None),
                    "a0_pad_db": (None, None), "noise_nv": (None, None)}),
    ("CSA", "csa_pulse", {"csao_rest_v": (None, None), "csa_mv_fc": (None, None),
                          "rise_ns": (None, 50), "margin_rest_mv": (0, None),
                          "margin_50fc_mv": (0, None), "margin_strobe_mv": (0, None)}),
    ("channel", "pulse", {"peak_factor": (None, None)}),
    ("channel", "headroom", {"margin_mv": (50, None), "weak_vds_mv": (100, None)}),
    ("channel", "powerup", {"settle_fast_ms": (None, None), "settle_slow_ms": (None, None)}),
]

FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def corner_entry(corner):
    lines = ["[[corner]]"]
    for key, value in corner.items():
        lines.append(f"{key} = {value!r}".replace("'", '"'))
    return "\n".join(lines)


def write_config():
    """The sign-off configuration with the crossings added as corners."""
    WORK.mkdir(parents=True, exist_ok=True)
    path = WORK / "crossings.toml"
    text = CONFIG.read_text()
    text += "\n# corners of the crossings run, written by bench/crossings.py\n"
    text += "\n\n".join(corner_entry(corner) for corner in CROSSINGS) + "\n"
    path.write_text(text)
    return path


def rows_of(config):
    """[[spec]] rows of a configuration and of the files it includes."""
    data = tomllib.loads(config.read_text())
    rows = list(data.get("spec", []))
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        rows += rows_of(ROOT / name)
    return rows


# Benches that probe devices by their schematic names, which the extracted
# CSA does not keep: they run on the schematic netlists.
SCHEMATIC_BENCHES = {"csa_pulse"}


def command_of(config, bench, corner):
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(WORK / f"{bench}.{corner}")]
    if bench in SCHEMATIC_BENCHES:
        command.append("--schematic")
    return command


def run(config, bench, corner):
    command = command_of(config, bench, corner)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / WORK / f"{bench}.{corner}.log").write_text(result.stdout + result.stderr)
    print(f"crossings: {bench} at {corner} done", flush=True)
    return result


def table_status(folder):
    """Status of each row in signoff's table.md, by the row's about text."""
    path = folder / "spec" / "table.md"
    if not path.exists():
        return {}
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            status[cells[0]] = (cells[2], cells[3], cells[7])
    return status


def printed_figures(folder, bench, corner):
    """Every 'name = number' that the deck and its post script printed."""
    values = {}
    run_folder = folder / "spec" / bench / corner
    for name in ("run.log", "post.log", "command.log"):
        path = run_folder / name
        if path.exists():
            for figure, number in FIGURE_LINE.findall(path.read_text()):
                values.setdefault(figure, float(number))
    return values


def judge_plan(value, bounds):
    low, high = bounds
    if low is None and high is None:
        return "no target"
    met = (low is None or value >= low) and (high is None or value <= high)
    return "met (plan)" if met else "missed (plan)"


def bound_text(bounds):
    low, high = bounds
    if low is None and high is None:
        return ""
    if high is None:
        return f"at least {low:g}"
    if low is None:
        return f"at most {high:g}"
    return f"{low:g} to {high:g}"


def collect(config, rows, bench, plan, corner):
    """Lines of the report for one bench at one corner."""
    folder = ROOT / WORK / f"{bench}.{corner}"
    command = " ".join(command_of(config, bench, corner))
    status = table_status(folder)
    figures = printed_figures(folder, bench, corner)
    lines = []
    for row in rows:
        if row["figure"].split(".")[0] != bench or row.get("samples"):
            continue
        if "corners" in row and corner not in row["corners"]:
            continue
        worst, unit, verdict = status.get(row.get("about", ""), ("", "", "not measured"))
        limit = bound_text((row.get("min"), row.get("max")))
        lines.append((row["name"], worst, unit, limit, verdict, command))
    for figure, bounds in plan.items():
        if figure in figures:
            lines.append((figure, f"{figures[figure]:.4g}", "", bound_text(bounds),
                          judge_plan(figures[figure], bounds), command))
        else:
            lines.append((figure, "", "", bound_text(bounds), "not measured", command))
    return lines


def write_report(benches, results, source):
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = [
        "# Corner crossings",
        "",
        "This file is written by `bench/crossings.py` (`make crossings`); do not edit it.",
        f"It was written on {when} ({source}). Every bench but csa_pulse simulates the CSA as",
        "extracted from its layout (`make layout`) with the other blocks as schematic",
        "netlists with estimated wire loads; csa_pulse probes devices by their",
        "schematic names and runs on the schematic netlists (--schematic).",
        "",
        "Each block's shortest bench runs at the crossings that the specification's",
        "ranges allow besides the four CI corners: slow and cold with the passives",
        "low (ss_cold_rc_low: ss, 1.7 V, -20 C, res and cap low), fast and hot at the",
        "low supply (ff_hot_1v7: ff, 1.7 V, 85 C, typical passives), and fast and",
        "cold at the high supply with the passives high (ff_cold_rc_high: ff, 1.9 V,",
        "-20 C, res and cap high). A row's limit and verdict are signoff's; a figure",
        "without a row is held to the plan's target where it has one, marked (plan).",
        "The configuration is build/crossings/crossings.toml, the sign-off",
        "configuration with the three crossings added as corners.",
        "",
    ]
    for block, bench, _ in benches:
        text += [f"## {block}: {bench}", "",
                 "| corner | figure | value | unit | limit | status | command |",
                 "|---|---|---|---|---|---|---|"]
        for corner in [c["name"] for c in CROSSINGS] + CI_CORNERS:
            for figure, value, unit, limit, verdict, command in results[(bench, corner)]:
                text.append(f"| {corner} | {figure} | {value} | {unit} | {limit} | {verdict} "
                            f"| `{command}` |")
        text.append("")
    missed = sorted({(bench, corner, line[0]) for (bench, corner), lines in results.items()
                     for line in lines if line[4].startswith(("missed", "not measured"))
                     and "stretch" not in line[4]})
    text += ["## Missed", "",
             "Every figure below missed its row or the plan's target, or was not measured.",
             "A run that measured nothing gives signoff's reason. Each case stays listed",
             "in signoff/pending until its block is mended.", ""]
    silent = {}
    for bench, corner, figure in missed:
        log = ROOT / WORK / f"{bench}.{corner}.log"
        reason = next((line.split(": ", 1)[1] for line in
                       (log.read_text().splitlines() if log.exists() else [])
                       if line.startswith(f"{bench} {corner}: ") and "exited" in line), "")
        if reason and all(line[4] == "not measured" for line in results[(bench, corner)]):
            silent[(bench, corner)] = reason.split("; see ")[0]
            continue
        text.append(f"- {bench} at {corner}: {figure}")
    text += [f"- {bench} at {corner}: nothing measured ({reason})"
             for (bench, corner), reason in sorted(silent.items())]
    if not missed:
        text.append("Nothing was missed.")
    REPORT.write_text("\n".join(text) + "\n")
    return missed


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=4, help="signoff runs at once")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--report-only", action="store_true",
                        help="rewrite the report from the runs already in build/crossings")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    source = made_by("make crossings")  # the commit the runs start from
    config = write_config()
    rows = rows_of(config)
    benches = [entry for entry in BENCHES if not args.bench or entry[1] in args.bench]
    corners = [corner["name"] for corner in CROSSINGS] + CI_CORNERS
    jobs = [(bench, corner) for _, bench, _ in benches for corner in corners]
    if not args.report_only:
        print(f"crossings: {len(jobs)} runs, {args.jobs} at once", flush=True)
    if not args.report_only:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            list(pool.map(lambda job: run(config, *job), jobs))
    results = {(bench, corner): collect(config, rows, bench, plan, corner)
               for _, bench, plan in benches for corner in corners}
    missed = write_report(benches, results, source)
    print(f"crossings: wrote {REPORT.relative_to(ROOT)}; {len(missed)} figures missed",
          flush=True)

    # a run that measured nothing is a failed run, not a missed figure
    silent = [job for job in jobs if all(line[4] == "not measured" for line in results[job])]
    for bench, corner in silent:
        print(f"crossings: {bench} at {corner} measured nothing; see "
              f"{WORK / f'{bench}.{corner}.log'}", file=sys.stderr)
    return 1 if silent else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
