# np_ota: follower phase margin under 60 deg at slow and hot corners

The output stage relies on its class AB sink path (XM8, XM12, XM13, XM9,
XM7) for most of its transconductance. That path idles below 1 uA, so its
two mirror nodes have poles of some tens of MHz, close to the 10 to 17 MHz
crossover of the follower with 10 pF at its output.

A 6 pF Miller capacitor with about 5 kOhm in series gives 64 deg at tt but
57 to 58 deg at ss_cold, ss_hot and ff_hot. A smaller or larger series
resistor (2.7 and 8 kOhm) made the worst corner lower. Still open.

Rerun on the present np_ota (7 pF, ota bench, pm_follower_deg; `make crossings`, whose commands doc/crossings.md lists):
114.7 deg at tt, 102.8 at ss_hot, 96.2 at ff_hot. At ss_cold the bench prints
-84.8 deg, because its crossover search lands on the class AB peak (see
ota-class-ab-peaking.md); that figure is no margin and the case stays open.

Every figure in this note comes from ngspice runs of the ota bench on the schematic netlists (no layout); the first paragraph's figures come from an earlier np_ota and were not rerun.
