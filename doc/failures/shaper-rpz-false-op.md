# Rpz: a second DC solution of the channel

## Symptom
Without the benches' .nodeset lines, the enc bench at tt, the loops bench at ff_hot and, with them, the pulse bench at ss_cold converged to a point with OUT at -0.03 to -0.05 V. Its operating point had PZ1 at 76 V, X at -28 V, CSAO at 2.7 V and VREFB at -0.87 V.

## Cause
The kit's res_xhigh_po body resistance falls with the voltage across it (a voltage coefficient term that reaches zero near 110 V for a body 8.5 um long). The four short Rpz segments of the differentiator therefore admit a solution with about 100 V across them, which the solver finds from some starting points. It is a property of the model, not of a circuit that can be reached from power-up.

## Fix
Rpz is now four res_high_po segments (w = 1 um, l = 191.3 um, 62.5 kohm each), a linear resistor. Rpz*Cd = Rf*Cf holds at tt; both resistor types follow the same res corner. After the change, pulse (tt, ss_cold, ff_hot), enc (tt, ss_hot) and loops (tt, ff_hot) converge to the real point with and without the benches' .nodeset lines (`signoff sim signoff/newpeak.toml BENCH --corner CORNER --samples 0`, schematic).

Rpz's noise is now made by the kit model in .noise, so the enc bench's four noise twins of the former res_xhigh_po segments must go.
