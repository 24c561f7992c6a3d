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


def peaked_loop(frequency, first_pole=None, peak=3.0, peak_frequency=50e6, quality=2.0,
                last_poles=60e6):
    """A one-pole loop of 1 MHz crossover plus a resonant path that lifts |T| above 1
    again near peak_frequency, under two more poles: it falls through 1 twice."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    main = 1e3 / (1 + s / (2 * np.pi * 1e3))
    if first_pole:
        main = main / (1 + s / (2 * np.pi * first_pole))
    w0 = 2 * np.pi * peak_frequency
    resonance = peak * (s / (quality * w0)) / (1 + s / (quality * w0) + (s / w0) ** 2)
    return (main + resonance) / (1 + s / (2 * np.pi * last_poles)) ** 2


def exact_crossings(function, frequency):
    """Unity and critical crossings of an analytic loop, found by root search.

    Margins come from the angle of T itself, so they do not depend on how the
    measurement unwraps the sampled phase.
    """
    from scipy.optimize import brentq
    log_f = np.log(frequency)
    loop = function(frequency)
    magnitude = lambda x: math.log(abs(function(np.array([math.exp(x)]))[0]))
    unity = []
    for i in np.nonzero((np.abs(loop[:-1]) >= 1) & (np.abs(loop[1:]) < 1))[0]:
        root = math.exp(brentq(magnitude, log_f[i], log_f[i + 1], xtol=1e-12))
        angle = math.degrees(np.angle(function(np.array([root]))[0]))
        unity.append((root, (180 + angle + 180) % 360 - 180))
    imaginary = lambda x: function(np.array([math.exp(x)]))[0].imag
    critical = []
    for i in np.nonzero(np.sign(loop[:-1].imag) != np.sign(loop[1:].imag))[0]:
        if loop[i].real < 0 and loop[i + 1].real < 0:
            root = math.exp(brentq(imaginary, log_f[i], log_f[i + 1], xtol=1e-12))
            value = abs(function(np.array([root]))[0])
            if value < 1 or (unity and root > unity[0][0]):
                critical.append((root, -20 * math.log10(value)))
    return unity, critical


@pytest.mark.parametrize("options, worst_index", [
    ({}, 1),                                              # the late crossing is the worst
    ({"first_pole": 0.7e6, "peak": 2.0, "last_poles": 300e6}, 0),   # the first one is
])
def test_phase_margin_judges_every_crossing(options, worst_index):
    frequency = np.logspace(0, 9.5, 3000)
    function = lambda f: peaked_loop(f, **options)
    unity, _ = exact_crossings(function, frequency)
    assert len(unity) == 2
    found = measure.unity_crossings(frequency, function(frequency))
    assert [f for f, _ in found] == pytest.approx([f for f, _ in unity], rel=2e-3)
    assert [m for _, m in found] == pytest.approx([m for _, m in unity], abs=0.3)
    margin, crossing = measure.phase_margin(frequency, function(frequency))
    assert margin == pytest.approx(unity[worst_index][1], abs=0.3)
    assert crossing == pytest.approx(unity[worst_index][0], rel=2e-3)
    # the two margins differ by far more than the tolerance, so a pick of the
    # wrong crossing shows
    assert abs(unity[0][1] - unity[1][1]) > 20


def test_the_first_crossing_alone_misses_the_late_one():
    frequency = np.logspace(0, 9.5, 3000)
    loop = peaked_loop(frequency)
    first = measure.unity_crossings(frequency, loop)[0][1]
    assert measure.phase_margin(frequency, loop)[0] < first - 30


def test_gain_margin_of_a_three_pole_loop():
    # 180 deg of lag where atan(x) + atan(x/3) = 90 deg, x = f / 1 MHz: x = sqrt(3);
    # there |T| = 1000 / (1000 sqrt(3) * 2 * sqrt(4/3)) = 1/4
    frequency = np.logspace(0, 9, 2000)
    s = 2j * np.pi * frequency
    loop = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6))
                   * (1 + s / (2 * np.pi * 3e6)))
    margin, crossing = measure.gain_margin(frequency, loop)
    assert crossing == pytest.approx(math.sqrt(3) * 1e6, rel=2e-3)
    assert margin == pytest.approx(20 * math.log10(4), abs=0.05)


@pytest.mark.parametrize("options, worst_index", [
    ({"first_pole": 1.5e6, "last_poles": 150e6}, 1),
    ({"first_pole": 0.7e6, "peak": 2.0, "last_poles": 300e6}, 0),
])
def test_gain_margin_judges_every_critical_crossing(options, worst_index):
    frequency = np.logspace(0, 9.5, 3000)
    function = lambda f: peaked_loop(f, **options)
    _, critical = exact_crossings(function, frequency)
    assert len(critical) == 2
    found = measure.critical_crossings(frequency, function(frequency))
    assert [f for f, _ in found] == pytest.approx([f for f, _ in critical], rel=5e-3)
    assert [m for _, m in found] == pytest.approx([m for _, m in critical], abs=0.05)
    margin, crossing = measure.gain_margin(frequency, function(frequency))
    assert margin == pytest.approx(critical[worst_index][1], abs=0.05)
    assert abs(critical[0][1] - critical[1][1]) > 1


def test_gain_margin_fails_where_the_phase_never_reaches_the_critical_point():
    frequency = np.logspace(0, 9, 2000)
    with pytest.raises(MeasureError):
        measure.gain_margin(frequency, two_pole_loop(frequency, 1000, 1e3, 1e6))


@pytest.mark.parametrize("frequency, loop", [
    (np.array([1.0, 10.0, 5.0]), np.array([10, 1, 0.1], dtype=complex)),
    (np.array([1.0, 10.0, 100.0]), np.array([10, 0, 0.1], dtype=complex)),
    (np.array([1.0, 10.0, 100.0]), np.array([10, np.nan, 0.1], dtype=complex)),
    (np.array([1.0, 10.0]), np.array([10, 1, 0.1], dtype=complex)),
])
def test_margins_refuse_garbled_sweeps(frequency, loop):
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, loop)
    with pytest.raises(MeasureError):
        measure.gain_margin(frequency, loop)


def test_a_peak_past_the_critical_point_gives_negative_margins():
    # the late peak lifts |T| above 1 while the lag passes 180 deg: both the
    # second crossing's phase margin and the gain margin there are negative
    frequency = np.logspace(0, 9.5, 3000)
    function = lambda f: peaked_loop(f, peak=15.0, quality=5.0, last_poles=20e6)
    unity, critical = exact_crossings(function, frequency)
    assert unity[1][1] < 0 and critical[0][1] < 0
    margin, _ = measure.phase_margin(frequency, function(frequency))
    assert margin == pytest.approx(unity[1][1], abs=0.3)
    decibels, crossing = measure.gain_margin(frequency, function(frequency))
    assert decibels == pytest.approx(min(m for _, m in critical), abs=0.05)
    assert decibels < 0


def test_a_critical_crossing_below_the_first_unity_fall_is_no_gain_margin():
    # conditionally stable: 270 deg of lag at high gain, then a lead brings the
    # lag back under 180 deg before |T| falls through 1
    frequency = np.logspace(0, 9, 3000)
    s = 2j * np.pi * frequency
    loop = (1e9 * (1 + s / (2 * np.pi * 1e3)) ** 2 / (1 + s / (2 * np.pi * 10)) ** 3
            / (1 + s / (2 * np.pi * 5e6)) ** 2)
    found = measure.critical_crossings(frequency, loop)
    first_fall = measure.unity_crossings(frequency, loop)[0][0]
    lag = measure.phase_lag(loop)
    assert lag[:np.searchsorted(frequency, first_fall)].max() > 180
    assert all(crossing > first_fall or margin > 0 for crossing, margin in found)


def replica_estimate(loop, error):
    """T as a replica of the feedback network reads it, off by a relative error:
    T_est = T / (1 + T error), which is about -1/error wherever |T| is large."""
    return loop / (1 + loop * error)


@pytest.mark.parametrize("angle", [100, -100])
def test_wrap_first_reads_the_margin_through_a_replica_error(angle):
    frequency = np.logspace(1, 9, 3000)
    loop = two_pole_loop(frequency, 5e4, 20, 30e6)
    estimate = replica_estimate(loop, 3e-4 * np.exp(1j * math.radians(angle)))
    true_margin, true_crossing = measure.phase_margin(frequency, loop)
    margin, crossing = measure.phase_margin(frequency, estimate, wrap_first=True)
    assert margin == pytest.approx(true_margin, abs=0.5)
    assert crossing == pytest.approx(true_crossing, rel=0.01)


def test_wrap_first_still_gives_a_negative_margin():
    # three poles with 200 deg of lag at the crossing: -20 deg either way round
    frequency = np.logspace(1, 9, 3000)
    s = 2j * np.pi * frequency
    loop = 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 2e6)) ** 2)
    plain, _ = measure.phase_margin(frequency, loop)
    wrapped, _ = measure.phase_margin(frequency, loop, wrap_first=True)
    assert plain < 0
    assert wrapped == pytest.approx(plain, abs=0.1)


@pytest.mark.parametrize("a10, a50, expected", [
    (0.1, 0.5, 0.0),              # a straight line
    (0.1, 0.49, 2.0),             # gain 2 % lower at 50 fC: positive
    (0.1, 0.51, -2.0),            # gain 2 % higher at 50 fC: negative
    (0.0981, 0.4725, (1 - 9.45 / 9.81) * 100),
])
def test_compression_between_two_charges(a10, a50, expected):
    assert measure.compression_pct(10, a10, 50, a50) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("arguments", [(10, 0.0, 50, 0.5), (10, 0.1, 50, -0.5),
                                       (50, 0.5, 10, 0.1), (0, 0.1, 50, 0.5)])
def test_compression_refuses_absurd_input(arguments):
    with pytest.raises(MeasureError):
        measure.compression_pct(*arguments)

