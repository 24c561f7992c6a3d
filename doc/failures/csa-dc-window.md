# CSA: DC window lost at the slow and hot corners

The input pfet_01v8 (2.4 mm, L 0.2 um) needs a source-gate voltage of 0.55 V
(ff, 85 C) to 0.88 V (ss, -20 C) at 400 uA, not the 0.30 to 0.58 V that the
plan assumed. IN and CSAO therefore rest at 0.77 V (ss_cold) to 1.31 V
(ff_hot). The pfet cascode load is biased from VBPC, whose 0.84 um diode has
a large overdrive, so the ceiling of the high-impedance node sits only 0.2 to
0.4 V above CSAO's rest. The window of rest - 0.65 V to rest + 0.12 V does not
fit at ss_cold, ss_hot and ff_hot (csa_pulse: margin_50fc_mv -136 and -105 mV
at ss_cold and ss_hot, margin_strobe_mv -46 and -68 mV at ss_hot and ff_hot).

Fixes made: a native booster holds the fold node near 0.3 V, the native
follower's length (0.58 um) sets the buffer's shift near zero, and an hvt
pfet cascode raises the ceiling (ff_hot rest margin from 4 to 51 mV).

Still open: a local low-voltage bias for the pfet load and its cascode (weak
inversion, instead of VBP and VBPC) to gain about 0.2 V at the top, and a lower
fold node at ss to gain at the bottom.
