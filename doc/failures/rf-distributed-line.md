# Rf's substrate capacitance broke the pole-zero cancellation

With Rf netlisted as 20 series res_xhigh_po segments, the kit's body capacitance of each segment (about 11 fF) spreads along the 50 Mohm line. The line's own RC (about 10 us) is longer than Rf*Cf (5 us), so feedback arrived late. In the pulse bench at tt CSAO had lost only 13 % of its step after 2 us where an exponential of 5 us loses 33 %, the peak factor rose to 0.218 against 0.195, the peaking time to 1.23 us, and OUT overshot its baseline by 5.3 % after 50 fC.

Cause: the pole-zero network (Rpz over Cd) cancels a single exponential, and the distributed line gives none.

Fix: a stepped driven shield. Each segment's substrate terminal (the well under it in layout) is tapped from a 200 kohm res_high_po divider on CSAO at that segment's share of the swing, so the body capacitance carries almost no signal current. The same pulse bench then showed CSAO within 1 % of an exponential of 5 us over 25 us and a peak factor of 0.196. The shield does not lower the line's thermal noise: the enc bench still gives about 115 e for Rf at tt against 76 e for a lumped 50 Mohm, because the shield's taps are AC grounds for the noise currents.

Every figure in this note comes from ngspice runs of the schematic netlists (no layout), in the pulse and enc benches, on the netlists of the time the shield was added; they were not rerun, except Rf's share of the ENC, which the enc bench gives as 112 e at tt on the present netlists (`signoff sim signoff/newpeak.toml enc --corner tt --samples 0`).
