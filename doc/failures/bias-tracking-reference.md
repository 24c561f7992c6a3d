# np_bias: tracking reference for the shaper's amplifiers

The amplifiers' gain-bandwidth must follow 1/(R C) of the shaper. The tracking reference is a beta multiplier of nfet_01v8_lvt devices in weak inversion (0.25 uA a square, K = 8) on a res_high_po, whose current goes as n UT ln(K)/R; the amplifiers' weak-inversion pairs then keep gm near ln(K)/R.

With VBN from this reference alone the OTA's gain-bandwidth (np_bias with np_ota, plain ngspice, loaded by 20 kohm and 2 pF) was x0.772 at ss_cold, x1.288 at ss_hot and x1.282 at ff_hot, where the passives need x0.808 and x1.30: the pair leaves weak inversion a little when cold. VBN now takes 6.7 uA from the tracking reference and 3.3 uA from the CSA's reference, which gave x0.807, x1.184 and x1.204. The passives' and the transistors' peaking times are compared in shaper-amplifier-bandwidth.md.

The first draft fed the mirror's diode from a pfet of W = 2, L = 4, which needed 1.55 V of Vsg at 5 uA and put xtn2 in triode; the mirror is now W = 4, L = 2 at 2.5 uA.

Both references start from 1 us and 1 ms supply ramps with their real loads (startup bench: the shaper's VREF and VBN filters, the CSA's three VBP mirrors): 10.0 and 10.6 uA at tt, 9.0 and 7.9 uA at ss_cold.
