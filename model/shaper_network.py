"""Shaper network values: CR with pole-zero cancellation and two Sallen-Key sections.

The differentiator's node X is no stiff source, so Rd, R1, R2, C1 and C2 are
solved as one third-order network whose poles coincide at 1/tau and whose
gain is K times that of an ideal CR-RC. The second section has equal
resistors; its capacitor ratio and resistance are fitted for a double pole
at 1/tau. With --gbw each amplifier is K / (1 + s K / wt); the values in
netlist/np_shaper.spice were solved without it (ideal amplifiers), because
the fit with a finite gain-bandwidth drives R2 towards zero. The amplifiers'
gain-bandwidth tracks 1/(R C), so their delay is a fixed share of the pulse
and tau is re-centred on transistor runs instead. Values print in the units
of netlist/np_shaper.spice.
"""

import argparse
import math

import numpy as np
from scipy.optimize import least_squares

# res_high_po, w = 1 um: R = HEAD + SHEET * l (from a DC run of the kit model at tt)
HEAD_OHM = 380.0
SHEET_OHM_PER_UM = 324.8


def amplifier(s, gain, gbw):
    """Non-inverting amplifier of gain K on an OTA of gain-bandwidth gbw (Hz)."""
    if gbw is None:
        return gain
    return gain / (1 + s * gain / (2 * math.pi * gbw))


def transfer(values, gain, frequency, gbw=None):
    """V(O1)/V(CSAO) of the CR and first section, by nodal analysis at each frequency."""
    cd, rpz, rd, r1, r2, c1, c2 = values
    result = []
    for f in np.atleast_1d(frequency):
        s = 2j * math.pi * f
        k = amplifier(s, gain, gbw)
        ycd = s * cd + 1 / rpz
        # unknowns X, M1, P1; O1 = gain * P1; CSAO = 1
        matrix = np.array([
            [ycd + 1 / rd + 1 / r1, -1 / r1, 0],
            [-1 / r1, 1 / r1 + 1 / r2 + s * c1, -1 / r2 - s * c1 * k],
            [0, -1 / r2, 1 / r2 + s * c2],
        ], dtype=complex)
        rhs = np.array([ycd, 0, 0], dtype=complex)
        x, m, p = np.linalg.solve(matrix, rhs)
        result.append(k * p)
    return np.array(result)


def target(tau, tau_f, gain, frequency):
    """Ideal CR-RC^2 after pole-zero cancellation: K tau/tau_f (1+s tau_f)/(1+s tau)^3."""
    s = 2j * math.pi * np.atleast_1d(frequency)
    return gain * tau / tau_f * (1 + s * tau_f) / (1 + s * tau) ** 3


def solve_first(cd, c2, tau, tau_f, gain, gbw=None):
    frequency = np.logspace(3, 6.5, 60)
    rpz = tau_f / cd

    def residual(x):
        rd, r1, r2, c1 = np.exp(x)
        error = transfer((cd, rpz, rd, r1, r2, c1, c2), gain, frequency, gbw) / target(
            tau, tau_f, gain, frequency) - 1
        return np.concatenate([error.real, error.imag])

    best = None
    for guess in [(13e3, 36e3, 8e3, 10e-12), (13e3, 60e3, 20e3, 5e-12), (20e3, 10e3, 10e3, 3e-12)]:
        fit = least_squares(residual, np.log(guess), xtol=1e-15, ftol=1e-15, gtol=1e-15)
        if best is None or fit.cost < best.cost:
            best = fit
    rd, r1, r2, c1 = np.exp(best.x)
    return dict(rpz=rpz, rd=rd, r1=r1, r2=r2, c1=c1, worst_error=float(np.max(np.abs(
        residual(best.x)))))


def second_transfer(r, c3, c4, gain, frequency, gbw=None):
    """V(OUT)/V(O1) of an equal-resistor Sallen-Key section."""
    result = []
    for f in np.atleast_1d(frequency):
        s = 2j * math.pi * f
        k = amplifier(s, gain, gbw)
        matrix = np.array([[2 / r + s * c3, -1 / r - s * c3 * k],
                           [-1 / r, 1 / r + s * c4]], dtype=complex)
        m, p = np.linalg.solve(matrix, np.array([1 / r, 0], dtype=complex))
        result.append(k * p)
    return np.array(result)


def solve_second(c4, tau, gain, gbw=None):
    """Equal resistors; C3 and R fitted for a double pole at 1/tau."""
    frequency = np.logspace(3, 6.5, 60)
    ideal = gain / (1 + 2j * math.pi * frequency * tau) ** 2
    half = (gain - 1) / 2
    ratio = ((-1 + math.sqrt(1 + 4 * half)) / (2 * half)) ** 2 if half > 0 else 1.0

    def residual(x):
        r, c3 = np.exp(x)
        error = second_transfer(r, c3, c4, gain, frequency, gbw) / ideal - 1
        return np.concatenate([error.real, error.imag])

    guess = (tau / math.sqrt(ratio) / c4, ratio * c4)
    fit = least_squares(residual, np.log(guess), xtol=1e-15, ftol=1e-15, gtol=1e-15)
    r, c3 = np.exp(fit.x)
    return dict(c3=c3, r=r, ratio=c3 / c4, worst_error=float(np.max(np.abs(residual(fit.x)))))


def high_po_length(resistance):
    return (resistance - HEAD_OHM) / SHEET_OHM_PER_UM


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tau", type=float, default=176.3e-9)
    parser.add_argument("--tau-f", type=float, default=5e-6, help="Rf*Cf")
    parser.add_argument("--gain", type=float, default=3.066, help="K of the first section")
    parser.add_argument("--gain2", type=float, default=1.68, help="K of the second section")
    parser.add_argument("--cd", type=float, default=20e-12)
    parser.add_argument("--c2", type=float, default=30e-12)
    parser.add_argument("--c4", type=float, default=30e-12)
    parser.add_argument("--gbw", type=float, default=None, help="OTA gain-bandwidth (Hz)")
    args = parser.parse_args()
    first = solve_first(args.cd, args.c2, args.tau, args.tau_f, args.gain, args.gbw)
    second = solve_second(args.c4, args.tau, args.gain2, args.gbw)
    print(f"first section (worst relative error of the fit {first['worst_error']:.1e})")
    print(f"  rpz  {first['rpz'] / 1e3:8.3f} kohm   four res_high_po w=1 l={high_po_length(first['rpz'] / 4):.2f}")
    for name in ("rd", "r1", "r2"):
        value = first[name]
        print(f"  {name:4s} {value / 1e3:8.3f} kohm   res_high_po w=1 l={high_po_length(value):.2f}")
    print(f"  c1   {first['c1'] * 1e12:8.3f} pF   c2 {args.c2 * 1e12:.3f} pF   cd {args.cd * 1e12:.3f} pF")
    print(f"second section: C3/C4 = {second['ratio']:.4f} "
          f"(worst relative error of the fit {second['worst_error']:.1e})")
    print(f"  r    {second['r'] / 1e3:8.3f} kohm   res_high_po w=1 l={high_po_length(second['r']):.2f}")
    print(f"  c3   {second['c3'] * 1e12:8.3f} pF   c4 {args.c4 * 1e12:.3f} pF")


if __name__ == "__main__":
    main()
