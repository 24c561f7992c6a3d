import os

import pytest

import netlist
import shaper_network
from netlist import NetlistError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KNOWN = os.path.join(ROOT, "tests", "cases", "shaper_known.spice")
PORTS = os.path.join(ROOT, "tests", "cases", "np_ota_ports.spice")


@pytest.mark.parametrize("text, value", [
    ("5p", 5e-12), ("1.45", 1.45), ("2.5meg", 2.5e6), ("10k", 1e4), ("3m", 3e-3),
    ("20f", 2e-14), ("1e-3", 1e-3), ("-4.5u", -4.5e-6),
])
def test_numbers_with_spice_suffixes(text, value):
    assert netlist.number(text) == pytest.approx(value, rel=1e-12)


def test_expressions_of_parameters():
    assert netlist.evaluate("{a*2+b}", {"a": 3.0, "b": 1.0}) == 7.0
    assert netlist.evaluate("{A}", {"a": 3.0}) == 3.0
    with pytest.raises(NetlistError):
        netlist.evaluate("{c}", {"a": 3.0})
    with pytest.raises(NetlistError):
        netlist.evaluate("{a +}", {"a": 3.0})
    with pytest.raises(NetlistError):
        netlist.evaluate("{__import__('os')}", {})


def test_subcircuits_continuations_comments_and_parameters(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join([
        "* a title",
        ".param top=4",
        ".subckt amp A B units=2 cc=10",
        "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m={units} $ a comment",
        "XC A B sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc} ; another",
        "+ m=2",
        ".ends amp",
        ".subckt top IN OUT",
        "X1 IN OUT amp units={top} cc=5",
        "CW IN 0 20f",
        ".ends top",
    ]) + "\n")
    net = netlist.Netlist(path)
    amp = net.subckt("amp")
    assert amp.ports == ["A", "B"]
    assert [element.name for element in amp.elements] == ["XM1", "XC"]
    instance = net.subckt("top").elements[0]
    assert net.is_own(instance)
    scope = net.scope("amp", instance.params, net.scope("top"))
    assert net.values(amp.elements[0], scope) == {"w": 2.0, "l": 1.0, "m": 4.0}
    # ';' ends the line's text, so its continuation is still joined
    assert net.values(amp.elements[1], scope) == {"w": 5.0, "l": 5.0, "m": 2.0}
    assert net.values(amp.elements[0], net.scope("amp")) == {"w": 2.0, "l": 1.0, "m": 2.0}
    assert net.subckt("top").elements[1].value == "20f"


@pytest.mark.parametrize("lines", [
    [".subckt a X", "R1 X", ".ends a"],                     # a resistor with one node
    [".subckt a X", "X1 X", ".ends a"],                     # an instance with no subcircuit
    [".subckt a X", "X1 X Y res w=1=2", ".ends a"],         # two values
    [".subckt a X", "X1 X Y res w=1"],                      # no .ends
    [".ends a"],                                            # .ends with nothing open
    ["+ w=1"],                                              # a continuation of nothing
])
def test_a_garbled_netlist_fails(tmp_path, lines):
    path = tmp_path / "bad.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(NetlistError):
        netlist.Netlist(path)


def test_an_unreadable_value_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt a X\nX1 X Y res w=1,5 l=1\n.ends a\n")
    net = netlist.Netlist(path)
    with pytest.raises(NetlistError):
        net.values(net.subckt("a").elements[0], net.scope("a"))


def test_a_missing_netlist_or_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError):
        netlist.Netlist(tmp_path / "none.spice")
    with pytest.raises(NetlistError):
        netlist.Netlist(KNOWN).subckt("np_other")


def test_the_kits_typical_laws():
    # res_high_po w = 1: head 345.8312 / 1.1548, body 325 (l + 0.247) / 0.999
    assert netlist.high_po_ohm(1, 100) == pytest.approx(
        345.8312 / 1.1548 + 325 * 100.247 / 0.999, rel=1e-12)
    # res_xhigh_po w = 0.35, l = 339: body 2000 x 338.9408 / (0.294 - 0.02278)
    heads, body = netlist.xhigh_po_parts(0.35, 339)
    assert body == pytest.approx(2000 * 338.9408 / (0.294 - 0.0672 * 0.34), rel=1e-12)
    assert body + heads == pytest.approx(2.5e6, rel=0.01)
    assert netlist.mim_farad(30, 30, 11) == pytest.approx(2e-15 * 30.15 ** 2 * 11, rel=1e-12)
    assert netlist.nd_ohm(1, 14.4) == pytest.approx(1728, rel=1e-12)


def test_series_resistance_follows_one_chain():
    net = netlist.Netlist(KNOWN)
    cell = "np_shaper_net"
    assert netlist.series_resistance(net, cell, "CSAO", "X") == pytest.approx(125e3, rel=1e-5)
    # from X three resistors leave: only Rd reaches VREFB
    assert netlist.series_resistance(net, cell, "X", "VREFB") == pytest.approx(14872.55, rel=1e-5)
    assert netlist.series_resistance(net, cell, "N1", "VREFB") == pytest.approx(10e3, rel=1e-5)
    # R3 and R4 through M2, where only capacitors join them
    assert netlist.series_resistance(net, cell, "O1", "P2") == pytest.approx(
        2 * netlist.high_po_ohm(1, 31.31), rel=1e-12)
    # a chain stops at a port (O1, P2) that is not its end, and at a branch (X)
    with pytest.raises(NetlistError):
        netlist.series_resistance(net, cell, "M2", "N1")
    with pytest.raises(NetlistError):
        netlist.series_resistance(net, cell, "CSAO", "VREFB")
    with pytest.raises(NetlistError):
        netlist.series_resistance(net, cell, "CSAO", "OUT")


def test_capacitors_between_two_nodes():
    net = netlist.Netlist(KNOWN)
    assert netlist.capacitors_between(net, "np_shaper_net", "CSAO", "X") == pytest.approx(
        40e-12, rel=1e-5)
    assert netlist.mim_neighbours(net, "np_shaper_net", "O1") == ["M1"]
    with pytest.raises(NetlistError):
        netlist.capacitors_between(net, "np_shaper_net", "CSAO", "OUT")


def test_fit_recovers_a_solved_network():
    first = shaper_network.solve_first(40e-12, 6.66e3, 15e-12, 211e-9, 5e-6, 1.92)
    values = (40e-12, first["rpz"], first["rd"], 6.66e3, first["r2"], 15e-12, first["c2"])
    fit = shaper_network.fit_network(values, 1.92)
    assert fit["tau"] == pytest.approx(211e-9, rel=1e-6)
    assert fit["network_gain"] == pytest.approx(first["network_gain"], rel=1e-6)
    assert fit["worst_error"] < 1e-6


def test_design_point_of_a_known_netlist():
    design = shaper_network.netlist_design(KNOWN, PORTS)
    assert design["cd"] == pytest.approx(40e-12, rel=1e-5)
    assert design["rpz"] == pytest.approx(125e3, rel=1e-5)
    assert design["k1"] == pytest.approx(1.92, rel=1e-5)
    assert design["tau"] == pytest.approx(211e-9, rel=1e-4)
    assert design["tau_f"] == pytest.approx(5e-6, rel=1e-4)
    assert design["network_gain"] == pytest.approx(2.51965, rel=1e-4)
    assert design["shaper_gain"] == pytest.approx(1.92 * 2.51965, rel=2e-4)


def test_design_point_refuses_a_shaper_it_cannot_read(tmp_path):
    text = open(KNOWN).read()
    # the second section given a gain: its amplifier's INN no longer OUT
    path = tmp_path / "gain.spice"
    path.write_text(text.replace("XA2 VDD VSS P2 OUT A2O", "XA2 VDD VSS P2 N2X A2O"))
    with pytest.raises(NetlistError):
        shaper_network.netlist_design(path, PORTS)
    # Rd missing: X has no chain to VREFB
    path = tmp_path / "nord.spice"
    path.write_text(text.replace("XRD X VREFB", "XRD X VREFC"))
    with pytest.raises(NetlistError):
        shaper_network.netlist_design(path, PORTS)
    with pytest.raises(NetlistError):
        shaper_network.netlist_design(tmp_path / "none.spice", PORTS)
