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

Every figure in this note comes from ngspice runs of the schematic netlists (no layout), in the benches it names.
