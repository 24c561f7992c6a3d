# np_ota: 8 nV/rtHz not reached within 60 uA

The kit's nfet_01v8_lvt model gives about 7.4 nV/rtHz at 100 kHz for one
device at 15 uA in weak inversion (gm/Id near 25), which is an excess noise
factor near 1.2. The pair alone then gives 10.4 nV/rtHz at 30 uA of tail
current, and 8 nV/rtHz needs about 0.8 mS a side, or more than 60 uA of
tail current alone.

Partial fix: the tail was raised from 30 to 40 uA and the output stage
quiescent current cut to 6 to 8 uA with a class AB sink, keeping the supply
current at 57 uA (tt). The input noise is 10.9 nV/rtHz at tt and 13 nV/rtHz
at 85 C. Still open: meeting 8 nV/rtHz needs a larger current share for
the last Sallen-Key section's amplifier.

Second cut: the cascode gate now takes about 1 uA from its own VBN mirror, and
the supply current is 58.6 uA at tt. The input noise is 11.2 nV/rtHz at tt
(13.2 at ss_hot and ff_hot). The pair gives 9.8 nV/rtHz (6.9 a device) and the
mirror load 4.8; the kit's nfet_01v8_lvt keeps gm/Id near 24 at L from 0.35 to
2 um, so length does not help, and a quieter mirror (lower gm) has no room
below D at ss_cold with VDD at 1.7 V. 8 nV/rtHz stays out of reach within
60 uA.

Every figure in this note comes from ngspice runs of the ota bench on the schematic netlists (no layout). The second cut's input noise was rerun on the present np_ota (noise_nv 11.15 nV/rtHz at tt, 13.2 at ss_hot, 13.1 at ff_hot; `make crossings`); the other figures come from earlier netlists.
