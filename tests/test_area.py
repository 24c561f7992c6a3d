import os
import subprocess
import sys

import pytest

import area
from netlist import NetlistError, Netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SMALL = os.path.join(ROOT, "tests", "cases", "area_small.spice")

# The rules of model/area.py, worked by hand for tests/cases/area_small.spice
NFET = 2 * (1 + 2 * 0.29)                        # w=2 l=1: 3.16 um2 a finger
MOSCAP = 5 * (5 + 2 * 0.29)                      # w=5 l=5: 27.9 um2
RES_HIGH = (1 + 0.48) * (20 + 2 * 1.985)         # 35.4756 um2
AMP_A = dict(mos=NFET, mos_cap=MOSCAP, mim=10.4 ** 2, resistor=RES_HIGH)
AMP_B = dict(mos=4 * NFET, mos_cap=MOSCAP, mim=20.4 ** 2, resistor=RES_HIGH)
CORE_OWN = dict(mos=0.0, mos_cap=0.0, mim=3 * 30.4 ** 2,
                resistor=2 * (0.35 + 0.48) * (100 + 2 * 1.985) + (1 + 0.30) * (10 + 2 * 0.37))
BIAS = dict(mos=0.5 * (2 * 8 + 3 * 0.29), mos_cap=0.0, mim=0.0, resistor=0.0)
MIM_A = 2e-15 * 10.15 ** 2
MIM_B = 2e-15 * 20.15 ** 2
MIM_OWN = 3 * 2e-15 * 30.15 ** 2


def total(*parts):
    return sum(sum(part.values()) for part in parts)


def rows():
    return {label.strip(): tally for label, tally, _ in area.blocks(Netlist(SMALL), "top")}


def test_each_block_and_kind_of_a_known_netlist():
    found = rows()
    assert set(found) == {"bias (XBIAS)", "core (XCORE)", "XCORE.XA amp units=1 cc=10",
                          "XCORE.XB amp units=4 cc=20", "core's own devices", "channel (top)"}
    for label, parts in (("XCORE.XA amp units=1 cc=10", AMP_A),
                         ("XCORE.XB amp units=4 cc=20", AMP_B),
                         ("core's own devices", CORE_OWN), ("bias (XBIAS)", BIAS)):
        for kind, value in parts.items():
            assert found[label].area[kind] == pytest.approx(value, rel=1e-9), (label, kind)
    assert found["core (XCORE)"].total == pytest.approx(total(AMP_A, AMP_B, CORE_OWN), rel=1e-9)
    assert found["channel (top)"].total == pytest.approx(total(AMP_A, AMP_B, CORE_OWN, BIAS),
                                                         rel=1e-9)


def test_mim_capacitance_of_each_block():
    found = rows()
    assert found["XCORE.XA amp units=1 cc=10"].mim_farad == pytest.approx(MIM_A, rel=1e-9)
    assert found["core's own devices"].mim_farad == pytest.approx(MIM_OWN, rel=1e-9)
    assert found["channel (top)"].mim_farad == pytest.approx(MIM_A + MIM_B + MIM_OWN, rel=1e-9)


def test_the_printed_table_in_um2_mm2_and_pf(tmp_path):
    lines = area.report(Netlist(SMALL), "top", tmp_path)
    channel = [line for line in lines if line.startswith("channel (top)")][0].split()
    whole = total(AMP_A, AMP_B, CORE_OWN, BIAS)
    assert float(channel[2]) == pytest.approx(whole, abs=0.5)
    assert float(channel[3]) == pytest.approx(whole / 1e6, abs=5e-5)
    assert float(channel[-1]) == pytest.approx((MIM_A + MIM_B + MIM_OWN) * 1e12, abs=0.005)
    # no GDS in the folder: no drawn line
    assert not any("drawn" in line for line in lines)


def test_a_drawn_block_reads_its_gds_bounding_box(tmp_path):
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 40000, 25000))
    cell.shapes(layout.layer(66, 20)).insert(db.Box(-5000, 1000, 1000, 2000))
    layout.write(str(tmp_path / "core.gds"))
    assert area.gds_area_um2(tmp_path / "core.gds")[0] == pytest.approx(45 * 25, rel=1e-9)
    lines = area.report(Netlist(SMALL), "top", tmp_path)
    drawn = [line for line in lines if line.startswith("core drawn")]
    assert len(drawn) == 1 and "1125 um2" in drawn[0]
    whole = [line for line in lines if line.startswith("channel with each drawn block")][0]
    expected = total(BIAS) + 1125
    assert f"{expected:.0f} um2" in whole


def test_a_garbled_gds_fails(tmp_path):
    pytest.importorskip("klayout.db")
    (tmp_path / "core.gds").write_bytes(b"not a layout")
    with pytest.raises(NetlistError):
        area.gds_area_um2(tmp_path / "core.gds")


@pytest.mark.parametrize("change", [
    ("sky130_fd_pr__res_generic_nd", "sky130_fd_pr__res_generic_pd"),   # no rule for it
    ("w=30 l=30 m=3", "l=30 m=3"),                                      # a MIM with no w
    ("w=2 l=1 m={units}", "w=2 l=1 m={unit}"),                           # an unknown parameter
    ("XMB B B VSS VSS", "XMB B B VSS"),                                 # a transistor's node lost
    (".ends amp", ""),                                                  # no .ends
    ("w=1 l=8 nf=2", "w=1 l=8 nf=0"),                                   # no fingers
])
def test_a_garbled_netlist_fails(tmp_path, change):
    text = open(SMALL).read()
    assert change[0] in text
    path = tmp_path / "bad.spice"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(NetlistError):
        area.report(Netlist(path), "top", tmp_path)


def test_the_script_fails_on_a_missing_or_garbled_netlist(tmp_path):
    script = os.path.join(ROOT, "model", "area.py")
    missing = subprocess.run([sys.executable, script, "--netlist", str(tmp_path / "none.spice")],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and "area:" in missing.stderr
    (tmp_path / "bad.spice").write_text(".subckt blk A\nX1 A B sky130_fd_pr__foo w=1 l=1\n"
                                        ".ends blk\n.subckt top A\nXB A blk\n.ends top\n")
    garbled = subprocess.run([sys.executable, script, "--top", "top", "--netlist",
                              str(tmp_path / "bad.spice")], capture_output=True, text=True)
    assert garbled.returncode != 0 and "no area rule" in garbled.stderr
    good = subprocess.run([sys.executable, script, "--top", "top", "--netlist", SMALL,
                           "--gds-dir", str(tmp_path)], capture_output=True, text=True)
    assert good.returncode == 0 and "channel (top)" in good.stdout


def test_the_project_netlists_read_whole():
    found = {label.strip(): tally for label, tally, _ in
             area.blocks(Netlist(*[os.path.join(ROOT, "netlist", f"{name}.spice")
                                   for name in area.NETLISTS]), "np_channel")}
    assert {"np_bias (XBIAS)", "np_csa (XCSA)", "np_shaper (XSHAPER)",
            "channel (np_channel)"} <= set(found)
    # three amplifiers broken out of the shaper, each with its parameters
    assert sum(label.startswith("XSHAPER.") and " np_ota " in label for label in found) == 3
    blocks = ("np_bias (XBIAS)", "np_csa (XCSA)", "np_shaper (XSHAPER)")
    assert found["channel (np_channel)"].total == pytest.approx(
        sum(found[block].total for block in blocks), rel=1e-12)
