# np_bias: tracking reference for the shaper's amplifiers

The amplifiers' gain-bandwidth must follow 1/(R C) of the shaper. The tracking reference is a beta multiplier of nfet_01v8_lvt devices in weak inversion (0.25 uA a square, K = 8 when this note was written, 16 since bias-tracking-loop-gain.md) on a res_high_po, whose current goes as n UT ln(K)/R; the amplifiers' weak-inversion pairs then keep gm near ln(K)/R.

With VBN from this reference alone the OTA's gain-bandwidth (np_bias with np_ota, plain ngspice, loaded by 20 kohm and 2 pF) was x0.772 at ss_cold, x1.288 at ss_hot and x1.282 at ff_hot, where the passives need x0.808 and x1.30: the pair leaves weak inversion a little when cold. VBN now takes 6.7 uA from the tracking reference and 3.3 uA from the CSA's reference, which gave x0.807, x1.184 and x1.204. The passives' and the transistors' peaking times are compared in shaper-amplifier-bandwidth.md.

The first draft fed the mirror's diode from a pfet of W = 2, L = 4, which needed 1.55 V of Vsg at 5 uA and put xtn2 in triode; the mirror is now W = 4, L = 2 at 2.5 uA.

Both references start from 1 us and 1 ms supply ramps with their real loads (startup bench: the shaper's VREF and VBN filters, the CSA's three VBP mirrors): 10.0 and 10.6 uA at tt, 9.0 and 7.9 uA at ss_cold.

## Start-up held off by the CSA reference's share of VBN

The tracking core's start-up first sensed VBN. VBN also takes its third from the CSA's reference, so with the CSA's reference running and the tracking core off, VBN sat at 0.71 V, the start-up's sense device held its pull-up low and the kick stayed off: forced into that state, the core stayed dead for 500 us at tt (ta 18 mV, VREF 0.11 V, 18 uA of supply instead of 31). Supply ramps of 10 us and 1 ms started it, but with little to spare. The start-up now senses a 0.5 uA copy of the core's own current (xtp6 into the diode xtn6), which flows only while the core runs. From the same forced state the core starts within 20 ns at tt, ss and ff, and VREF settles at 1.10 to 1.12 V (`make bias-dead-start`, tests/cases/bias_dead_core.spice, the kit's tt, ss and ff sections); the startup bench gives the same reference currents as before (7.89 to 12.54 uA at the four corners, `signoff sim signoff/newpeak.toml startup --corner CORNER --samples 0`, schematic).

## Weak pull-ups of L = 20 um

Both start-up pull-ups (xcs1, xts1: pfet_01v8, W = 0.42, L = 20) stop ngspice with "Fatal: Pclm is not positive" under the kit's binned ss section (sky130.lib.spice ss), while the continuous models that the sign-off uses accept them. They are now L = 16, which both model sets accept.
