"""Tests of the headroom bench's device walk and margins."""

import numpy as np
import pytest

import headroom
from measure import MeasureError

CELLS = """\
.subckt np_ota VDD VSS INP INN OUT VBN units=4
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m={units}
XM1 X INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=32
XCAP VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10
.ends np_ota
.subckt np_csa VDD VSS IN CSAO SEL0
XM2 ind IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=500
XM9 far0 SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends np_csa
.subckt np_bias VDD VSS VBN
XB1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ends np_bias
"""

PARENTS = """\
.subckt np_shaper VDD VSS CSAO OUT VBN
XBUF VDD VSS A B C VBN np_ota units=3
XA2 VDD VSS A B OUT VBN np_ota
.ends np_shaper
.subckt np_channel VDD VSS IN OUT SEL0
XBIAS VDD VSS VBN np_bias
XCSA VDD VSS IN CSAO SEL0 np_csa
XSHAPER VDD VSS CSAO OUT VBN np_shaper
.ends np_channel
"""


def circuits():
    found = headroom.subcircuits(CELLS)
    found.update(headroom.subcircuits(PARENTS))
    return found


def test_walk_finds_judged_blocks_only():
    devices = headroom.channel_devices(circuits())
    paths = sorted(device.path for device in devices)
    assert paths == sorted([
        "xdut.xcsa.xm2", "xdut.xcsa.xm9",
        "xdut.xshaper.xbuf.xmt", "xdut.xshaper.xbuf.xm1", "xdut.xshaper.xbuf.xcap",
        "xdut.xshaper.xa2.xmt", "xdut.xshaper.xa2.xm1", "xdut.xshaper.xa2.xcap"])
    blocks = {device.path: device.block for device in devices}
    assert blocks["xdut.xcsa.xm2"] == "np_csa"
    assert blocks["xdut.xshaper.xa2.xm1"] == "np_ota"


def test_vector_names_follow_the_kit_subcircuit():
    devices = {device.path: device for device in headroom.channel_devices(circuits())}
    device = devices["xdut.xshaper.xa2.xm1"]
    assert device.vector("vdsat") == "@m.xdut.xshaper.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]"


def test_switches_and_capacitors_are_set_aside_with_reasons():
    devices = {device.path: device for device in headroom.channel_devices(circuits())}
    assert "switch" in headroom.set_aside(devices["xdut.xcsa.xm9"])
    assert "capacitor" in headroom.set_aside(devices["xdut.xshaper.xbuf.xcap"])
    assert headroom.set_aside(devices["xdut.xcsa.xm2"]) is None
    assert headroom.set_aside(devices["xdut.xshaper.xbuf.xm1"]) is None


def test_a_missing_block_fails():
    found = circuits()
    del found["np_csa"]
    found["np_channel"] = (found["np_channel"][0],
                           [e for e in found["np_channel"][1] if e.name != "XCSA"])
    with pytest.raises(MeasureError, match="np_csa"):
        headroom.channel_devices(found)


def test_a_missing_top_fails():
    with pytest.raises(MeasureError, match="np_channel"):
        headroom.channel_devices(headroom.subcircuits(CELLS))


def test_garbled_netlists_fail():
    with pytest.raises(MeasureError, match="never ends"):
        headroom.subcircuits(".subckt np_ota A B\nXM1 A B A A sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(MeasureError, match="no open"):
        headroom.subcircuits(".ends np_ota\n")
    with pytest.raises(MeasureError, match="four nodes"):
        found = headroom.subcircuits(
            ".subckt np_channel A\nXM1 A A sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
            ".subckt np_csa A\n.ends\n.subckt np_ota A\n.ends\n")
        found["np_channel"] = (["A"], found["np_channel"][1])
        headroom.Device(found["np_channel"][1][0], "x", "np_csa")


def test_extracted_devices_take_their_schematic_names():
    extracted = headroom.subcircuits(
        ".subckt np_csa VDD VSS IN\n"
        "XM7 VSS IN ind VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=500\n"
        "XM8 a b c VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    schematic = headroom.subcircuits(
        ".subckt np_csa VDD VSS IN\n"
        "xmin ind IN VSS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=500\n"
        "xmone a b c VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
        "xmtwo c b a VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    devices = [headroom.Device(element, f"xdut.xcsa.{element.name.lower()}", "np_csa")
               for element in extracted["np_csa"][1]]
    headroom.name_from_schematic(devices, schematic["np_csa"][1])
    assert devices[0].label == "xmin"
    # two schematic devices share the signature: the extracted name stays
    assert devices[1].label == "XM8"


def values(vds, vgs, vth, vdsat):
    return {"vds": np.array([vds]), "vgs": np.array([vgs]), "vth": np.array([vth]),
            "vdsat": np.array([vdsat])}


def test_margin_of_a_saturated_device():
    strong, weak = headroom.margins(values(0.5, 1.0, 0.6, 0.3))
    assert strong[0] == pytest.approx(0.2)
    assert np.isnan(weak[0])


def test_margin_of_a_reversed_device_counts_from_its_real_source():
    # drain and source swapped by extraction: BSIM4 gives vds < 0 and vgs to
    # the node that is really the drain
    strong, weak = headroom.margins(values(-0.5, 0.5, 0.6, 0.3))
    assert strong[0] == pytest.approx(0.2)
    assert np.isnan(weak[0])


def test_a_device_in_triode_has_a_negative_margin():
    strong, _ = headroom.margins(values(0.1, 1.0, 0.6, 0.3))
    assert strong[0] == pytest.approx(-0.2)


def test_weak_inversion_is_judged_on_vds():
    strong, weak = headroom.margins(values(0.08, 0.3, 0.6, 0.04))
    assert np.isnan(strong[0])
    assert weak[0] == pytest.approx(0.08)


def test_summary_picks_the_least_in_either_order():
    first = headroom.Device(headroom.Element("XA a b c d sky130_fd_pr__nfet_01v8 w=1 l=1"),
                            "a", "np_ota")
    second = headroom.Device(headroom.Element("XB a b c d sky130_fd_pr__nfet_01v8 w=1 l=1"),
                             "b", "np_ota")
    forward = [(0.20, None, first), (0.05, 0.3, second)]
    strong, weak = headroom.summary(forward)
    assert strong == (0.05, second)
    assert weak == (0.3, second)
    strong, _ = headroom.summary(list(reversed(forward)))
    assert strong == (0.05, second)


def test_judge_takes_the_least_over_each_window():
    device = headroom.Device(headroom.Element("XA d g s b sky130_fd_pr__nfet_01v8 w=1 l=1"),
                             "xdut.xa", "np_ota")
    time = np.linspace(0, 6e-6, 61)
    vds = np.full_like(time, 0.5)
    vds[time > 3e-6] = 0.35
    table = {"time": time}
    for quantity, value in (("vds", vds), ("vgs", np.full_like(time, 1.0)),
                            ("vth", np.full_like(time, 0.6)),
                            ("vdsat", np.full_like(time, 0.3))):
        table[device.vector(quantity).lower()] = value
    judged = headroom.judge(table, [device])
    assert judged["rest"][0][0] == pytest.approx(0.2)
    assert judged["50fc"][0][0] == pytest.approx(0.05)


def test_judge_fails_on_a_missing_vector():
    device = headroom.Device(headroom.Element("XA d g s b sky130_fd_pr__nfet_01v8 w=1 l=1"),
                             "xdut.xa", "np_ota")
    table = {"time": np.linspace(0, 6e-6, 61)}
    with pytest.raises(MeasureError, match="saved no"):
        headroom.judge(table, [device])


def test_deck_saves_every_quantity_of_every_device():
    devices = headroom.channel_devices(circuits())
    text = headroom.deck("header.spice", "cells.spice", devices, 20e-12)
    for device in devices:
        for quantity in headroom.QUANTITIES:
            assert device.vector(quantity) in text
    assert "set num_threads=1" in text
    assert "i(VSUP) v(VDDS)" in text
    assert "COUT OUT 0 2e-11" in text
    # 50 fC in 5 ns
    assert "pulse(0 1e-05 2e-06" in text


def rest_table(current, volts):
    time = np.linspace(0, 6e-6, 601)
    return {"time": time, "i(vsup)": np.full_like(time, current),
            "v(vdds)": np.full_like(time, volts)}


def test_rest_power_known_answer():
    # 720 uA drawn from a 1.8 V supply: 1.296 mW
    idd, power = headroom.rest_power(rest_table(-720e-6, 1.8))
    assert abs(idd - 720) < 1e-6
    assert abs(power - 1.296) < 1e-9


def test_rest_power_reads_the_rest_window_only():
    table = rest_table(-500e-6, 1.8)
    table["i(vsup)"][table["time"] > headroom.REST_WINDOW[1]] = -5e-3  # the pulse's current
    idd, _ = headroom.rest_power(table)
    assert abs(idd - 500) < 1e-6


def test_rest_power_fails_on_a_reversed_or_missing_supply():
    with pytest.raises(MeasureError):
        headroom.rest_power(rest_table(720e-6, 1.8))
    table = rest_table(-720e-6, 1.8)
    del table["v(vdds)"]
    with pytest.raises(MeasureError):
        headroom.rest_power(table)
