import math
import os
import pathlib
import re
import subprocess

import numpy as np
import pytest

import enc
import measure

CASES = pathlib.Path(__file__).parent / "cases"
LIBRARY = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice")
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def run_deck(text, folder, name="deck.sp"):
    deck = folder / name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return {key: float(value) for key, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)}


def copy_case(name, folder, replace=None):
    text = (CASES / name).read_text()
    for key, value in (replace or {}).items():
        text = text.replace(key, value)
    return text.replace("../../bench/", str(CASES.parent.parent / "bench") + "/")


@pytest.mark.parametrize("celsius", [27, 85])
def test_added_sources_make_4kt_over_r_and_2qi(tmp_path, celsius):
    text = copy_case("noise_sources.spice", tmp_path,
                     {"LIBRARY": LIBRARY, "TEMPERATURE": str(celsius)})
    values = run_deck(text, tmp_path)
    kelvin = celsius + 273.15
    # the kit's body loses its tempco, so take the kit's coefficient on the DC value
    rkit = 1 / abs(values["rkit"])
    delta = celsius - 25
    rs = 2000.0
    resistance = rkit * (1 + (-1.47e-3 - 5e-7 * rs) * delta + 2.7e-6 * delta ** 2)
    assert values["twin"] == pytest.approx(math.sqrt(4 * BOLTZMANN * kelvin / resistance), rel=0.02)
    assert values["shot"] == pytest.approx(math.sqrt(2 * CHARGE * 1e-9), rel=0.02)


IDEAL_CSA = """* Ideal charge amplifier with a kit Rf, for the added sources
.lib {library} tt
.include {bench}/noise_sources.spice
.temp 27
IQ 0 IN dc 0 ac 1
CDET IN 0 10p
EAMP CSAO 0 0 IN 1e5
XCF IN CSAO sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XRF IN CSAO 0 sky130_fd_pr__res_xhigh_po w=0.35 l=6780
{sources}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(CSAO) IQ dec 50 1 1g
setplot noise1
wrdata spectrum.dat inoise_spectrum
.endc
.end
"""


def ideal_enc(folder, sources):
    folder.mkdir()
    text = IDEAL_CSA.format(library=LIBRARY, bench=CASES.parent.parent / "bench", sources=sources)
    run_deck(text, folder)
    table = measure.read_table(folder / "spectrum.dat")
    frequency, density = table["frequency"], table["inoise_spectrum"] ** 2
    return enc.enc_parallel(frequency, density, 250e-9)


def test_removing_the_added_sources_lowers_the_enc(tmp_path):
    with_sources = ideal_enc(tmp_path / "with", "XNRF IN CSAO np_noise_xhigh w=0.35 l=6780\n"
                                                "XNLEAK IN 0 np_noise_shot current=1n")
    without = ideal_enc(tmp_path / "without", "")
    assert without < 0.5 * with_sources
    # 50 Mohm and 1 nA alone: 76 e and 75 e in quadrature
    assert with_sources == pytest.approx(math.hypot(76.0, 74.8), rel=0.05)


def test_the_probe_recovers_a_known_loop(tmp_path):
    text = copy_case("known_loop.spice", tmp_path)
    run_deck(text, tmp_path)
    table = measure.read_table(tmp_path / "loop.dat")
    frequency = table["frequency"]
    loop = measure.middlebrook(table["tv_re"] + 1j * table["tv_im"],
                               table["ti_re"] + 1j * table["ti_im"])
    s = 2j * np.pi * frequency
    feedback = 1 / (1 / 10e3 + s * 10e-12)
    output = 1 / (1 / 1e6 + s * 1e-9)
    load = 10e3 + feedback
    exact = 1e-3 / (1 / output + 1 / load) * feedback / load
    assert np.max(np.abs(loop / exact - 1)) < 1e-4
    assert measure.phase_margin(frequency, loop)[0] == pytest.approx(
        measure.phase_margin(frequency, exact)[0], abs=0.05)
