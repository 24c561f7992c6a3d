# np_ota: first stage gain limited by the lvt pair

The nfet_01v8_lvt pair gives gm/gds of only 90 to 130 at 15 to 20 uA, with L
from 0.5 to 2 um (halo devices gain little from length). With the mirror
load the first stage reached 37 dB, and the loaded DC gain (45 kOhm divider)
was 65 to 68 dB at tt.

Fix: each pair device carries an nfet_01v8_lvt cascode whose gate (CG)
rides on the tail node through a small diode (XMCD) fed below 1 uA from the
mirror node, so the pair keeps about 0.2 V across it over the input range.
The loaded DC gain was then 81.8 dB at tt (ota bench). Rerun on the present np_ota, the ota bench gives a0_db = 76.9 dB at tt (`make crossings`, whose commands doc/crossings.md lists).

Every figure in this note comes from ngspice runs of the ota bench on the schematic netlists (no layout); all but the rerun come from an earlier np_ota.
