# CSA: nfet cascode noise through the input device's output conductance

The first version of the second cut kept an nfet cascode between the fold
node and the mirror. The 0.18 um input device has an output resistance of
only 2.5 to 3.5 kOhm, comparable to 1/gm of the cascode at 20 uA, so the
cascode's own 1/f noise reached the signal path almost undivided: 106 e at tt
(enc bench, xmncas), larger than every other device but the input.

Fix: a pfet cascode in series with the input device (xmpc, 200 um by 0.5 um,
gate filtered through 40 MOhm and 20 pF). The fold node then sees only high
output resistances, the nfet cascode is no longer needed, the signal current
reaches the mirror undivided, and the pfet cascode adds 14 e (its gate noise
times the input device's 0.4 mS output conductance).

Every figure in this note comes from ngspice runs of the schematic netlists (no layout), in the benches it names. All of them come from earlier netlists of np_csa and were not rerun.
