"""Newpeak bench measurements: figures from the waveforms that decks write."""

import math

import numpy as np

ELECTRON_FC = 1.602176634e-4


class MeasureError(RuntimeError):
    """A waveform or table that cannot give the figure asked for."""


def read_table(path, columns=None):
    """Read an ngspice wrdata table (wr_singlescale, wr_vecnames) into arrays."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"no table {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"table {path} has no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"table {path} holds a non-finite value")
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    for column in columns or []:
        if column.lower() not in table:
            raise MeasureError(f"table {path} lacks column {column}")
    return table


def span(time, start, stop):
    """Index mask of start <= t <= stop; fails if the window holds too few points."""
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 3:
        raise MeasureError(f"window {start:g} to {stop:g} s holds fewer than 3 points")
    return mask


def average(time, value, start, stop):
    """Time average of value over a window (trapezoid, for uneven steps)."""
    mask = span(time, start, stop)
    t, v = time[mask], value[mask]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def negative_peak(time, value, start, stop):
    """Time and value of the lowest point in a window, refined by a parabola."""
    mask = span(time, start, stop)
    t, v = time[mask], value[mask]
    index = int(np.argmin(v))
    if index in (0, len(v) - 1):
        raise MeasureError(f"lowest point at the window's edge ({t[index]:g} s): no peak inside")
    t0, t1, t2 = t[index - 1:index + 2]
    v0, v1, v2 = v[index - 1:index + 2]
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
    b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
    if a <= 0:
        return float(t1), float(v1)
    vertex = -b / (2 * a)
    if not t0 <= vertex <= t2:
        return float(t1), float(v1)
    c = v1 - a * t1 * t1 - b * t1
    return float(vertex), float(a * vertex * vertex + b * vertex + c)


def pulse_response(time, value, arrival, settle=0.5e-6, window=5e-6):
    """Baseline, amplitude (baseline minus the negative peak) and peaking time."""
    base = average(time, value, arrival - settle, arrival)
    peak_time, peak_value = negative_peak(time, value, arrival, arrival + window)
    amplitude = base - peak_value
    if amplitude <= 0:
        raise MeasureError(f"no negative pulse after {arrival:g} s")
    return base, amplitude, peak_time - arrival


def undershoot_pct(time, value, base, amplitude, start, stop):
    """Largest rise above the baseline after a negative pulse, in % of its amplitude.

    An output that stays below its baseline has no undershoot: the figure is 0.
    """
    mask = span(time, start, stop)
    excursion = float(np.max(value[mask])) - base
    return max(excursion, 0.0) / amplitude * 100


def fit_line(x, y):
    """Least-squares slope and intercept; needs two distinct x values or more."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 2 or np.ptp(x) == 0:
        raise MeasureError("a line needs two or more points at distinct x")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def inl_pct(charges, amplitudes):
    """Integral nonlinearity: largest deviation from the fitted line, in % of full scale.

    Full scale is the fitted amplitude at the largest charge.
    """
    slope, intercept = fit_line(charges, amplitudes)
    charges = np.asarray(charges, dtype=float)
    fitted = slope * charges + intercept
    full_scale = slope * np.max(charges) + intercept
    if full_scale <= 0:
        raise MeasureError("full scale is not positive")
    return float(np.max(np.abs(np.asarray(amplitudes) - fitted)) / full_scale * 100)


def compression_pct(charge_low, amplitude_low, charge_high, amplitude_high):
    """Gain compression from the lower to the higher charge, in %.

    (1 - (A_high / Q_high) / (A_low / Q_low)) x 100: positive when the gain
    falls at the higher charge, negative when it rises.
    """
    if min(charge_low, amplitude_low, charge_high, amplitude_high) <= 0:
        raise MeasureError("compression needs positive charges and amplitudes")
    if charge_high <= charge_low:
        raise MeasureError("compression needs a higher charge above the lower one")
    return (1 - (amplitude_high / charge_high) / (amplitude_low / charge_low)) * 100


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose the worst of")
    return max(values, key=abs)


def rising_edges(time, value, threshold):
    """Times where value crosses threshold upwards, interpolated."""
    above = value > threshold
    indices = np.nonzero(~above[:-1] & above[1:])[0]
    return [float(time[i] + (threshold - value[i]) * (time[i + 1] - time[i])
                  / (value[i + 1] - value[i])) for i in indices]


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection ratios."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def _log_interpolate(frequency, values, index, weight):
    """Frequency and value a fraction weight of the way from point index to the next."""
    log_f = math.log(frequency[index]) + weight * (
        math.log(frequency[index + 1]) - math.log(frequency[index]))
    return math.exp(log_f), values[index] + weight * (values[index + 1] - values[index])


def phase_lag(loop_gain):
    """Phase lag in degrees, unwrapped and referred to a start near 0 deg.

    A negative-feedback loop gain starts near 0 deg; the lag is what it loses
    from there, so 180 deg of lag is the critical point.
    """
    phase = np.unwrap(np.angle(np.asarray(loop_gain, dtype=complex)))
    return -np.degrees(phase - round(phase[0] / (2 * math.pi)) * 2 * math.pi)


def unity_crossings(frequency, loop_gain, wrap_first=False):
    """Every fall of |T| through 1, as (frequency, phase margin in deg), lowest first.

    wrap_first reads the first crossing's margin as the angle between T and -1,
    like the later ones, and drops the check of the low-frequency phase: for a
    loop gain estimated from a replica of the feedback network, whose phase
    where |T| is large is the replica's error and not the loop's. The caller
    then checks the loop's sign another way.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    if frequency.size < 2 or frequency.shape != loop_gain.shape:
        raise MeasureError("a loop gain needs two or more points, one a frequency")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise MeasureError("the loop gain holds a zero or a non-finite value")
    lag = phase_lag(loop_gain)
    log_magnitude = np.log(magnitude)
    found = []
    for index in np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        index = int(index)
        weight = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        crossing, lag_at = _log_interpolate(frequency, lag, index, weight)
        margin = 180 - lag_at
        if not found and not wrap_first and not -180 <= margin <= 180:
            raise MeasureError(f"phase margin of {margin:.0f} deg at {crossing:.4g} Hz: the loop "
                               "gain's phase is not that of a negative-feedback loop")
        # A later crossing may follow a peak whose own phase swing wrapped the
        # lag, so its margin is the angle between T and -1, within +-180 deg.
        margin = (margin + 180) % 360 - 180
        found.append((float(crossing), float(margin)))
    return found


def phase_margin(frequency, loop_gain, wrap_first=False):
    """Least phase margin in degrees over every fall of |T| through 1.

    Returns the margin and the frequency of that crossing. A loop whose gain
    never falls through 1 in the band has no margin to give, and fails.
    wrap_first is as in unity_crossings.
    """
    crossings = unity_crossings(frequency, loop_gain, wrap_first)
    if not crossings:
        raise MeasureError("loop gain never falls through 1 in the band")
    crossing, margin = min(crossings, key=lambda item: item[1])
    return margin, crossing


def critical_crossings(frequency, loop_gain, wrap_first=False):
    """Every crossing of 180 deg of lag (or 540, ...) where |T| is below 1, or that
    lies above the first fall of |T| through 1, as (frequency, gain margin in dB),
    lowest frequency first.

    A crossing above the first fall where |T| has risen past 1 again gives a
    negative margin; one below it, where |T| is still large, is the conditional
    stability of a high-gain loop and is no gain margin.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    unity = unity_crossings(frequency, loop_gain, wrap_first)
    first_fall = unity[0][0] if unity else math.inf
    lag = phase_lag(loop_gain)
    log_magnitude = np.log(np.abs(loop_gain))
    # count turns past the critical point, so that a crossing either way shows
    turns = np.floor((lag - 180) / 360)
    found = []
    for index in np.nonzero(turns[:-1] != turns[1:])[0]:
        index = int(index)
        level = 180 + 360 * max(turns[index], turns[index + 1])
        weight = (level - lag[index]) / (lag[index + 1] - lag[index])
        crossing, log_at = _log_interpolate(frequency, log_magnitude, index, weight)
        if log_at < 0 or crossing > first_fall:
            found.append((float(crossing), float(-20 * log_at / math.log(10))))
    return found


def gain_margin(frequency, loop_gain, wrap_first=False):
    """Least gain margin in dB over every critical crossing (see critical_crossings).

    Returns the margin and the frequency of that crossing. A loop whose phase
    never reaches the critical point in the band fails. wrap_first is as in
    unity_crossings.
    """
    found = critical_crossings(frequency, loop_gain, wrap_first)
    if not found:
        raise MeasureError("the loop gain's phase never reaches 180 deg of lag in the band")
    crossing, margin = min(found, key=lambda item: item[1])
    return margin, crossing
