# The amplifiers' bandwidth stretches the pulse and widens the gain spread

With K = 3.03 in the first section on an OTA of about 9 MHz gain-bandwidth, the closed loop reaches only about 3.5 times the sections' pole frequency. The sections' Q rises above 0.5: at tt the pulse bench peaks 1.08 us after the charge although 4 tau is 0.76 us, and overshoots its baseline by about 10 % after 50 fC. The effect grows as the passives get faster, so the peak factor moved from about 0.192 at ss_cold to 0.200 at ss_hot (pulse bench, earlier netlist; rerun on the present netlists with `make crossings`, whose commands doc/crossings.md lists: 0.196 at ss_cold, 0.1885 at ss_hot, 0.193 at tt) and adds to the spread that Cf alone gives (x0.873 to x1.154).

Fixes made: tau was cut from 250 to 190 ns so that the peaking time fits at tt, and the first section's gain re-centres the charge gain between ss_cold and the hot corners. A fit of the network to the ideal pulse with a one-pole amplifier model removes the overshoot in the model, but wants R2 near zero, so it was not taken into the netlist without a run at every corner.

Still open: the peaking time at ss_cold is above 1.3 us (pulse, 1.40 us; ff, 1.9 V, -20 C with the passives high 1.41 us). The spread of peaking time between ss_cold and ss_hot (about 1.7) is at the row's own ratio, so tau alone cannot fit both ends; faster amplifiers or predistorted sections are needed.

Every figure in this note comes from ngspice runs of the pulse bench on the schematic netlists (no layout). The peaking times and the rerun peak factors are from the present netlists (`make crossings`); the tt peaking time and overshoot were rerun there too (1.08 us, 10.3 %).
