"""Newpeak channel noise model: ENC of a CR-(RC)^n shaper."""

import math

import numpy as np

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23


def shaper_gain(frequency, tau, order=4):
    """|H(jw)| of a CR-(RC)^n shaper with unity pass gain."""
    wt = 2 * math.pi * np.asarray(frequency) * tau
    return wt / (1 + wt ** 2) ** ((order + 1) / 2)


def peak_factor(order=4):
    """Peak of the CR-(RC)^n step response: n^n e^-n / n!."""
    return order ** order * math.exp(-order) / math.factorial(order)


def integrate_log(frequency, values):
    """Trapezoid integral over a frequency grid, with log spacing allowed."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or values.shape != frequency.shape:
        raise ValueError("need matching frequency and value arrays of two points or more")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise strictly")
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite noise density")
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(frequency)))


def enc_series(frequency, voltage_density_sq, total_capacitance, tau, order=4):
    """ENC in electrons of a series voltage noise density (V^2/Hz) at the input."""
    h = shaper_gain(frequency, tau, order)
    power = integrate_log(frequency, np.asarray(voltage_density_sq) * h ** 2)
    return math.sqrt(power) * total_capacitance / (ELECTRON * peak_factor(order))


def enc_parallel(frequency, current_density_sq, tau, order=4):
    """ENC in electrons of a parallel current noise density (A^2/Hz) at the input."""
    frequency = np.asarray(frequency, dtype=float)
    h = shaper_gain(frequency, tau, order)
    w = 2 * math.pi * frequency
    power = integrate_log(frequency, np.asarray(current_density_sq) * (h / w) ** 2)
    return math.sqrt(power) / (ELECTRON * peak_factor(order))


def enc_white_series(density_sq, total_capacitance, tau, order=4):
    """Closed form of the series white term, for checks: e^2 C^2 F_v / tau."""
    factor = shape_factor_series(order)
    return math.sqrt(density_sq * factor / tau) * total_capacitance / (ELECTRON * peak_factor(order))


def enc_white_parallel(density_sq, tau, order=4):
    """Closed form of the parallel white term, for checks: i^2 F_i tau."""
    factor = shape_factor_parallel(order)
    return math.sqrt(density_sq * factor * tau) / (ELECTRON * peak_factor(order))


def shape_factor_series(order=4):
    """(1/2pi) * integral of x^2/(1+x^2)^(n+1) dx over 0..inf, in units of 1/tau."""
    return _beta_integral(2, order + 1) / (2 * math.pi)


def shape_factor_parallel(order=4):
    """(1/2pi) * integral of 1/(1+x^2)^(n+1) dx over 0..inf, in units of tau."""
    return _beta_integral(0, order + 1) / (2 * math.pi)


def _beta_integral(power, denominator):
    """Integral of x^power / (1+x^2)^denominator over 0..inf."""
    a = (power + 1) / 2
    b = denominator - a
    return 0.5 * math.gamma(a) * math.gamma(b) / math.gamma(a + b)
