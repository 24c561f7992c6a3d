# OUT without its 51 pF: an RC outside the last loop

## Symptom
COUT (51 pF) was replaced by 1 kohm from the second section's output to OUT
and 5 pF from OUT to VSS, outside the last loop. With 0.5 pF on OUT, ENC at
tt was 205.7 e against 202.9 e before: the shaper's part above 2 MHz rose
from 15.4 to 35.6 e, the 1 kohm gave 15.7 e by itself and XA2's devices
32 e (enc bench). 9 pF more inside the loop gave 204.9 e.

## Cause
The 1 kohm makes kT/C of what OUT holds (5.5 pF, about 16 e), and its
corner with 5 pF, near 30 MHz, lies far above the band where the last
amplifier's own noise reaches OUT (its crossing near 3 MHz up to about
20 MHz, where its nulling resistor and X's capacitance roll off its output
stage): the RC filters little of it. Either the amplifier's output holds
the capacitance, or the RC's corner sits near 3 MHz, which takes 50 pF.

## Fix
OUT holds 20 pF of MIM inside the loop (XCOUT), with no resistor. With the
tail filter of ota-local-tail-noise.md and the second section's nulling
resistor cut from 2.65 to 1.35 kohm (its loop had 91 deg or more), ENC at
tt is 203.4 e (0.5 pF; 203.2 e at 20 pF) and the shaper's part above 2 MHz
18.4 e, 17.7 e of it the second section's. The second section keeps 71 deg or more with both loads at every
corner (loops bench).

Figures from `signoff sim signoff/newpeak.toml enc|loops --corner CORNER
--samples 0` (extracted CSA, schematic shaper).
