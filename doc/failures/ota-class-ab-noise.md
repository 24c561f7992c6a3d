# np_ota: the class AB sink's bias chain on the output

In the first cut of the new shaper, with OUT at 0.5 pF, ENC at tt was 364 e and 300 e of it lay above 2 MHz. The per-device split of the band above 2 MHz put the last amplifier's class AB sink chain first: XMB 55 e, XM9 34 e, XM8 24 e, XM13 11 e, XM7 11 e, XM12 9 e. XMB's 10 uA noise current passed through the XM12 diode and the XM13 and XM9 mirrors into XM7, ten times larger, and OUT saw it across about 1/gm of the output stage from the loop's crossing up to the chain's own poles near 100 MHz (22 to 27 nV/rtHz at OUT from 1 to 40 MHz, tt, enc bench with a scratch 0.5 pF load). The same chain's two slow mirror nodes made the loop gain's peak near 60 to 90 MHz (ota-class-ab-peaking.md). A 2 pF capacitor on SG filtered the noise but took the chain's transconductance from the output stage, and every loop fell to 19 to 53 deg (loops, tt).

## Fix

The sink chain is gone. XM7 is a current source biased from a diode (XM9, a third copy of the cascode-gate mirror, about 1.2 uA, XM7 is sixteen or more of its fingers) through 0.93 Mohm, and X drives its gate through 2 pF above about 85 kHz, so the output stage pushes and pulls with no low-current mirror in the signal path and no quiescent cost. XM7's fingers are W = 1.68 um, L = 1 um: at L = 0.5 um their excess noise made XM7 the largest single term above 2 MHz (10.8 e against 3.3 e for XM6, 0.5 pF, tt). With the chain gone the loops bench shows no peak above the crossing (gain margins 30 to 56 dB for the two inner loops at tt and ss_hot), and the supply current fell by the chain's 10 uA an amplifier.

Figures from `signoff sim signoff/newpeak.toml enc|loops --corner tt --samples 0` on the schematic netlists, the 0.5 pF case from a scratch copy of the enc deck.
