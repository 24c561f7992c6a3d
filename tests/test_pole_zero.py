import math
import os
import pathlib

import numpy as np
import pytest

import netlist
import pole_zero
import shaper_network
from netlist import NetlistError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pole_zero"


def test_tail_rule_by_hand():
    # (1 - 0.9) x 200 ns / 5 us / (4^4 e^-4 / 4!)
    expected = 0.1 * 0.04 / (256 * math.exp(-4) / 24) * 100
    assert pole_zero.tail_pct(0.9, 200e-9, 5e-6) == pytest.approx(expected, rel=1e-12)
    assert pole_zero.tail_pct(1.0, 200e-9, 5e-6) == 0.0
    assert pole_zero.tail_pct(1.1, 200e-9, 5e-6) < 0


def test_temperature_laws_from_the_kits_files():
    laws = pole_zero.temperature_laws(CASES)
    # -1.5e-3 - 5e-7 x sw_sky130_fd_pr__res_xhigh_po_rs (1000)
    assert laws["res_xhigh_po"]["body"] == pytest.approx((-2e-3, 0.0, 25.0))
    assert laws["res_high_po"]["body"] == pytest.approx((1e-3, 0.0, 25.0))
    # rhead_model has no coefficient: the head does not move
    assert pole_zero.factor(laws["res_high_po"]["head"], 85) == 1.0
    assert pole_zero.factor(laws["res_xhigh_po"]["body"], 85) == pytest.approx(0.88)


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="no kit on this machine")
def test_the_real_kits_coefficients():
    laws = pole_zero.temperature_laws(pole_zero.kit_folder())
    assert laws["res_xhigh_po"]["body"] == pytest.approx((-2.47e-3, 2.7e-6, 25.0))
    assert laws["res_xhigh_po"]["head"] == pytest.approx((-4.3e-4, -1.3e-5, 25.0))
    assert laws["res_high_po"]["body"] == pytest.approx((0.514e-3, 0.122e-5, 30.0))
    assert laws["res_high_po"]["head"][:2] == (0.0, 0.0)


def expected_ratio(celsius, edges):
    heads, body = netlist.xhigh_po_parts(0.35, 339)
    rf = 2 * (heads + body * (1 - 2e-3 * (celsius - 25)))
    cf = netlist.mim_farad(22.2107, 22.2107) + edges
    head = netlist.HIGH_PO_HEAD_SHEET / (0.999 + 0.1558)
    segment = netlist.high_po_ohm(1, 190.9479)
    rpz = 2 * (head + (segment - head) * (1 + 1e-3 * (celsius - 25)))
    cd = netlist.mim_farad(70.5607, 70.5607, 4)
    return rpz * cd / (rf * cf), rpz * cd


def high_po_at(length, celsius):
    """A w = 1 res_high_po of the fake kit: head held, body 1e-3 /K from 25 C."""
    head = netlist.HIGH_PO_HEAD_SHEET / (0.999 + 0.1558)
    return head + (netlist.high_po_ohm(1, length) - head) * (1 + 1e-3 * (celsius - 25))


@pytest.mark.parametrize("extracted, edges", [(None, 0.0), ("np_csa_extracted.spice", 5e-15)])
def test_ratio_and_tail_of_known_netlists(extracted, edges):
    lines, figures = pole_zero.pole_zero(CASES, extracted and CASES / extracted, CASES)
    tau = shaper_network.netlist_design(CASES / "np_shaper.spice")["tau"]
    for celsius, tag in ((-20, "m20c"), (85, "85c")):
        ratio, tau_pz = expected_ratio(celsius, edges)
        assert figures[f"ratio_{tag}"] == pytest.approx(ratio, rel=1e-9)
        # tau follows R3, a w = 1 res_high_po of l = 31.31
        scaled = tau * high_po_at(31.31, celsius) / high_po_at(31.31, 27)
        assert figures[f"rule_{tag}_pct"] == pytest.approx(
            pole_zero.tail_pct(ratio, scaled, tau_pz), rel=1e-9)
        # the residue exceeds the hand rule by the poles' gain on the slow exponential
        assert 1.0 < figures[f"tail_{tag}_pct"] / figures[f"rule_{tag}_pct"] < 1.4
    # ngspice holds Rf's body at 25 C: only Rpz moves
    assert abs(figures["tail_sim_m20c_pct"]) < 0.5 * abs(figures["tail_m20c_pct"])
    worst = max((figures["tail_m20c_pct"], figures["tail_85c_pct"]), key=abs)
    assert figures["tail_pct"] == worst
    assert any("drawn plate edges" in line for line in lines)


def known_values():
    design = shaper_network.netlist_design(CASES / "np_shaper.spice")
    return design, {name: design[name] for name in
                    ("cd", "rpz", "rd", "r1", "r2", "c1", "c2", "k1", "r3", "r4", "c3", "c4")}


def test_the_shapers_response_peaks_as_an_ideal_cr_rc4():
    from scipy import signal
    design, values = known_values()
    numerator, denominator = pole_zero.shaper_polynomials(values)
    tau_f = design["rpz"] * design["cd"]
    # matched zero: a CR-(RC)^4 of gain K1 g, whose peak is 0.195 of the step
    time = np.linspace(0, 30, 30001)
    _, response = signal.impulse((numerator.coeffs, (denominator * np.poly1d(
        [1, 1 / (tau_f * 1e6)])).coeffs), T=time)
    assert response.max() == pytest.approx(
        design["shaper_gain"] * shaper_network.PEAK_FACTOR, rel=2e-3)
    # the polynomials are the nodal network's own transfer and the second section's
    for frequency in (1e4, 3e5, 1e6):
        s = 2j * math.pi * frequency
        first = shaper_network.transfer(tuple(values[name] for name in (
            "cd", "rpz", "rd", "r1", "r2", "c1", "c2")), values["k1"], frequency)[0]
        second = 1 / (1 + s * values["c4"] * (values["r3"] + values["r4"])
                      + s ** 2 * values["r3"] * values["r4"] * values["c3"] * values["c4"])
        assert numerator(s * 1e-6) / denominator(s * 1e-6) == pytest.approx(first * second,
                                                                            rel=1e-9)


@pytest.mark.parametrize("mismatch", [0.9, 1.1])
def test_tail_is_the_residue_at_the_csas_pole(mismatch):
    design, values = known_values()
    tau_f = design["rpz"] * design["cd"] / mismatch
    tail, undershoot = pole_zero.tail_and_undershoot(values, tau_f)
    s = -1 / tau_f
    first = shaper_network.transfer(tuple(values[name] for name in (
        "cd", "rpz", "rd", "r1", "r2", "c1", "c2")), values["k1"], s / (2j * math.pi))[0]
    second = 1 / (1 + s * values["c4"] * (values["r3"] + values["r4"])
                  + s ** 2 * values["r3"] * values["r4"] * values["c3"] * values["c4"])
    # the same waveform's peak, from the polynomials checked above
    from scipy import signal
    numerator, denominator = pole_zero.shaper_polynomials(values)
    _, response = signal.impulse((numerator.coeffs, (denominator * np.poly1d(
        [1, 1 / (tau_f * 1e6)])).coeffs), T=np.linspace(0, 30, 30001))
    expected = (first * second).real / response.max() * 100
    assert tail == pytest.approx(expected, rel=1e-6)
    # near the hand rule's scale: (1 - r) tau / (Rpz Cd) / 0.195 times the poles' gain
    rule = pole_zero.tail_pct(mismatch, design["tau"], design["rpz"] * design["cd"])
    assert 1.0 < tail / rule < 1.4
    if mismatch < 1:       # the zero below the CSA's pole: a tail in the pulse's polarity
        assert tail > 0 and undershoot == 0.0
    else:                  # above it: an undershoot under the tail's height
        assert tail < 0 and 0.3 * abs(tail) < undershoot < abs(tail)


def test_a_matched_zero_leaves_no_tail():
    design, values = known_values()
    tail, undershoot = pole_zero.tail_and_undershoot(values, design["rpz"] * design["cd"])
    assert abs(tail) < 1e-6 and undershoot < 1e-3


def test_a_missing_kit_or_netlist_fails(tmp_path, monkeypatch):
    with pytest.raises(NetlistError):
        pole_zero.pole_zero(CASES, None, tmp_path)
    with pytest.raises(NetlistError):
        pole_zero.pole_zero(tmp_path, None, CASES)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NetlistError):
        pole_zero.kit_folder()
    assert pole_zero.main(["--netlist-dir", str(tmp_path), "--kit", str(CASES)]) == 1


def test_an_rf_without_res_xhigh_po_fails(tmp_path):
    for name in ("np_shaper.spice", "np_ota.spice"):
        (tmp_path / name).write_text((CASES / name).read_text())
    text = (CASES / "np_csa.spice").read_text().replace("res_xhigh_po", "res_high_po")
    (tmp_path / "np_csa.spice").write_text(text)
    with pytest.raises(NetlistError, match="res_xhigh_po"):
        pole_zero.pole_zero(tmp_path, None, CASES)
