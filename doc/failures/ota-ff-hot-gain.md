# np_ota: low gain at ff_hot

At ff_hot the pfet_01v8_lvt threshold falls to about 0.19 V. The output
source XM6 ran in weak inversion with 0.27 V of gate drive, which is also
the drain voltage of the mirror device XM4, whose overdrive was 0.35 V. XM4
left saturation and the loaded DC gain fell to 48 dB.

Partial fix: XM6 and XM8 were narrowed so that XM6's current density is near
XM4's and XM4 was widened to W/L 20. The loaded gain at ff_hot was then 65 dB
(70 dB is the target), and 58 dB at an output of 1.4 V. Rerun on the present
np_ota in the ota bench (a0_db, a0_out_high_db; `make crossings`, whose commands doc/crossings.md lists): 67.5 dB and
58.4 dB at ff_hot, 67.0 dB and 51.6 dB at ff, 1.7 V, 85 C. Still open.

Every figure in this note comes from ngspice runs of the ota bench on the schematic netlists (no layout); the figures before the rerun come from an earlier np_ota.
