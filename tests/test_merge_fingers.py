"""Tests of the extracted netlist's finger merge."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import merge_fingers  # noqa: E402

CASE = os.path.join(HERE, "cases", "merge_fingers.spice")
SCRIPT = os.path.join(HERE, "..", "layout", "merge_fingers.py")


def merged_devices():
    lines = merge_fingers.merge(open(CASE).read().splitlines())
    return [l for l in lines if "fet" in l], lines


def test_fingers_with_either_drain_merge_into_m():
    devices, _ = merged_devices()
    assert len(devices) == 2
    wide = [d for d in devices if "w=5" in d][0]
    assert wide.endswith("m=3")
    assert "ad=2 " in wide and "ps=6 " in wide


def test_other_width_stays_apart():
    devices, _ = merged_devices()
    narrow = [d for d in devices if "w=2" in d][0]
    assert narrow.endswith("m=1")


def test_wiring_is_kept():
    _, lines = merged_devices()
    assert "C0 A G 1.5f" in lines and "R0 A B 1k" in lines


def test_a_device_with_m_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt c A B", "X0 A A B B sky130_fd_pr__nfet_01v8 w=1 l=1 m=2", ".ends"])


def test_missing_netlist_fails(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_garbled_netlist_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("X0 a b c\n")
    run = subprocess.run([sys.executable, SCRIPT, str(bad), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
