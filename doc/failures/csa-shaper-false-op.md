# Channel: false operating point in the shaper's Rpz

One of the 16 mismatch samples of the pulse bench at tt (seed 8) came out
with OUT at -0.03 V and CSAO at 3.4 V, above VDD. Node X of the shaper sat
at -365 V and VREFB at -1.26 V: the kit's res_xhigh_po body has a
voltage coefficient (bp2 = -0.1228) that turns its resistance negative at
hundreds of volts across a short body (Rpz is 34 um long), and the operating
point solver with signoff's compatibility mode (hs a) found that solution.
Plain ngspice (no compatibility mode) found the correct point for the same
deck. The CSA itself was not latched: its input device was off only because
the loop around Rf followed CSAO.

Fix: every bench that holds the shaper also sets .nodeset on X (1.1 V). The
lasting fix belongs in np_shaper (Rpz in segments, as Rf is, so that no body
sees the whole voltage).

Later: Rpz is four segments and every .nodeset was removed. Without them,
`signoff sim signoff/newpeak.toml pulse --corner tt --samples 16 -j 1` gave
gain_mv_fc of 9.39 to 9.81 mV/fC in 14 samples. Samples 4 and 16 gave no value:
during dynamic gmin stepping the kit's res_xhigh_po body expression in the
fourth Rpz segment overflowed (`2.63e+170, 2 out of range for ^`, in
b.xdut.xshaper.xnet.xrpz4.brbody), and ngspice printed that as an error,
which voids the run. True gmin stepping then found the real operating point
(sample 4: IN 1.061 V, CSAO 1.011 V, OUT 1.125 V; its waveforms give 9.63
mV/fC, sample 16 9.75 mV/fC). The same operating-point deck with the four Rpz
segments as short res_high_po bodies found the same point (OUT within 6 mV)
with no error. The trial voltage, not the solution, overflows the body's voltage
coefficient term (bq2 |V| Efac)^2, so a mend belongs in np_shaper: an Rpz body
without the behavioural expression, or a network whose operating point needs
no gmin stepping.

The same latched point (X near -30 to -430 V, each Rpz segment near 100 V,
CSAO above VDD) is what sample 13 of
`signoff sim signoff/newpeak.toml inject --corner tt --samples 16 -j 1` found
(OUT -0.033 V, CSAO 2.74 V), and what csa_pulse found at ff, 1.9 V, -20 C with
the passives high (CSAO 3.79 V; doc/crossings.md). The powerup bench reaches
the real point at that crossing (CSAO 1.058 V), so the circuit powers up
correctly and only the operating-point solution is latched.

Tried on a copy of the present netlists, not committed: the four Rpz
segments as res_high_po (w = 1, l = 185, 62.5 kohm each). The pulse bench's
16 samples then all gave values (gain 9.39 to 9.85 mV/fC), the inject
bench's 16 samples too (0.08 to 3.38 %), and csa_pulse at the crossing above
found CSAO at 1.042 V with margins of 118/117/60 mV. Rpz then no longer
shares Rf's sheet and temperature coefficient, which the pole-zero
cancellation relies on, so the choice of mend is the shaper's.

The figures of the first paragraphs come from an earlier netlist of the
shaper and were not rerun; the mismatch figures above are from the present
netlists. Every figure in this note comes from ngspice runs of the schematic
netlists (no layout), in the benches it names.
