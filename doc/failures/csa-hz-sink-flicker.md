# CSA: flicker noise of a small sink at the high-impedance node

A copy of the VBN diode (nfet 2 um by 1 um, two units, 20 uA, no
degeneration) as the sink of the high-impedance node gave 123 e of 1/f noise
at tt (enc bench, xmhz): its current noise enters the signal path directly
through the 1:1 mirror. Degenerated fingers of the fold sink did not fit,
since their 0.4 V of degeneration and 0.28 V of saturation voltage left no
margin under the second stage's gate (about 0.7 V).

Fix: its own reference (5 uA from VBP into one 4 um by 8 um finger with
0.15 V of degeneration), filtered through 40 MOhm and 11 pF, and four such
fingers with 0.17 V of degeneration as the sink: 13 e thermal, 8 e 1/f, and
0.25 V or more of saturation margin at tt.

Every figure in this note comes from ngspice runs of the schematic netlists (no layout), in the benches it names. All of them come from earlier netlists of np_csa and were not rerun.
