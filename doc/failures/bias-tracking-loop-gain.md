# Bias: tracking reference's loop 9 dB from the critical point

## Symptom
The bias loop bench (bench/bias_loop.spice) opens the tracking reference's loop between xtp1's drain with the xtn1 diode and xtn2's gate. With K = 8 (xtn2 m=16, Rt l=91) the loop gain was -0.349 at low frequency and fell from there, so the loop had no unity crossing and a gain margin of 9.1 dB, under the 10 dB of the bias_gain_margin row (`signoff sim signoff/newpeak.toml bias_loop --corner tt --samples 0`).

## Cause
A beta multiplier's loop is a positive one, with a gain of about 1/(1 + gm Rt) at low frequency. In weak inversion gm Rt is ln K, which gives 0.32 for K = 8. xtn1 at 0.25 uA a square sits near moderate inversion, where its gm falls below I/(n UT), and the measured gain was 0.349.

## Fix
K went to 16 (xtn2 m=32) and Rt to l=118.4, which keeps the current of K = 8 within 0.3 % at every corner (startup bench, slow ramp: 9.90, 7.97, 12.39 and 12.51 uA at tt, ss_cold, ss_hot and ff_hot). The loop's gain margin is now 10.4 dB at ss_cold and 10.7 to 10.9 dB at the other corners. Doubling K again would add about 1.5 dB for another 160 um2 of gate.

The loop cannot ring either way, since its |T| stays under 1 at every frequency. The margin counts because a loop gain of 1 at low frequency leaves the reference with no defined current.
