"""Shaper network values: CR with pole-zero cancellation and two Sallen-Key sections.

The differentiator's node X is no stiff source, so Cd, Rd, R1, R2, C1 and C2
are solved as one third-order network with the first section's gain K1:
its three poles coincide at 1/tau. With Cd, R1 and C1 chosen, Rd, R2 and C2
follow, and so does the network's own gain g against an ideal CR-RC^2 of
gain K1. A long Rd Cd gives g above 1, so the channel's shaper gain K1 g
needs a small K1, and the first amplifier's excess noise gain
1 + Q K1 w0 R1 C1 is divided by g. The second section runs at unity gain
with equal resistors and equal capacitors (Q = 0.5, a double pole at 1/tau).
Values print in the units of netlist/np_shaper.spice; the amplifiers are
ideal, and tau is re-centred on transistor runs.
"""

import argparse
import math
import pathlib

import numpy as np
from scipy.optimize import least_squares

# res_high_po, w = 1 um: R = HEAD + SHEET * l (from a DC run of the kit model at tt)
HEAD_OHM = 380.0
SHEET_OHM_PER_UM = 324.8

# CR-(RC)^4 peak: 4^4 e^-4 / 4!
PEAK_FACTOR = 4 ** 4 * math.exp(-4) / math.factorial(4)


def transfer(values, gain, frequency):
    """V(O1)/V(CSAO) of the CR and first section, by nodal analysis at each frequency."""
    cd, rpz, rd, r1, r2, c1, c2 = values
    result = []
    for f in np.atleast_1d(frequency):
        s = 2j * math.pi * f
        ycd = s * cd + 1 / rpz
        # unknowns X, M1, P1; O1 = gain * P1; CSAO = 1
        matrix = np.array([
            [ycd + 1 / rd + 1 / r1, -1 / r1, 0],
            [-1 / r1, 1 / r1 + 1 / r2 + s * c1, -1 / r2 - s * c1 * gain],
            [0, -1 / r2, 1 / r2 + s * c2],
        ], dtype=complex)
        x, m, p = np.linalg.solve(matrix, np.array([ycd, 0, 0], dtype=complex))
        result.append(gain * p)
    return np.array(result)


def target(tau, tau_f, gain, frequency):
    """Ideal CR-RC^2 after pole-zero cancellation: K tau/tau_f (1+s tau_f)/(1+s tau)^3."""
    s = 2j * math.pi * np.atleast_1d(frequency)
    return gain * tau / tau_f * (1 + s * tau_f) / (1 + s * tau) ** 3


def solve_first(cd, r1, c1, tau, tau_f, gain, guess=(7e3, 9e3, 20e-12, 2.5)):
    """Rd, R2, C2 for three poles at 1/tau, and the network's gain g over the ideal CR-RC^2."""
    frequency = np.logspace(3, 6.5, 60)
    rpz = tau_f / cd

    def residual(x):
        rd, r2, c2, g = np.exp(x)
        error = transfer((cd, rpz, rd, r1, r2, c1, c2), gain, frequency) / (
            g * target(tau, tau_f, gain, frequency)) - 1
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, np.log(guess), xtol=1e-15, ftol=1e-15, gtol=1e-15)
    rd, r2, c2, g = np.exp(fit.x)
    return dict(rpz=rpz, rd=rd, r2=r2, c2=c2, network_gain=g,
                excess=1 + 0.5 * gain * r1 * c1 / tau,
                worst_error=float(np.max(np.abs(residual(fit.x)))))


def fit_network(values, gain, frequency=None):
    """tau and network gain g of a given CR and first section (ideal amplifier).

    The least-squares fit of V(O1)/V(CSAO) to g times the ideal CR-RC^2 of
    gain K1 whose zero is the network's own Rpz Cd: the inverse of
    solve_first, for values read from a netlist.
    """
    cd, rpz = values[0], values[1]
    tau_f = rpz * cd
    frequency = np.logspace(3, 6.5, 60) if frequency is None else frequency
    response = transfer(values, gain, frequency)

    def residual(x):
        tau, g = np.exp(x)
        error = response / (g * target(tau, tau_f, gain, frequency)) - 1
        return np.concatenate([error.real, error.imag])

    # start from the DC gain's g for a tau of a third of the three poles' sum
    guess_tau = (values[2] * cd + values[3] * values[5] + values[4] * values[6]) / 3
    fit = least_squares(residual, np.log([guess_tau, 2.0]), xtol=1e-15, ftol=1e-15,
                        gtol=1e-15)
    tau, g = np.exp(fit.x)
    return dict(tau=tau, tau_f=tau_f, network_gain=g,
                worst_error=float(np.max(np.abs(residual(fit.x)))))


def netlist_design(path=None, amplifier=None):
    """The shaper's design point as its netlist draws it, at the kit's typical R and C.

    Cd, Rpz, Rd, R1, R2, C1, C2 and K1 = 1 + RA1/RB1 are found by their nodes
    in np_shaper_net (CSAO, the node X that Cd joins to CSAO, VREFB, the node
    M1 that C1 joins to O1, P1, O1, N1, VSS), so a re-solved network is read
    as it stands. Returns those values with the fitted tau, the network's gain
    g and the shaper's gain K1 g (the second section at unity gain, its
    amplifier's INN on OUT by np_ota's ports, read from amplifier).
    """
    import netlist as spice  # model/netlist.py, beside this file

    path = pathlib.Path(path or pathlib.Path(__file__).resolve().parent.parent / "netlist"
                        / "np_shaper.spice")
    # np_ota's ports come from its own netlist, beside np_shaper's unless given
    net = spice.Netlist(path, amplifier or path.parent / "np_ota.spice")
    cell = "np_shaper_net"
    differentiated = spice.mim_neighbours(net, cell, "CSAO")
    fed = spice.mim_neighbours(net, cell, "O1")
    if len(set(node.upper() for node in differentiated)) != 1:
        raise spice.NetlistError(f"{cell}: Cd should join CSAO to one node, not {differentiated}")
    x = differentiated[0]
    middles = [node for node in fed if not spice.same(node, "OUT")]
    if len(set(node.upper() for node in middles)) != 1:
        raise spice.NetlistError(f"{cell}: C1 should join O1 to one node, not {middles}")
    m1 = middles[0]
    design = dict(
        cd=spice.capacitors_between(net, cell, "CSAO", x),
        rpz=spice.series_resistance(net, cell, "CSAO", x),
        rd=spice.series_resistance(net, cell, x, "VREFB"),
        r1=spice.series_resistance(net, cell, x, m1),
        r2=spice.series_resistance(net, cell, m1, "P1"),
        c1=spice.capacitors_between(net, cell, m1, "O1"),
        c2=spice.capacitors_between(net, cell, "P1", "VSS"),
        ra1=spice.series_resistance(net, cell, "O1", "N1"),
        rb1=spice.series_resistance(net, cell, "N1", "VREFB"))
    design["k1"] = 1 + design["ra1"] / design["rb1"]
    # the second section: R3 from O1 to M2, R4 on to P2, C3 from M2 to OUT, C4 at P2
    fed_back = [node for node in spice.mim_neighbours(net, cell, "OUT")
                if not spice.same(node, "VSS")]
    if len(set(node.upper() for node in fed_back)) != 1:
        raise spice.NetlistError(f"{cell}: C3 should join OUT to one node, not {fed_back}")
    m2 = fed_back[0]
    design.update(r3=spice.series_resistance(net, cell, "O1", m2),
                  r4=spice.series_resistance(net, cell, m2, "P2"),
                  c3=spice.capacitors_between(net, cell, m2, "OUT"),
                  c4=spice.capacitors_between(net, cell, "P2", "VSS"),
                  nodes={"x": x, "m1": m1, "m2": m2})
    # the second section runs at unity gain: its amplifier's inverting input is OUT
    shaper = net.subckt("np_shaper")
    instances = [element for element in shaper.elements if element.model == cell]
    if len(instances) != 1:
        raise spice.NetlistError(f"np_shaper holds {len(instances)} instances of {cell}, not one")
    ports = dict(zip((port.upper() for port in net.subckt(cell).ports), instances[0].nodes))
    amplifier_ports = [port.upper() for port in net.subckt("np_ota").ports]
    second = [dict(zip(amplifier_ports, element.nodes)) for element in shaper.elements
              if element.model == "np_ota"]
    second = [nodes for nodes in second if spice.same(nodes.get("INP", ""), ports.get("P2", "?"))]
    if len(second) != 1:
        raise spice.NetlistError(f"np_shaper holds {len(second)} amplifiers on P2, not one")
    if not spice.same(second[0].get("INN", ""), ports.get("OUT", "?")):
        raise spice.NetlistError("np_shaper's second section is not at unity gain (its "
                                 "amplifier's INN is not OUT): its gain is not read here")
    values = tuple(design[name] for name in ("cd", "rpz", "rd", "r1", "r2", "c1", "c2"))
    design.update(fit_network(values, design["k1"]))
    design["shaper_gain"] = design["k1"] * design["network_gain"]
    return design


def high_po_length(resistance):
    return (resistance - HEAD_OHM) / SHEET_OHM_PER_UM


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tau", type=float, default=211e-9)
    parser.add_argument("--tau-f", type=float, default=5e-6, help="Rf*Cf")
    parser.add_argument("--gain", type=float, default=2.024, help="K1 of the first section")
    parser.add_argument("--cd", type=float, default=20e-12)
    parser.add_argument("--r1", type=float, default=13.32e3)
    parser.add_argument("--c1", type=float, default=7.5e-12)
    parser.add_argument("--c3", type=float, default=20e-12, help="C3 = C4 of the second section")
    args = parser.parse_args()
    first = solve_first(args.cd, args.r1, args.c1, args.tau, args.tau_f, args.gain)
    print(f"first section (worst relative error of the fit {first['worst_error']:.1e})")
    print(f"  rpz  {first['rpz'] / 1e3:8.3f} kohm   four res_high_po w=1 "
          f"l={high_po_length(first['rpz'] / 4):.2f}")
    for name, value in (("rd", first["rd"]), ("r1", args.r1), ("r2", first["r2"])):
        print(f"  {name:4s} {value / 1e3:8.3f} kohm   res_high_po w=1 l={high_po_length(value):.2f}")
    print(f"  c1   {args.c1 * 1e12:8.3f} pF   c2 {first['c2'] * 1e12:.3f} pF   "
          f"cd {args.cd * 1e12:.3f} pF")
    print(f"  network gain {first['network_gain']:.4f}, K1 x g = "
          f"{args.gain * first['network_gain']:.4f}, excess noise gain {first['excess']:.2f}")
    r = args.tau / args.c3
    print(f"second section, unity gain: r3 = r4 {r / 1e3:.3f} kohm   res_high_po w=1 "
          f"l={high_po_length(r):.2f}, c3 = c4 {args.c3 * 1e12:.3f} pF")
    shaper_gain = args.gain * first["network_gain"]
    print(f"ideal peak: {PEAK_FACTOR * shaper_gain * 10:.3f} mV/fC with Cf = 100 fF, "
          f"at {4 * args.tau * 1e6:.3f} us")


if __name__ == "__main__":
    main()
