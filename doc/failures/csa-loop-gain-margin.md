# The CSA loop's gain margin

## Symptom
With the shaper of the headroom and area step on CSAO, the CSA's loop kept
72 to 85 deg of phase margin but only 8.4 dB of gain margin at ss_cold with
a 1 pF detector (10.7 dB at tt, 14.6 to 14.9 dB at the hot corners), where
the plan asks every loop for 60 deg and 10 dB (csa_loop, signoff sim per
corner, extracted CSA, Rz 20 kohm, Cc 0.58 pF).

## Cause
The return ratio crosses unity near 21 MHz with 108 deg of phase lag and
then loses 70 deg in a factor of 2.7 in frequency: the fold node's and the
follower's poles lie near 50 to 60 MHz and set the phase crossing at
55 MHz at every corner. Above Cc's zero, 1/(2 pi Rz Cc), the second stage's
gain no longer falls with frequency: the loop's gain there is set by Rz,
not by Cc. A larger Cc (0.75 pF) moved the gain margin by 0.3 dB only
(8.7 dB) while the crossing fell to 19 MHz; Rz at 30 kohm put the crossing
at 35 MHz and left 41 deg and 4.2 dB.

## Fix
Rz at 15 kohm (l = 30 um): the loop's gain above the zero falls by
20 log(20/15) = 2.5 dB, the crossing moves down to 10 to 16 MHz and the
phase crossing stays at 49 to 56 MHz. The gain margin is 11.2 dB at
ss_cold, 13.3 at tt and 16.5 to 16.7 at the hot corners with 1 pF, 20.6
to 26.1 dB with 10 pF; the phase margin is 64.9 deg (ss_hot, 1 pF) or
more. Rz at 12 kohm gave 13.2 dB at ss_cold but 60.8 deg at ss_hot.
The project's row csa_gain_margin (at least 10 dB at both detector
capacitances) judges it; on the former Rz it reads 8.36 dB and fails.

The csa_loop bench holds 20 pF on OUT. Run once on a scratch copy with
0.5 pF on OUT (signoff sim csa_loop, every corner, commit f608845's
netlists), every figure moved by 0.01 deg and 0.01 dB or less: 64.9 deg
(ss_hot, 1 pF) and 11.2 dB (ss_cold, 1 pF) at the least.
