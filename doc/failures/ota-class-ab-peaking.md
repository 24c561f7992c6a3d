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
copy ratio with a larger XMB) or to return a small capacitor from SG to OUT.

The loops bench now prints the gain margin. Rerun on the present netlists
(`signoff sim signoff/newpeak.toml loops --corner tt,ss_cold,ss_hot,ff_hot --samples 0`), the reference
buffer's margin is 0.6 dB at 59 MHz at tt (|T| stays within 1.4 dB of unity
from 16 to 63 MHz), 2.4 dB at ss_cold, 3.0 dB at ff_hot and -0.6 dB at ss_hot,
where it crosses unity a second time; see shaper-reference-buffer.md. Both
Sallen-Key amplifiers show the same peak (4.0 and 4.1 dB at tt).

Every figure in this note comes from ngspice runs of the schematic netlists (no layout), in the benches it names. The first paragraph's figures come from an earlier shaper netlist (before the snubber); the gain margins were rerun on the present netlists.
