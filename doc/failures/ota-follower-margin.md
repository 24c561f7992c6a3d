# np_ota: follower phase margin under 60 deg at slow and hot corners

The output stage relies on its class AB sink path (XM8, XM12, XM13, XM9,
XM7) for most of its transconductance. That path idles below 1 uA, so its
two mirror nodes have poles of some tens of MHz, close to the 10 to 17 MHz
crossover of the follower with 10 pF at its output.

A 6 pF Miller capacitor with about 5 kOhm in series gives 64 deg at tt but
57 to 58 deg at ss_cold, ss_hot and ff_hot. A smaller or larger series
resistor (2.7 and 8 kOhm) made the worst corner lower. Still open.

Every figure in this note comes from ngspice runs of the schematic netlists (no layout), in the benches it names.
