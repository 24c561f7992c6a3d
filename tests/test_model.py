import csv
import math
import pathlib

import numpy as np
import pytest

import channel
import enc
import post
from measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
DOC = pathlib.Path(__file__).parent.parent / "doc"

# An ideal channel: CSA of Cf = 100 fF and a CR-RC^4 of tau = 250 ns, unity pass
# gain, inverting as the channel's OUT falls for charge into IN
CF = 100e-15
TAU = 250e-9
FREQUENCY = np.logspace(0, 9, 901)


def ideal_transfer(frequency=FREQUENCY, gain=1.0, sign=-1):
    s = 2j * math.pi * frequency
    return sign * gain / (s * CF) * (s * TAU) / (1 + s * TAU) ** 5


def ideal_volts_per_electron(gain=1.0):
    return gain * channel.ELECTRON / CF * enc.peak_factor(4)


# ---- Peak response ----

def test_peak_of_an_ideal_cr_rc4_is_its_peak_factor_at_four_tau():
    peak, peaking = channel.peak_per_electron(FREQUENCY, ideal_transfer())
    assert peak == pytest.approx(ideal_volts_per_electron(), rel=0.005)
    assert peaking == pytest.approx(4 * TAU, rel=0.01)


def test_peak_follows_the_gain():
    peak, _ = channel.peak_per_electron(FREQUENCY, ideal_transfer(gain=2.0))
    assert peak == pytest.approx(ideal_volts_per_electron(gain=2.0), rel=0.005)
    assert not math.isclose(peak, ideal_volts_per_electron(), rel_tol=0.15)


def test_a_channel_whose_out_rises_has_no_peak():
    with pytest.raises(MeasureError):
        channel.peak_per_electron(FREQUENCY, ideal_transfer(sign=1))


def test_a_transfer_cut_before_it_falls_fails():
    with pytest.raises(MeasureError):
        channel.peak_per_electron(FREQUENCY[:500], ideal_transfer()[:500])


# ---- Terms through a known transfer ----

def enc_through_ideal(current_density_sq):
    return channel.enc_of_current(FREQUENCY, current_density_sq, ideal_transfer(),
                                  ideal_volts_per_electron())


def test_lumped_rf_of_50_mohm_is_4kt_over_r_and_76_electrons():
    # 4kT/R at 25 C: 4 x 1.380649e-23 x 298.15 / 50e6 = 3.293e-28 A^2/Hz
    density = channel.rf_current(np.full(FREQUENCY.size, 1 / 50e6), 25.0, 2000.0)
    assert density[0] == pytest.approx(3.293e-28, rel=0.01)
    # CR-RC^4 at 250 ns: sqrt(S_i F_i tau) / (q 0.1954), F_i = 35/512
    assert enc_through_ideal(density) == pytest.approx(75.8, rel=0.01)
    assert enc_through_ideal(2 * density) == pytest.approx(75.8 * math.sqrt(2), rel=0.01)


def test_rf_line_follows_the_kits_temperature_law():
    # R(T)/R(25 C) of res_xhigh_po: tc1 = -1.47e-3 - 5e-7 x 2000, tc2 = 2.7e-6
    assert channel.xhigh_ratio(85, 2000) == pytest.approx(0.8615, rel=0.001)
    assert channel.xhigh_ratio(-20, 2000) == pytest.approx(1.1166, rel=0.001)
    assert channel.xhigh_ratio(25, 2000) == 1.0
    hot = channel.rf_current(np.full(3, 1 / 50e6), 85.0, 2000.0)
    assert hot[0] == pytest.approx(4.592e-28, rel=0.01)


def test_rf_line_with_no_conductance_fails():
    with pytest.raises(MeasureError):
        channel.rf_current(np.zeros(5) + 1j, 27.0, 2000.0)


def test_leakage_of_1_na_is_2qi_and_75_electrons():
    assert channel.shot_current(1e-9) == pytest.approx(3.204e-28, rel=0.001)
    density = np.full(FREQUENCY.size, channel.shot_current(1e-9))
    assert enc_through_ideal(density) == pytest.approx(74.8, rel=0.01)


def test_series_white_term_matches_the_closed_form():
    white, capacitance = 1.28e-9 ** 2, 12.8e-12
    density = channel.series_as_current(FREQUENCY, np.full(FREQUENCY.size, white), capacitance)
    expected = enc.enc_white_series(white, capacitance, TAU)
    assert enc_through_ideal(density) == pytest.approx(expected, rel=0.01)
    # e_n C sqrt(F_v / tau) / (q 0.1954), F_v = 5/512: 103.4 e
    assert expected == pytest.approx(103.4, rel=0.01)
    doubled = channel.series_as_current(FREQUENCY, np.full(FREQUENCY.size, white),
                                        2 * capacitance)
    assert enc_through_ideal(doubled) == pytest.approx(2 * expected, rel=0.01)


def test_series_flicker_term_matches_the_shaper_integral():
    coefficient, capacitance = 1.77e-13, 12.8e-12
    density = channel.series_as_current(
        FREQUENCY, channel.flicker_density(FREQUENCY, coefficient, 1.0), capacitance)
    expected = enc.enc_series(FREQUENCY, coefficient / FREQUENCY, capacitance, TAU)
    assert enc_through_ideal(density) == pytest.approx(expected, rel=0.01)


def test_terms_add_in_power():
    assert channel.total_enc({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)


def test_enc_terms_name_each_term():
    terms = channel.enc_terms(FREQUENCY, ideal_transfer(), ideal_volts_per_electron(), 12.8e-12,
                              1.28e-9 ** 2, (1.77e-13, 1.0), np.full(FREQUENCY.size, 1 / 50e6),
                              25.0, 2000.0, 1e-9, 0.0)
    assert set(terms) == {"thermal", "flicker", "rf", "leakage", "other"}
    assert terms["rf"] == pytest.approx(75.8, rel=0.01)
    assert terms["leakage"] == pytest.approx(74.8, rel=0.01)
    assert terms["thermal"] == pytest.approx(103.4, rel=0.01)
    assert terms["other"] == 0.0


def test_a_negative_peak_response_fails():
    with pytest.raises(MeasureError):
        channel.enc_of_current(FREQUENCY, np.ones(FREQUENCY.size), ideal_transfer(), -1.0)


# ---- Input device spectrum ----

def test_white_level_and_flicker_fit_recover_a_known_spectrum():
    frequency = np.logspace(0, 9, 181)
    density = 1.6e-18 + 1.8e-13 / frequency ** 1.05
    white = channel.white_level(frequency, density)
    assert white == pytest.approx(1.6e-18, rel=0.01)
    coefficient, exponent = channel.flicker_fit(frequency, density, white)
    assert coefficient == pytest.approx(1.8e-13, rel=0.02)
    assert exponent == pytest.approx(1.05, abs=0.01)


def test_flicker_fit_fails_without_an_excess():
    frequency = np.logspace(0, 9, 181)
    with pytest.raises(MeasureError):
        channel.flicker_fit(frequency, np.full(frequency.size, 1e-18), 1e-18)


def test_white_level_fails_on_a_spectrum_that_stops_short():
    frequency = np.logspace(0, 5, 101)
    with pytest.raises(MeasureError):
        channel.white_level(frequency, np.ones(frequency.size))


# ---- Error figure ----

@pytest.mark.parametrize("model, transistor, expected", [
    (110.0, 100.0, 10.0), (90.0, 100.0, 10.0), (100.0, 110.0, 9.0909), (100.0, 90.0, 11.111)])
def test_error_is_the_distance_in_percent_of_the_transistor_figure(model, transistor, expected):
    assert channel.error_pct(model, transistor) == pytest.approx(expected, rel=1e-4)


def test_error_against_no_transistor_figure_fails():
    with pytest.raises(MeasureError):
        channel.error_pct(100.0, 0.0)


# ---- Netlist ----

def elements():
    return channel.subckt_elements((CASES / "model_csa.spice").read_text(), "np_csa")


def test_input_device_is_the_pfet_whose_gate_is_in():
    ports, found = elements()
    device = channel.input_device(found)
    assert ports[:4] == ["VDD", "VSS", "IN", "CSAO"]
    assert device.name == "XM7"
    assert device.params["m"] == "500" and device.params["l"] == "0.18"


def test_no_or_two_input_devices_fail():
    text = (CASES / "model_csa.spice").read_text()
    with pytest.raises(MeasureError):
        channel.input_device(channel.subckt_elements(
            text.replace("XM7 ind IN", "XM7 ind G"), "np_csa")[1])
    with pytest.raises(MeasureError):
        channel.input_device(channel.subckt_elements(
            text.replace("XM8 fold pcg", "XM8 fold IN"), "np_csa")[1])


def test_rf_network_is_the_line_and_its_shield_only():
    _, found = elements()
    network, reached = channel.rf_network(found)
    assert sorted(element.name for element in network) == [
        "X40", "X41", "X42", "X50", "X51", "X52", "X53"]
    assert reached == {"IN", "RF1", "RF2", "RFSH1", "RFSH2", "RFSH3"}
    caps = channel.wire_capacitors(found, reached - {"IN"})
    assert sorted(element.name for element in caps) == ["Cw2", "Cw3"]


def test_a_netlist_without_the_xhigh_line_fails():
    text = (CASES / "model_csa.spice").read_text().replace("res_xhigh_po_0p35", "res_high_po")
    with pytest.raises(MeasureError):
        channel.rf_network(channel.subckt_elements(text, "np_csa")[1])


def test_noise_twins_cover_the_silent_bodies_outside_the_line():
    _, found = elements()
    network, _ = channel.rf_network(found)
    lines = channel.noise_twins(found, "csa", lambda node: f"xcsa.{node}", set(network))
    assert lines == [
        "XNcsa_X60 xcsa.sinkr xcsa.sf1 np_noise_xhigh w=0.35 l=338.98999",
        "XNcsa_X61 xcsa.sf1 xcsa.sinkg np_noise_xhigh w=0.69 l=100.0"]


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(MeasureError):
        channel.subckt_elements("* nothing\n.subckt other A B\n.ends\n", "np_csa")


# ---- Bench tables ----

# ngspice names some devices onoise.DEVICE and others onoise_DEVICE
SPECTRUM_HEADER = ("frequency frequency inoise_spectrum onoise.m.xcsa.xm1.msky130_fd_pr__pfet_01v8 "
                   "onoise.m.xcsa.xm1.msky130_fd_pr__pfet_01v8.id onoise_r.xcsa.x6.rend1 "
                   "onoise_r.xcsa.x6.rend1_thermal onoise_spectrum")


def write_spectrum(path, rows):
    path.write_text("\n".join([SPECTRUM_HEADER] + rows) + "\n")


def test_spectra_keep_device_totals_under_both_separators(tmp_path):
    path = tmp_path / "noise.txt"
    write_spectrum(path, ["1 1 1e-9 3e-9 3e-9 4e-9 4e-9 5e-9", "10 10 1e-9 3e-9 3e-9 4e-9 4e-9 5e-9",
                          "100 100 1e-9 0.6e-9 0.6e-9 0.8e-9 0.8e-9 1e-9"])
    frequency, total, devices = channel.spectra(path)
    assert list(frequency) == [1, 10, 100]
    assert sorted(devices) == ["m.xcsa.xm1.msky130_fd_pr__pfet_01v8", "r.xcsa.x6.rend1"]
    assert devices["r.xcsa.x6.rend1"][2] == pytest.approx(0.8e-9)


def test_spectra_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "noise.txt"
    write_spectrum(path, ["1 1 1e-9 3e-9 3e-9 4e-9 4e-9 9e-9", "10 10 1e-9 3e-9 3e-9 4e-9 4e-9 5e-9",
                          "100 100 1e-9 3e-9 3e-9 4e-9 4e-9 5e-9"])
    with pytest.raises(MeasureError):
        channel.spectra(path)


@pytest.mark.parametrize("rows", [
    [],
    ["1 1 1e-9 3e-9 3e-9 4e-9 4e-9 5e-9", "10 10 1e-9 3e-9 3e-9 4e-9 4e-9"],
    ["1 1 1e-9 3e-9 3e-9 4e-9 4e-9 5e-9", "10 10 1e-9 3e-9 3e-9 4e-9 4e-9 x"],
])
def test_empty_cut_or_garbled_spectra_fail(tmp_path, rows):
    path = tmp_path / "noise.txt"
    write_spectrum(path, rows)
    with pytest.raises(MeasureError):
        channel.spectra(path)


def test_spectra_without_the_total_fail(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency inoise_spectrum onoise.r.x1\n1 1 1\n10 1 1\n100 1 1\n")
    with pytest.raises(MeasureError):
        channel.spectra(path)


def test_a_transfer_table_missing_a_column_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency zr\n1 1\n10 1\n100 1\n")
    with pytest.raises(MeasureError):
        channel.complex_table(path, "zr", "zi")


def test_a_missing_printed_figure_fails():
    with pytest.raises(MeasureError):
        post.need({"device gm": 1.0}, "device cgg", "device")


def test_a_channel_run_without_its_noise_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        channel.transistor_enc(tmp_path)


def test_bench_without_signoffs_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert channel.main(["--bench"]) != 0


# ---- Recorded sweeps ----

def design_row(path, cdet_pf=10.0, peaking_us=1.0):
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    candidates = [row for row in rows if row["corner"] == "tt"
                  and float(row["cdet_pf"]) == cdet_pf and row["enc_transistor_e"]]
    assert candidates, f"{path} has no transistor point at tt and {cdet_pf} pF"
    return min(candidates, key=lambda row: abs(float(row["peaking_us"]) - peaking_us))


@pytest.mark.parametrize("name", ["enc_vs_cdet.csv", "enc_vs_peaking.csv"])
def test_recorded_design_point_agrees_with_the_transistors(name):
    row = design_row(DOC / name)
    assert float(row["peaking_us"]) == pytest.approx(1.0, abs=0.1)
    model, transistor = float(row["enc_model_e"]), float(row["enc_transistor_e"])
    assert channel.error_pct(model, transistor) <= 15


def test_sweep_csv_names_its_command_commit_and_columns(tmp_path):
    import sweeps
    path = tmp_path / "sweep.csv"
    rows = [{"corner": "tt", "cdet_pf": 10.0, "peaking_us": 1.0, "enc_model_e": 203.1,
             "enc_transistor_e": 204.8}]
    sweeps.write_csv(path, rows, "make model-sweeps on commit 0000000", "ENC at one point")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by model/sweeps.py (make model-sweeps on commit "
                               "0000000, ")
    assert lines[1].startswith("# ENC at one point; model: model/channel.py")
    assert lines[2].split(",") == sweeps.COLUMNS
    assert lines[3] == "tt,10,1,203.1,204.8"


# ---- Sweep of the peaking time ----

def test_scaled_shaper_scales_the_time_resistors_only(tmp_path):
    import sweeps
    text = sweeps.scaled_shaper(2, tmp_path).read_text()
    # Rd's halves: 380 + 324.8 x 66.56 = 21998.7 ohm and 380 + 324.8 x 22.69 =
    # 7749.7 ohm, doubled are l = 134.29 and l = 46.55
    assert "XRD1 X RDM VSS sky130_fd_pr__res_high_po w=1 l=134.29" in text
    assert "XRD2 RDM VREFB VSS sky130_fd_pr__res_high_po w=1 l=46.55" in text
    assert "XRA1 O1 N1 VSS sky130_fd_pr__res_high_po w=1 l=61.88" in text
    assert "XRPZ1 CSAO PZ1 VSS sky130_fd_pr__res_high_po w=1 l=191.26" in text
    same = sweeps.scaled_shaper(1, tmp_path).read_text()
    assert "XR1 X M1 VSS sky130_fd_pr__res_high_po w=1 l=39.84" in same


def test_channel_deck_sets_each_out_load():
    pad = channel.channel_deck("header.spice", "cells.spice", load=20e-12)
    chip = channel.channel_deck("header.spice", "cells.spice", load=0.5e-12)
    assert "COUT OUT 0 2e-11" in pad and "COUT OUT 0 5e-13" in chip
    assert "COUT OUT 0 20p" not in chip


def test_channel_deck_without_a_load_line_fails(monkeypatch, tmp_path):
    bench = tmp_path / "bench"
    bench.mkdir()
    text = (channel.ROOT / "bench" / "enc.spice").read_text()
    (bench / "enc.spice").write_text(text.replace("COUT OUT 0 20p", "CLOAD OUT 0 20p"))
    monkeypatch.setattr(channel, "ROOT", tmp_path)
    with pytest.raises(MeasureError):
        channel.channel_deck("header.spice", "cells.spice")


SHAPER_TEXT = """* shaper with a nested network
.subckt np_shaper VDD VSS CSAO OUT VREF VBN
XA VDD VSS P N OUT VBF np_ota
XTOP VREF VF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XNET CSAO OUT VF VBF VSS np_shaper_net
.ends np_shaper
.subckt np_shaper_net IN O REF BF VSS
XR1 IN M VSS sky130_fd_pr__res_high_po w=1 l=10
XRX REF BF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRY BF INNER VSS sky130_fd_pr__res_xhigh_po w=0.35 l=200
.ends np_shaper_net
"""


def test_shaper_twins_follow_ports_into_the_nested_network():
    lines = channel.shaper_twins(SHAPER_TEXT)
    assert lines == [
        "XNshaper_XTOP VREF xshaper.VF np_noise_xhigh w=0.35 l=100.0",
        "XNshaper_XNET_XRX xshaper.VF xshaper.VBF np_noise_xhigh w=0.35 l=339.0",
        "XNshaper_XNET_XRY xshaper.VBF xshaper.xnet.INNER np_noise_xhigh w=0.35 l=200.0",
    ]
