"""Shaper network values, pulse and noise: active CR-RC, unity Sallen-Key, inverting RC.

The shaper is three amplifiers in a row. The first is an inverting pole-zero
differentiator: Cd || Rpz in series with Rs from CSAO into its virtual
ground, Cfb1 || Rfb1 in its feedback. Rpz Cd = Rf Cf cancels the CSA's
decay, Rs Cd and Rfb1 Cfb1 are the first two poles and G1 = Rfb1 Cd / tau is
its gain. The second is a unity-gain Sallen-Key section with equal R and
equal C (Q = 0.5, two poles). The third is an inverting first-order stage,
Rin3 into its virtual ground and Rfb3 || Cfb3 in its feedback (gain G3, the
fifth pole), which restores the polarity. The channel's pulse is then
CR-(RC)^4 with five coincident poles and a peak of 0.1954 G1 G3 Q / Cf.

Each amplifier is A(s) = 2 pi GBW / s with an input noise density e_n; every
resistor makes 4kT/R. The script solves the network by nodal analysis at
each frequency, computes the pulse from the transfer and prints each
element's ENC at the shaper's output, so that the sizes in
netlist/np_shaper.spice can be checked. Values print in its units.
"""

import argparse
import math

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# res_high_po, w = 1 um: R = HEAD + SHEET * l (from a DC run of the kit model at tt)
HEAD_OHM = 380.0
SHEET_OHM_PER_UM = 324.8

# CR-(RC)^4 peak: 4^4 e^-4 / 4!
PEAK_FACTOR = 4 ** 4 * math.exp(-4) / math.factorial(4)


def values(tau, tau_f, cd, gain1, c_sk, cfb3, gain3):
    """Element values of the network for coincident poles at 1/tau."""
    rpz = tau_f / cd
    # Rs || Rpz times Cd is the input pole
    rs = 1 / (cd / tau - 1 / rpz)
    # gain1 = Rfb1 Rpz Cd / ((Rpz + Rs) tau), Rfb1 Cfb1 = tau
    rfb1 = gain1 * tau * (rpz + rs) / (rpz * cd)
    rfb3 = tau / cfb3
    return dict(rpz=rpz, rs=rs, cd=cd, rfb1=rfb1, cfb1=tau / rfb1, r_sk=tau / c_sk,
                c_sk=c_sk, rin3=rfb3 / gain3, rfb3=rfb3, cfb3=cfb3)


# nodes: 0 CSAO, 1 S (between Cd || Rpz and Rs), 2 VG1, 3 O1, 4 M, 5 P, 6 O2,
# 7 VG3, 8 OUT; the amplifiers' outputs are nodes 3, 6 and 8
NODES = 9


def solve(v, frequency, gbw, load, source):
    """Node voltages for a unit source at each frequency (batched).

    source is ("csao",) for the signal, ("current", a, b) for a unit noise
    current from node a to node b, or ("amp", k) for a unit voltage in series
    with amplifier k's + input.
    """
    s = 2j * math.pi * np.asarray(frequency)
    count = s.size
    y = np.zeros((count, NODES, NODES), dtype=complex)
    rhs = np.zeros((count, NODES), dtype=complex)

    def admit(a, b, value):
        y[:, a, a] += value
        y[:, b, b] += value
        y[:, a, b] -= value
        y[:, b, a] -= value

    admit(0, 1, s * v["cd"] + 1 / v["rpz"])
    admit(1, 2, 1 / v["rs"])
    admit(2, 3, s * v["cfb1"] + 1 / v["rfb1"])
    admit(3, 4, 1 / v["r_sk"])
    admit(4, 5, 1 / v["r_sk"])
    admit(4, 6, s * v["c_sk"])
    y[:, 5, 5] += s * v["c_sk"]
    admit(6, 7, 1 / v["rin3"])
    admit(7, 8, s * v["cfb3"] + 1 / v["rfb3"])
    y[:, 8, 8] += s * load

    # CSAO is driven: its row becomes V(0) = 1 (signal) or 0
    y[:, 0, :] = 0
    y[:, 0, 0] = 1
    if source[0] == "csao":
        rhs[:, 0] = 1
    elif source[0] == "current":
        a, b = source[1], source[2]
        if a != 0:
            rhs[:, a] -= 1
        if b != 0:
            rhs[:, b] += 1

    # each amplifier's output row: V(out) = A (V+ + e - V-), + input at AC ground
    # except the Sallen-Key's, which is node P
    for k, (plus, minus, out) in enumerate(((None, 2, 3), (5, 6, 6), (None, 7, 8))):
        gain = 2 * math.pi * gbw[k] / s if gbw else np.full(count, 1e9)
        y[:, out, :] = 0
        y[:, out, out] = 1 / gain
        y[:, out, minus] += 1
        if plus is not None:
            y[:, out, plus] -= 1
        rhs[:, out] = 1 if source == ("amp", k) else 0
    return np.linalg.solve(y, rhs[:, :, None])[:, :, 0]


def pulse(v, gbw, load, tau_f, dt=1e-9, points=2 ** 16):
    """OUT's response to 1 fC at CSAO (step of -1 fC / Cf decaying with tau_f), Cf = 100 fF."""
    frequency = np.fft.rfftfreq(points, dt)
    frequency[0] = 1e-3
    transfer = solve(v, frequency, gbw, load, ("csao",))[:, 8]
    s = 2j * math.pi * frequency
    csao = -1e-15 / 100e-15 * tau_f / (1 + s * tau_f)
    response = np.fft.irfft(transfer * csao, points) / dt
    time = np.arange(points) * dt
    return time, response


def noise(v, gbw, load, celsius, density):
    """Each element's output noise (V rms) at OUT, 1 kHz to 1 GHz."""
    frequency = np.logspace(3, 9, 1200)
    four_kt = 4 * BOLTZMANN * (celsius + 273.15)
    resistors = {"rpz": (0, 1), "rs": (1, 2), "rfb1": (2, 3), "r1": (3, 4), "r2": (4, 5),
                 "rin3": (6, 7), "rfb3": (7, 8)}
    values_of = {"r1": v["r_sk"], "r2": v["r_sk"]}
    parts = {}
    for name, (a, b) in resistors.items():
        gain = solve(v, frequency, gbw, load, ("current", a, b))[:, 8]
        psd = four_kt / values_of.get(name, v.get(name, 0)) * np.abs(gain) ** 2
        parts[name] = psd
    for k, name in enumerate(("a1", "a2", "a3")):
        gain = solve(v, frequency, gbw, load, ("amp", k))[:, 8]
        parts[name] = density[k] ** 2 * np.abs(gain) ** 2
    return frequency, parts


def integrate(frequency, psd, low=0.0, high=math.inf):
    mask = (frequency >= low) & (frequency <= high)
    f, p = frequency[mask], psd[mask]
    return float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(f)))


def high_po_length(resistance, segments=1):
    return (resistance / segments - HEAD_OHM) / SHEET_OHM_PER_UM


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tau", type=float, default=230e-9)
    parser.add_argument("--tau-f", type=float, default=5e-6, help="Rf*Cf")
    parser.add_argument("--cd", type=float, default=40e-12)
    parser.add_argument("--gain1", type=float, default=2.3)
    parser.add_argument("--gain3", type=float, default=2.226)
    parser.add_argument("--c-sk", type=float, default=30e-12)
    parser.add_argument("--cfb3", type=float, default=20e-12)
    parser.add_argument("--gbw", type=float, nargs=3, default=None,
                        help="the three amplifiers' gain-bandwidths (Hz)")
    parser.add_argument("--load", type=float, default=20e-12, help="OUT's load (F)")
    parser.add_argument("--density", type=float, nargs=3, default=(11e-9, 11e-9, 11e-9),
                        help="the three amplifiers' input noise densities (V/rtHz)")
    parser.add_argument("--celsius", type=float, default=27.0)
    args = parser.parse_args()

    v = values(args.tau, args.tau_f, args.cd, args.gain1, args.c_sk, args.cfb3, args.gain3)
    print("values")
    for name in ("rpz", "rs", "rfb1", "r_sk", "rin3", "rfb3"):
        print(f"  {name:5s} {v[name] / 1e3:9.3f} kohm   res_high_po w=1 l={high_po_length(v[name]):.2f}")
    for name in ("cd", "cfb1", "c_sk", "cfb3"):
        print(f"  {name:5s} {v[name] * 1e12:9.3f} pF")

    time, response = pulse(v, args.gbw, args.load, args.tau_f)
    index = int(np.argmin(response))
    peak = -response[index]
    ideal = PEAK_FACTOR * args.gain1 * args.gain3 * 10e-3
    print(f"pulse: {peak * 1e3:.3f} mV/fC at {time[index] * 1e6:.3f} us "
          f"(ideal CR-(RC)^4 {ideal * 1e3:.3f} mV/fC at {4 * args.tau * 1e6:.3f} us)")
    after = response[index:index + int(20e-6 / (time[1] - time[0]))]
    print(f"  undershoot {max(after.max(), 0) / peak * 100:.2f} % of the peak")

    per_electron = peak * ELECTRON / 1e-15
    frequency, parts = noise(v, args.gbw, args.load, args.celsius, args.density)
    total = sum(integrate(frequency, psd) for psd in parts.values())
    high = sum(integrate(frequency, psd, 2e6) for psd in parts.values())
    densities = ", ".join(f"{value * 1e9:.1f}" for value in args.density)
    print(f"ENC at OUT (amplifiers {densities} nV/rtHz, {args.celsius:.0f} C)")
    for name, psd in parts.items():
        print(f"  {name:5s} {math.sqrt(integrate(frequency, psd)) / per_electron:6.1f} e"
              f"   above 2 MHz {math.sqrt(integrate(frequency, psd, 2e6)) / per_electron:6.1f} e")
    print(f"  total {math.sqrt(total) / per_electron:6.1f} e   above 2 MHz "
          f"{math.sqrt(high) / per_electron:6.1f} e")


if __name__ == "__main__":
    main()
