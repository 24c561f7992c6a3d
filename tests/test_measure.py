import math

import numpy as np
import pytest

import measure
from measure import MeasureError


def crrc4(time, arrival, amplitude, tau, base):
    """Negative CR-RC^4 pulse whose peak is amplitude at arrival + 4 tau."""
    x = np.clip((time - arrival) / tau, 0, None)
    shape = x ** 4 * np.exp(-x) / (4 ** 4 * math.exp(-4))
    return base - amplitude * shape


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_read_table_reads_columns(tmp_path):
    path = tmp_path / "t.dat"
    write_table(path, ["time", "v(out)"], [np.arange(5.0), np.arange(5.0) * 2])
    table = measure.read_table(path, ["time", "v(out)"])
    assert table["v(out)"][3] == 6.0


@pytest.mark.parametrize("text", [
    "time v(out)\n0 1\n1 x\n2 3\n",
    "time v(out)\n0 1\n1 2 3\n2 3\n",
    "time v(out)\n0 1\n1 nan\n2 3\n",
    "time v(out)\n",
])
def test_read_table_refuses_garbled_tables(tmp_path, text):
    path = tmp_path / "t.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_read_table_refuses_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "none.dat")
    path = tmp_path / "t.dat"
    write_table(path, ["time", "v(a)"], [np.arange(5.0), np.arange(5.0)])
    with pytest.raises(MeasureError):
        measure.read_table(path, ["v(out)"])


def test_pulse_response_finds_amplitude_and_peaking():
    time = np.arange(0, 8e-6, 5e-9)
    value = crrc4(time, 2e-6, 0.1, 250e-9, 1.1)
    base, amplitude, peaking = measure.pulse_response(time, value, 2e-6)
    assert base == pytest.approx(1.1, abs=1e-9)
    assert amplitude == pytest.approx(0.1, rel=1e-3)
    assert peaking == pytest.approx(1e-6, rel=5e-3)


def test_pulse_response_refuses_a_positive_pulse():
    time = np.arange(0, 8e-6, 5e-9)
    value = 2 * 1.1 - crrc4(time, 2e-6, 0.1, 250e-9, 1.1)
    with pytest.raises(MeasureError):
        measure.pulse_response(time, value, 2e-6)


def test_undershoot_is_measured_and_never_negative():
    time = np.arange(0, 20e-6, 5e-9)
    value = crrc4(time, 2e-6, 0.5, 250e-9, 1.0)
    value = value + 0.01 * np.exp(-((time - 14e-6) / 1e-6) ** 2)
    assert measure.undershoot_pct(time, value, 1.0, 0.5, 4e-6, 20e-6) == pytest.approx(2.0, rel=1e-3)
    assert measure.undershoot_pct(time, 1.0 - 0.001 + 0 * time, 1.0, 0.5, 4e-6, 20e-6) == 0.0


def test_inl_of_a_line_and_of_a_bow():
    charges = np.array([1, 2, 5, 10, 20, 30, 40, 50.0])
    assert measure.inl_pct(charges, 0.01 * charges) == pytest.approx(0, abs=1e-9)
    bowed = 0.01 * charges - 2e-6 * charges ** 2
    slope, intercept = np.polyfit(charges, bowed, 1)
    expected = np.max(np.abs(bowed - (slope * charges + intercept))) / (slope * 50 + intercept) * 100
    assert measure.inl_pct(charges, bowed) == pytest.approx(expected, rel=1e-9)
    assert 0.1 < expected < 1


def test_inl_needs_two_charges():
    with pytest.raises(MeasureError):
        measure.inl_pct([10], [0.1])


def test_fit_line_slope_and_sign():
    assert measure.fit_line([1, 2, 4, 8], [10, 20, 40, 80])[0] == pytest.approx(10)
    assert measure.fit_line([1, 2, 4, 8], [-10, -20, -40, -80])[0] == pytest.approx(-10)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0], [-3.0, 2.0, 1.0]])
def test_worst_keeps_the_largest_magnitude_in_any_order(values):
    assert measure.worst(values) == -3.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([])


def test_rising_edges_of_a_square_wave():
    time = np.linspace(0, 9, 901)
    value = np.where((time % 4) < 2, 0.0, 1.8)
    edges = measure.rising_edges(time, value, 0.9)
    assert edges == pytest.approx([2.0, 6.0], abs=0.02)


def two_pole_loop(frequency, gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 2000)
    loop = two_pole_loop(frequency, 1000, 1e3, 1e6)
    margin, crossing = measure.phase_margin(frequency, loop)
    magnitude = np.abs(two_pole_loop(np.array([crossing]), 1000, 1e3, 1e6))[0]
    assert magnitude == pytest.approx(1, rel=1e-3)
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    assert margin == pytest.approx(expected, abs=0.1)
    assert 45 < margin < 60


def test_phase_margin_fails_without_a_crossing():
    frequency = np.logspace(0, 3, 100)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, 1000 + 0 * frequency)


def test_middlebrook_recovers_the_loop_gain_under_loading():
    loop = np.array([100 + 0j, 3 - 4j, 0.2j])
    ratio = 0.3 + 0.1j
    voltage = (loop + 1) * (1 + ratio) - 1
    current = (loop + 1) * (1 + 1 / ratio) - 1
    assert measure.middlebrook(voltage, current) == pytest.approx(loop)


def test_phase_margin_refuses_a_phase_that_rose():
    frequency = np.logspace(0, 9, 2000)
    s = 2j * np.pi * frequency
    # a loop whose phase climbs by 270 deg before it crosses: no margin to give
    loop = 1000 * (1 + s / (2 * np.pi * 10)) ** 3 / (1 + s / (2 * np.pi * 1e3)) ** 4
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, loop)
