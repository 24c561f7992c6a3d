import json
import math
import os
import struct
import sys

import numpy as np
import pytest

from measure import MeasureError

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import datasheet  # noqa: E402

CORNERS = datasheet.CORNERS
ARRIVAL = 2.0025e-6
TAU = 0.25e-6
BASE = 1.1


def crrc4(time, arrival, amplitude, tau=TAU):
    """Negative CR-RC^4 pulse whose peak is amplitude at arrival + 4 tau."""
    x = np.clip((time - arrival) / tau, 0, None)
    return -amplitude * x ** 4 * np.exp(-x) / (4 ** 4 * math.exp(-4))


def write_table(path, names, columns):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_log(path, lines):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def pulse_folder(run, corner, gain_mv_fc, logged_gain=None, sign=1):
    """A pulse bench folder: 10 fC at 2.0025 us with a known gain and 1 us peaking."""
    time = np.arange(0, 12e-6, 5e-9)
    out = BASE + sign * crrc4(time, ARRIVAL, gain_mv_fc * 10 * 1e-3)
    folder = os.path.join(run, "spec", "pulse", corner)
    write_table(os.path.join(folder, "pulse.dat"), ["time", "v(OUT)", "v(xdut.csao)"],
                [time, out, np.full_like(time, 1.0)])
    logged = gain_mv_fc if logged_gain is None else logged_gain
    write_log(os.path.join(folder, "post.log"),
              [f"gain_mv_fc = {logged:.6g}", "peaking_us = 1", "gain_mv_fc = 1.0",
               "peaking_us = 2"])


def channel_folder(run, slope, logged_slope=None, order=(1, 2, 4, 8)):
    """A burst of codes 1, 2, 4, 8 of 25 fF units at 50 mV, peaks slope x charge."""
    time = np.arange(0, 60e-6, 10e-9)
    edges = [4e-6, 20e-6, 36e-6, 52e-6]
    out = np.full_like(time, BASE)
    sels = []
    for units, edge in zip(order, edges):
        out += crrc4(time, edge, slope * units * 25 * 0.05 * 1e-3)
    for bit in range(4):
        edge = edges[order.index(1 << bit)]
        sels.append(np.where((time >= edge) & (time < edge + 8e-6), 1.8, 0.0))
    current = np.where((time >= 0.1e-6) & (time <= 1.1e-6), -25e-15 * 1e6, 0.0)
    folder = os.path.join(run, "spec", "channel", "tt")
    write_table(os.path.join(folder, "channel.dat"),
                ["time", "v(OUT)", "v(SEL0)", "v(SEL1)", "v(SEL2)", "v(SEL3)", "i(VREP)"],
                [time, out] + sels + [current])
    write_log(os.path.join(folder, "replica.txt"), ["test_step_v = 0.05"])
    logged = slope if logged_slope is None else logged_slope
    write_log(os.path.join(folder, "post.log"),
              [f"burst_code{units}_mv = {slope * units * 1.25:.6g}" for units in (1, 2, 4, 8)]
              + ["unit_ff = 25", "burst_offset_mv = 0", f"burst_gain_mv_fc = {logged:.6g}"])


ENC_BLOCKS = {"rf": 100.0, "leakage": 60.0, "csa": 150.0, "differentiator": 20.0, "sk1": 90.0,
              "sk2": 80.0, "buffer": 50.0, "bias": 10.0, "shaper_other": 0.0, "bench": 5.0}


def enc_folder(run, corner, scale=1.0, total=None, drop=None):
    blocks = {group: value * scale for group, value in ENC_BLOCKS.items() if group != drop}
    total = datasheet.quadrature(blocks.values()) if total is None else total
    write_log(os.path.join(run, "spec", "enc", corner, "post.log"),
              [f"enc_{group}_e = {value:.6g}" for group, value in blocks.items()]
              + ["enc_band_low_e = 1", f"enc_e = {total:.6g}",
                 f"vdd_sensitivity_e_per_nv = {0.5 * scale:.6g}"])


def headroom_folder(run, corner, idd_ua):
    write_log(os.path.join(run, "spec", "headroom", corner, "command.log"),
              ["headroom: 55 transistors judged", "margin_mv = 100", f"idd_rest_pad_ua = {idd_ua:.6g}",
               f"power_rest_pad_mw = {idd_ua * 1.8e-3:.6g}"])


def write_config(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write("[[spec]]\n")
            for key, value in row.items():
                handle.write(f"{key} = {json.dumps(value)}\n")


def make_run(root, name="newpeak-test"):
    """A channel run and its np_csa run that the datasheet can read whole."""
    run = os.path.join(root, name)
    csa_run = os.path.join(root, name.replace("newpeak", "np_csa"))
    for corner, gain in zip(CORNERS, (10.0, 8.7, 11.3, 11.2)):
        pulse_folder(run, corner, gain)
        enc_folder(run, corner, scale=1 + 0.1 * CORNERS.index(corner))
        headroom_folder(run, corner, 700 + 10 * CORNERS.index(corner))
    channel_folder(run, 9.5)
    for folder, values, figures, items in (
            (run, ["gain,tt,9.9,mV/fC,schematic", "gain,ss_cold,8.7,mV/fC,schematic",
                   "gain,ss_hot,11.3,mV/fC,schematic"],
             {"spec.gain": 8.7},
             [{"name": "gain", "status": "pass"},
              {"name": "model_agreement", "status": "fail", "pending": "later"}]),
            (csa_run, ["csa_inject,tt,0.8,%,layout", "csa_inject,ss_cold,1.8,%,layout"],
             {"spec.csa_inject": 1.8}, [{"name": "csa_inject", "status": "pass"}])):
        write_log(os.path.join(folder, "spec", "values.csv"),
                  ["row,where,value,unit,netlist"] + values)
        checks = {"spec": {"items": items},
                  "drc": {"items": [{"name": "np_csa", "status": "pass", "text": "no violation"}]},
                  "lvs": {"items": [{"name": "np_csa", "status": "pass", "text": "match"}]}}
        write_log(os.path.join(folder, "report.json"),
                  [json.dumps({"figures": figures, "checks": checks})])
        write_log(os.path.join(folder, "netlists", "np_csa.spice"),
                  ["* np_csa, extracted by the project", ".subckt np_csa IN", ".ends"])
    return run, csa_run


@pytest.fixture
def configs(tmp_path, monkeypatch):
    channel = tmp_path / "channel.toml"
    csa = tmp_path / "csa.toml"
    write_config(channel, [
        {"name": "gain", "figure": "pulse.gain_mv_fc", "min": 8.5, "max": 11.5, "unit": "mV/fC"},
        {"name": "model_agreement", "figure": "model.enc_error_pct", "max": 15, "unit": "%",
         "corners": ["tt"]}])
    write_config(csa, [{"name": "csa_inject", "figure": "csa_inject.error_pct", "max": 5,
                        "unit": "%"}])
    monkeypatch.setattr(datasheet, "CHANNEL_CONFIG", str(channel))
    monkeypatch.setattr(datasheet, "CSA_CONFIG", str(csa))


SHEET = ("# Sheet\n\n<!-- generated: results -->\nold\n<!-- end generated: results -->\n\n"
         "<!-- generated: noise -->\n<!-- end generated: noise -->\n"
         "<!-- generated: corners -->\n<!-- end generated: corners -->\n"
         "<!-- generated: area -->\n<!-- end generated: area -->\ntail\n")
AREA = "area table of the test"


@pytest.fixture(autouse=True)
def no_area(monkeypatch):
    monkeypatch.setattr(datasheet, "area_block", lambda: AREA)


def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# ---- Curves ----

def test_pulse_shape_gain_peaking_and_baseline(tmp_path):
    pulse_folder(str(tmp_path), "tt", 10.0)
    curve = datasheet.pulse_shape(str(tmp_path), "tt")
    print("pulse shape:", curve["gain_mv_fc"], curve["peaking_us"])
    assert curve["gain_mv_fc"] == pytest.approx(10.0, rel=1e-3)
    assert curve["peaking_us"] == pytest.approx(1.0, abs=0.01)
    lowest = int(np.argmin(curve["out_mv"]))
    assert curve["out_mv"][lowest] == pytest.approx(-100.0, rel=1e-3)
    assert curve["time_us"][lowest] == pytest.approx(1.0, abs=0.01)
    assert curve["out_mv"][0] == pytest.approx(0.0, abs=1e-6)
    assert curve["time_us"][0] == pytest.approx(-0.5, abs=0.01)


def test_pulse_shape_fails_when_the_run_logged_another_gain(tmp_path):
    pulse_folder(str(tmp_path), "tt", 10.0, logged_gain=20.0)
    with pytest.raises(MeasureError, match="pulse gain"):
        datasheet.pulse_shape(str(tmp_path), "tt")


def test_pulse_shape_fails_on_a_pulse_of_the_wrong_sign(tmp_path):
    pulse_folder(str(tmp_path), "tt", 10.0, sign=-1)
    with pytest.raises(MeasureError, match="no peak"):
        datasheet.pulse_shape(str(tmp_path), "tt")


def test_pulse_shape_fails_without_its_table(tmp_path):
    pulse_folder(str(tmp_path), "tt", 10.0)
    os.remove(os.path.join(tmp_path, "spec", "pulse", "tt", "pulse.dat"))
    with pytest.raises(MeasureError, match="no table"):
        datasheet.pulse_shape(str(tmp_path), "tt")


def test_burst_line_slope_of_known_burst(tmp_path):
    channel_folder(str(tmp_path), 9.5)
    burst = datasheet.burst_line(str(tmp_path))
    print("burst:", burst["charges_fc"], burst["peaks_mv"], burst["slope"])
    assert burst["charges_fc"] == pytest.approx([1.25, 2.5, 5.0, 10.0], rel=1e-3)
    assert burst["peaks_mv"] == pytest.approx([11.875, 23.75, 47.5, 95.0], rel=1e-3)
    assert burst["slope"] == pytest.approx(9.5, rel=1e-3)
    assert burst["intercept"] == pytest.approx(0.0, abs=0.05)


def test_burst_line_fails_on_codes_in_the_wrong_slots(tmp_path):
    channel_folder(str(tmp_path), 9.5, order=(8, 4, 2, 1))
    with pytest.raises(MeasureError, match="strobes out of order"):
        datasheet.burst_line(str(tmp_path))


def test_burst_line_fails_when_the_run_logged_another_slope(tmp_path):
    channel_folder(str(tmp_path), 9.5, logged_slope=19.0)
    with pytest.raises(MeasureError, match="burst slope"):
        datasheet.burst_line(str(tmp_path))


def test_burst_line_fails_without_a_select_column(tmp_path):
    channel_folder(str(tmp_path), 9.5)
    path = os.path.join(tmp_path, "spec", "channel", "tt", "channel.dat")
    with open(path) as handle:
        lines = handle.read().splitlines()
    with open(path, "w") as handle:
        for line in lines:
            fields = line.split()
            handle.write(" ".join(fields[:3] + fields[4:]) + "\n")
    with pytest.raises(MeasureError, match="sel"):
        datasheet.burst_line(str(tmp_path))


def test_enc_split_reads_every_block(tmp_path):
    enc_folder(str(tmp_path), "tt")
    blocks, total = datasheet.enc_split(str(tmp_path), "tt")
    assert blocks["csa"] == 150.0 and blocks["rf"] == 100.0
    assert total == pytest.approx(datasheet.quadrature(ENC_BLOCKS.values()), rel=1e-5)


def test_enc_split_fails_when_blocks_and_total_disagree(tmp_path):
    enc_folder(str(tmp_path), "tt", total=2 * datasheet.quadrature(ENC_BLOCKS.values()))
    with pytest.raises(MeasureError, match="blocks add to"):
        datasheet.enc_split(str(tmp_path), "tt")


def test_enc_split_fails_on_a_missing_block(tmp_path):
    enc_folder(str(tmp_path), "tt", drop="sk2")
    with pytest.raises(MeasureError, match="enc_sk2_e"):
        datasheet.enc_split(str(tmp_path), "tt")


def test_quadrature_known_answer():
    assert datasheet.quadrature([3.0, 4.0]) == pytest.approx(5.0)
    assert datasheet.quadrature([4.0, 3.0]) == pytest.approx(5.0)


def test_printed_keeps_repeated_figures_in_order(tmp_path):
    path = str(tmp_path / "post.log")
    write_log(path, ["gain_mv_fc = 9.9", "peaking_us = 1.0", "gain_mv_fc = 9.8"])
    assert datasheet.printed(path)["gain_mv_fc"] == [9.9, 9.8]


@pytest.mark.parametrize("line", ["gain_mv_fc = ", "gain_mv_fc 9.9", "= 9.9", "gain = nan",
                                  "gain = 9.9 mV"])
def test_printed_fails_on_a_garbled_line(tmp_path, line):
    path = str(tmp_path / "post.log")
    write_log(path, ["peaking_us = 1.0", line])
    with pytest.raises(MeasureError, match="unreadable line"):
        datasheet.printed(path)


def test_printed_fails_on_an_empty_file(tmp_path):
    path = str(tmp_path / "post.log")
    write_log(path, [""])
    with pytest.raises(MeasureError, match="no figure"):
        datasheet.printed(path)


# ---- Results table ----

def row(name="gain", figure="pulse.gain_mv_fc", **more):
    return {"name": name, "figure": figure, "min": 8.5, "max": 11.5, "unit": "mV/fC", **more}


def report(figures, items):
    return {"figures": figures, "checks": {"spec": {"items": items}}}


@pytest.mark.parametrize("entries", [
    [("tt", 9.9), ("ss_cold", 8.7), ("ss_hot", 11.3)],
    [("ss_hot", 11.3), ("ss_cold", 8.7), ("tt", 9.9)]])
def test_result_row_names_the_reports_worst_in_either_order(entries):
    line = datasheet.result_row(row(), {"gain": entries},
                                report({"spec.gain": 8.7}, [{"name": "gain", "status": "pass"}]))
    assert line == ["gain", "8.5 to 11.5 mV/fC", "8.7 (ss_cold)", "9.9", "11.3 (ss_hot)",
                    "extracted CSA", "met"]


@pytest.mark.parametrize("entries", [
    [("tt", 9.85), ("tt", 9.91), ("ss_cold", 8.6)],
    [("ss_cold", 8.6), ("tt", 9.91), ("tt", 9.85)]])
def test_result_row_spreads_several_typical_values(entries):
    line = datasheet.result_row(row(), {"gain": entries},
                                report({"spec.gain": 8.6}, [{"name": "gain", "status": "pass"}]))
    assert line[3] == "9.85 to 9.91"
    assert line[2] == "8.6 (ss_cold)" and line[4] == "9.91 (tt)"


def test_result_row_marks_open_stretch_and_later_rows():
    values = {"enc": [("tt", 260.0)], "enc_stretch": [("tt", 260.0)]}
    figures = {"spec.enc": 260.0, "spec.enc_stretch": 260.0}
    items = [{"name": "enc", "status": "fail", "pending": "four attempts"},
             {"name": "model_agreement", "status": "fail", "pending": "later"}]
    enc = {"name": "enc", "figure": "enc.enc_e", "max": 250, "unit": "e rms"}
    stretch = dict(enc, name="enc_stretch", max=180, stretch=True, corners=["tt"])
    model = {"name": "model_agreement", "figure": "model.enc_error_pct", "max": 15, "unit": "%"}
    assert datasheet.result_row(enc, values, report(figures, items))[-1] == "open, signoff/pending"
    stretched = datasheet.result_row(stretch, values, report(figures, items))
    assert stretched[0] == "enc_stretch (stretch, tt only)" and stretched[-1] == "stretch"
    assert datasheet.result_row(model, values, report(figures, items)) == [
        "model_agreement", "at most 15 %", "", "", "", "model, from block benches of the extracted CSA",
        "later run"]


def test_result_row_marks_a_missed_row_that_is_not_pending():
    line = datasheet.result_row(row(), {"gain": [("tt", 12.0)]},
                                report({"spec.gain": 12.0}, [{"name": "gain", "status": "fail"}]))
    assert line[-1] == "missed"


def test_result_row_fails_on_a_row_with_no_value_that_is_not_pending():
    with pytest.raises(MeasureError, match="not pending"):
        datasheet.result_row(row(), {}, report({}, [{"name": "gain", "status": "fail"}]))


def test_result_row_fails_when_the_worst_is_not_among_the_values():
    with pytest.raises(MeasureError, match="not in values.csv"):
        datasheet.result_row(row(), {"gain": [("tt", 9.9)]},
                             report({"spec.gain": 8.7}, [{"name": "gain", "status": "pass"}]))


def test_result_row_fails_on_an_unknown_bench():
    with pytest.raises(MeasureError, match="no netlist"):
        datasheet.result_row(row(figure="mystery.x"), {"gain": [("tt", 9.9)]},
                             report({"spec.gain": 9.9}, [{"name": "gain", "status": "pass"}]))


@pytest.mark.parametrize("limits, text", [
    ({"min": 8.5, "max": 11.5}, "8.5 to 11.5 mV/fC"), ({"max": 250}, "at most 250 mV/fC"),
    ({"min": 60}, "at least 60 mV/fC")])
def test_limit_text(limits, text):
    assert datasheet.limit_text({"name": "x", "unit": "mV/fC", **limits}) == text


def test_run_values_fails_without_a_value_column(tmp_path):
    write_log(str(tmp_path / "spec" / "values.csv"), ["row,where,unit", "gain,tt,mV/fC"])
    with pytest.raises(MeasureError, match="lacks"):
        datasheet.run_values(str(tmp_path))


def test_run_values_fails_on_an_unreadable_value(tmp_path):
    write_log(str(tmp_path / "spec" / "values.csv"), ["row,where,value", "gain,tt,fast"])
    with pytest.raises(MeasureError, match="unreadable"):
        datasheet.run_values(str(tmp_path))


def test_run_report_fails_on_a_garbled_report(tmp_path):
    write_log(str(tmp_path / "report.json"), ['{"figures": {'])
    with pytest.raises(MeasureError, match="not a sign-off report"):
        datasheet.run_report(str(tmp_path))


def test_run_report_fails_without_spec_items(tmp_path):
    write_log(str(tmp_path / "report.json"), ['{"figures": {}, "checks": {"drc": {}}}'])
    with pytest.raises(MeasureError, match="not a sign-off report"):
        datasheet.run_report(str(tmp_path))


def test_check_extracted_fails_on_a_schematic_netlist(tmp_path):
    write_log(str(tmp_path / "netlists" / "np_csa.spice"), ["* np_csa", ".subckt np_csa IN"])
    with pytest.raises(MeasureError, match="not an extracted netlist"):
        datasheet.check_extracted(str(tmp_path))


def test_replace_block_keeps_what_lies_outside():
    text = datasheet.replace_block(SHEET, "results", "new table")
    assert "old" not in text and "new table" in text
    assert text.startswith("# Sheet") and text.endswith("tail\n")


def test_replace_block_fails_without_markers():
    with pytest.raises(MeasureError, match="markers"):
        datasheet.replace_block("# Sheet\n", "results", "table")


def test_sibling_run():
    assert datasheet.sibling_run("/runs/newpeak-77256f6/") == "/runs/np_csa-77256f6"
    assert datasheet.sibling_run("build/signoff/newpeak") == os.path.join("build", "signoff",
                                                                          "np_csa")
    with pytest.raises(MeasureError, match="csa-run"):
        datasheet.sibling_run("build/signoff/other")


# ---- Command ----

def test_main_writes_three_plots_and_both_tables(tmp_path, configs):
    run, _ = make_run(str(tmp_path))
    out = tmp_path / "doc"
    out.mkdir()
    sheet = out / "datasheet.md"
    sheet.write_text(SHEET)
    assert datasheet.main(["datasheet.py", run, "--label", "test run", "--out", str(out),
                           "--sheet", str(sheet)]) == 0
    for name in (datasheet.PULSE_PNG, datasheet.BURST_PNG, datasheet.NOISE_PNG):
        assert png_size(out / name) == (600, 400)
        assert 5_000 < os.path.getsize(out / name) < 150_000
    text = sheet.read_text()
    print(text)
    assert ("| gain | 8.5 to 11.5 mV/fC | 8.7 (ss_cold) | 9.9 | 11.3 (ss_hot) | extracted CSA | met |"
            in text)
    assert ("| csa_inject | at most 5 % | 0.8 (tt) | 0.8 | 1.8 (ss_cold) | extracted CSA (np_csa run) "
            "| met |" in text)
    # power and supply sensitivity at every corner, in the corners' order
    assert "| tt | 700.0 | 1.260 | 0.5 |" in text
    assert "| ff_hot | 730.0 | 1.314 | 0.65 |" in text
    assert AREA in text
    assert "later run" in text and "Generated from run test run" in text
    assert "| **total** |" in text


def test_main_writes_nothing_when_a_file_is_missing(tmp_path, configs, capsys):
    run, _ = make_run(str(tmp_path))
    os.remove(os.path.join(run, "spec", "enc", "ss_hot", "post.log"))
    out = tmp_path / "doc"
    out.mkdir()
    sheet = out / "datasheet.md"
    sheet.write_text(SHEET)
    assert datasheet.main(["datasheet.py", run, "--label", "test run", "--out", str(out),
                           "--sheet", str(sheet)]) == 1
    assert "no file" in capsys.readouterr().err
    assert sorted(os.listdir(out)) == ["datasheet.md"]
    assert sheet.read_text() == SHEET


def test_main_fails_on_an_empty_label(tmp_path, configs):
    run, _ = make_run(str(tmp_path))
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(SHEET)
    assert datasheet.main(["datasheet.py", run, "--label", " ", "--out", str(tmp_path),
                           "--sheet", str(sheet)]) == 1


def test_corner_table_fails_without_the_headroom_power(tmp_path):
    run, _ = make_run(str(tmp_path))
    write_log(os.path.join(run, "spec", "headroom", "ss_hot", "command.log"), ["margin_mv = 100"])
    with pytest.raises(MeasureError, match="idd_rest_pad_ua"):
        datasheet.corner_table(run)


def test_area_block_on_the_checkouts_netlists(monkeypatch):
    # the real area_block (the autouse fixture replaced it) needs a drawn np_csa
    monkeypatch.undo()
    import area
    monkeypatch.setattr(area, "gds_area_um2", lambda path: (1000.0, 100.0, 10.0))
    monkeypatch.setattr(area.pathlib.Path, "exists", lambda self: True)
    text = datasheet.area_block()
    assert "np_csa drawn" in text and "channel (np_channel)" in text and "make area" in text


def test_printed_skips_a_command_benchs_messages_and_fails_on_a_garbled_figure(tmp_path):
    path = str(tmp_path / "command.log")
    write_log(path, ["headroom: least margin rest: 199.9 mV, xmpc", "margin_mv = 163.2",
                     "margin_mv = 150"])
    assert datasheet.printed(path, messages=True) == {"margin_mv": [163.2, 150.0]}
    write_log(path, ["margin_mv = lots"])
    with pytest.raises(MeasureError, match="unreadable"):
        datasheet.printed(path, messages=True)
    write_log(path, ["headroom: nothing"])
    with pytest.raises(MeasureError, match="no figure"):
        datasheet.printed(path, messages=True)
