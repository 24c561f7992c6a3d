# np_ota: follower phase margin and the output stage's transconductance

The first output stage relied on its class AB sink path (XM8, XM12, XM13, XM9, XM7) for most of its transconductance. That path idles below 1 uA, so its two mirror nodes have poles of some tens of MHz, close to the 10 to 17 MHz crossover of the follower with 10 pF at its output. A 6 pF Miller capacitor with about 5 kOhm in series gave 64 deg at tt but 57 to 58 deg at ss_cold, ss_hot and ff_hot; 2.7 and 8 kOhm made the worst corner lower.

In the shaper the reference buffer also drives about 4.6 kohm of returns (Rd, both dividers). At 7 uA the output stage's transconductance was 0.16 to 0.19 mS, below the load's 0.2 mS, so the second stage had less than unit gain and the buffer's loop crossed at 2.4 MHz with 37 deg at ss_cold (loops bench).

## Fix

XM6 is three times wider (m = 6) with XM8 unchanged, which moves the class AB balance to 17 uA at rest in XM6 and XM7 at tt (13 uA at ss_cold, 21 to 23 uA hot) and about 0.4 mS of output transconductance. Each amplifier now draws 70 uA at tt. In the ota bench (real np_bias, the shaper's returns in kit R and C, loops opened by double injection) the follower has 104 to 112 deg at 14 to 15 MHz and the second section with the 20 pF pad 77 to 92 deg at the four corners; in the loops bench every shaper loop has 79 deg or more at every corner.

A sink gain of five in place of ten (XM9 two fingers) cut the second section's share of the ENC from 87 to 67 e at tt, but the 50 fC pulse then read 18 % more gain than the 10 fC pulse (pulse bench, tt), so it was not kept.

Figures from `signoff sim signoff/newpeak.toml ota|loops|pulse --corner CORNER --samples 0` on the schematic netlists (no layout).
