# CSA: DC window lost at the slow and hot corners

The input pfet_01v8 (2.4 mm, L 0.2 um) needs a source-gate voltage of 0.55 V
(ff, 85 C) to 0.88 V (ss, -20 C) at 400 uA, not the 0.30 to 0.58 V that the
plan assumed. IN and CSAO therefore rest at 0.77 V (ss_cold) to 1.31 V
(ff_hot). The pfet cascode load is biased from VBPC, whose 0.84 um diode has
a large overdrive, so the ceiling of the high-impedance node sits only 0.2 to
0.4 V above CSAO's rest. The window of rest - 0.65 V to rest + 0.12 V does not
fit at ss_cold, ss_hot and ff_hot (csa_pulse: margin_50fc_mv -136 and -105 mV
at ss_cold and ss_hot, margin_strobe_mv -46 and -68 mV at ss_hot and ff_hot).

Fixes made: a native booster holds the fold node near 0.3 V, the native
follower's length (0.58 um) sets the buffer's shift near zero, and an hvt
pfet cascode raises the ceiling (ff_hot rest margin from 4 to 51 mV).

Still open: a local low-voltage bias for the pfet load and its cascode (weak
inversion, instead of VBP and VBPC) to gain about 0.2 V at the top, and a lower
fold node at ss to gain at the bottom.

Second cut: the high-impedance node is now the gate of the second stage and
moves only by CSAO/A2, so the window no longer depends on the pulse size.
The fold node is the diode of a 1:1 lvt pfet mirror and the input device is
held at 0.3 V by its own pfet cascode, whose gate comes from a replica fed
by VBN (VBPC is not used). csa_pulse reports the least saturation margin
over the input device, pfet cascode, fold sink, mirror copy, node sink,
second stage and pull-up: 151/151/150 mV (rest/50 fC/strobe) at tt,
83/83/81 at ss_cold, 92/25/91 at ss_hot (fold sink at 50 fC) and 90/90/53
at ff_hot (node sink at the strobe's return). These predate the Rf shield.

Rerun on the present netlists (csa_pulse, `make crossings`, whose commands doc/crossings.md lists):
151/151/144 mV at tt, 83/83/81 at ss_cold, 92/23/59 at ss_hot (fold sink at
50 fC) and 62/62/-6 at ff_hot: the node sink leaves saturation at the
strobe's return at ff_hot. At the crossings, ss, 1.7 V, -20 C with the
passives low gives 102/-34/101 (the second stage at 50 fC, with CSAO resting
at 0.755 V and stepping 11.6 mV/fC), and ff, 1.7 V, 85 C gives 110/110/30. At
ff, 1.9 V, -20 C with the passives high the deck's operating point was the
latched one of csa-shaper-false-op.md (CSAO at 3.79 V), so it gave no
margins. Open: the window at ff_hot and at the slow, cold crossing.

Every figure in this note comes from ngspice runs of the csa_pulse bench on the schematic netlists (no layout); only the rerun figures are from the present netlists.
