# CSA: open-loop gain short with a plain cascode

The 0.2 um input device has an output resistance of only 4 kOhm at 400 uA
(gm/gds about 25). A plain nfet cascode of 0.5 um gives about 140 times that,
so the high-impedance node reached about 0.6 MOhm and the open-loop gain about
3.6e3 against the 5e4 required.

Fix: a regulated cascode. A narrow native nfet senses the fold node and drives
the cascode gate through its own cascode (gate on VBNC), for a booster gain of
about 60. A 0.46 pF MIM on the cascode gate keeps the booster loop below the
fold-node pole. The pfet load side then limited the gain, so the pfet cascode
was widened to keep the load saturated. csa_loop now reads 7.0e4 at tt and
6.2e4 at ss_cold, but 3.1e4 (ss_hot) and 2.5e4 (ff_hot), where the pfet load
sits near the edge of saturation (see csa-dc-window.md).

Second cut: no booster. Two stages, A0 = A1*A2 with the pfet-cascoded input
(fold node at high impedance), a 1:1 mirror into a high-impedance node whose
sink is 4 fingers of 4 um by 8 um, and a common-source stage loaded by the
shaper's 263 kOhm. csa_loop then read A0 = 1.28e5 (tt), 1.37e5 (ss_cold),
7.7e4 (ss_hot) and 8.1e4 (ff_hot). Those figures predate the Rf shield,
whose 200 kohm divider loads CSAO. Rerun on the present netlists (`signoff sim signoff/newpeak.toml csa_loop --corner tt,ss_cold,ss_hot,ff_hot --samples 0`),
csa_loop reads A0 = 5.03e4 (tt), 8.60e4 (ss_cold), 3.39e4 (ss_hot) and
2.83e4 (ff_hot), under the plan's 5e4 at both hot corners. Still open.

Every figure in this note comes from ngspice runs of the schematic netlists (no layout), in the benches it names. Only the last four A0 figures are from the present netlists.
