# np_ota: loop-gain peak from the class AB sink path

The reference buffer's loop gain in the loops bench (Middlebrook, tt) falls to
-5.9 dB at 20 MHz and rises again to -4.4 dB near 50 MHz, so its gain margin is
only about 4 dB although its phase margin is 91 deg. At ss_cold the same peak
reaches 0 dB in the block bench's follower (loop broken at INN), whose
crossover search then lands near 145 MHz and prints a meaningless margin.

Cause: the sink path XM8, XM12, XM13, XM9, XM7 idles at about 0.6 uA, so its
two mirror nodes P and SG form a slow, lightly damped pole pair that adds a
second path from X to OUT with ten times XM8's current gain. Raising the sink
ratio to twenty (XM7 twenty fingers of XM9) made the peak cross 0 dB at tt, so
that change was dropped.

Still open. A fix is to run the P and SG mirrors at 2 to 3 uA (a lower XM8
copy ratio with a larger XMB) or to return a small capacitor from SG to OUT,
and to add a gain-margin figure to the loop benches.

Every figure in this note comes from ngspice runs of the schematic netlists (no layout), in the benches it names.
