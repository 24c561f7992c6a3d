# CSA layout: first DRC run

The first GDS that matched its schematic failed `signoff run
signoff/np_csa.toml --only drc,lvs,pex` with three kinds of error, in both the
KLayout deck and Magic's rules:

| rule | count (KLayout, Magic) | cause |
|---|---|---|
| capm.2b, capm.11 | 4, 12 | the via stack that takes each filter capacitor's top plate down to m3 sat 1.2 um below the cell, 0.95 um from the capacitor's own bottom plate (1.2 and 1.34 um needed) |
| m1.2, m2.2 | 28 and 36, 112 and 192 | on one-finger transistors the gate's via stack sat on the gate pad, 0.11 um from the m1 and m2 patches over the source and drain stripes |
| m1.6 | 24, 72 | once the lower gate pads of one-finger devices were left unjoined, the generator's lone pad (0.29 x 0.23 um) was under the minimum m1 area |

Fix: the stacks under the capacitors moved to 2.2 um below the cells and the
channel's first track with them; the gate stack is lifted 0.45 um above the
gate bar on a short m1 riser; a lone gate pad is widened to 0.4 um. The next
run had no DRC error in either deck.

Every figure here comes from the drawn layout (build/gds/np_csa.gds), not from
a simulation.
