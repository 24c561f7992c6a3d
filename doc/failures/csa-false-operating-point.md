# CSA: false operating point

With only IN and CSAO given as .nodeset, the operating point at tt (and later
at ss_cold) came out with IN at -1.27 V, the fold node at VDD, the booster
output at 0 V and the input device off. The res_xhigh_po segments of Rf allow
such solutions, and the regulated cascode has a stable latched state with the
cascode off.

Fix: every bench sets .nodeset on IN, CSAO, the fold node, the cascode gate
and the high-impedance node, at values inside the window at every corner
(0.95, 0.9, 0.35, 0.95 and 1.0 V). The csa_pulse bench prints csao_rest_v so that a
false state shows.

Second cut: the regulated cascode and its latch are gone, and every local
bias (fold sink, node sink, pfet cascode) is a diode fed by a fixed current
from VBP or VBN, so each has one solution. The benches set .nodeset on IN,
CSAO, the fold node (1.0 V) and the high-impedance node (0.75 V). The one
false state that remained in the mismatch samples was in the shaper, not in
the CSA: see csa-shaper-false-op.md.

Later: every .nodeset was removed from the benches. The powerup bench ramps
the supply of the whole channel from 0 V in 1 us and in 1 ms and fails when
OUT or CSAO is not at rest inside its window at the end of the run; csa_pulse
fails when csao_rest_v lies outside 0.5 to 1.5 V.

Every figure in this note comes from ngspice runs of the schematic netlists (no layout), in the benches it names, on earlier netlists of np_csa; they were not rerun.
