# CSA: the follower sink and the fold node at 50 fC

## Symptom
The headroom bench (every transistor at rest and after 50 fC, both OUT
loads, extracted core) found np_csa's follower sink xmfs at 44 mV of
Vds - Vdsat after 50 fC at tt, -30 mV at ss_cold and -67 mV at ss_hot; at
ss_hot the fold sink kept 39 mV, the cascode replica's nfet xmprn 41 mV and
the copy that feeds the sink's reference diode, xmsrp, -7 mV at rest.

## Cause
While CSAO falls at 50 fC, Cc draws about 9 uA from the high-impedance node
for some 30 ns. The mirror's copy supplies it, so its diode carries 21 uA
instead of 12 uA, and the mirror's gate mg, which is xmfs's drain, dips by
0.15 V (ss_hot) to 0.23 V (ss_cold, extracted). xmfs took its gate from VBN,
whose diode runs at 5 uA a square: 0.15 to 0.23 V of Vdsat, more than mg
has left. The fold node follows mg down and takes the sink's volts with it.
xmprn had VBN's Vdsat as well, and its drain dips 70 mV on the extracted
core, where the CSAO track runs 53 fF beside the replica's nets. xmsrp, at
1.1 uA in W/L = 1, needed 0.21 V where the sink's gate leaves it 0.20 V.

## Attempts
Each figure is the least Vds - Vdsat of np_csa's devices from the headroom
bench's circuit with the schematic np_csa (a copy of the bench's deck), and
the loop from `signoff sim signoff/newpeak.toml csa_loop --corner C
--samples 0 --schematic`.

| attempt | figure | cause |
|---|---|---|
| a local nfet unit at 0.55 uA a square fed from the VBN mirror, mirror at W/L = 3, follower four times wider | xmpc (cascode) 36 mV at ff_hot | the wider mirror lifts mg and the fold node with it; the replica's current, on VBN's T/R law, drops most on xrpr at ff_hot, so the input's drain sits lowest where the fold node is highest |
| the unit fed from VBP, the follower back to two fingers, the second stage 12 um wide | every device 68 mV or more; phase margin 55.9 deg at ss_cold, 1 pF | the wider mirror moves the fold pole up, Rz's zero no longer sits on it and the crossing rises to 38 MHz; the wider second stage costs 3.6 deg |
| as above, Rz 20 kohm, then 17 kohm | 62.3 deg (ss_hot), then 59.3 deg (ss_hot) with 64.8 at ss_cold | Rz trades ss_cold against ss_hot |
| second stage back to 8 um, Rz 20 kohm, Cc 0.45 to 0.52 pF | 67.7 deg or more; on the extracted core xmfs at ss_cold reaches weak inversion with 114 mV of Vds after 50 fC | the larger Cc draws a larger slewing current and the extraction adds to mg's dip |
| mirror at W/L = 4, follower of six fingers, Cc 0.52 pF, on the drawn core of doc/failures/csa-layout-filter-capacitors.md | csa_loop 63.9 deg at ss_cold, 1 pF (extracted); 58.8 deg there with the shaper's coming Cd of 20 pF (a copy of the csa_loop deck on a scratch np_shaper with XCD halved and XRPZ, XRD doubled) | the drawn core's wiring at hz and cz costs about 3 deg against the schematic at ss_cold |

## Fix
A local nfet unit: a copy of VBP (1.6 uA) into a diode at 0.53 uA a square.
xmfs (12.4 uA) and xmprn (4 uA) copy it and need 60 to 90 mV of Vdsat, and
the replica's drop on xrpr now follows res_high_po, so the cascode keeps its
volts at ff_hot and the input device at ss_cold. The mirror runs at W/L = 4
(Vov near 0.3 V), which lifts mg and shrinks its dip; the follower, six
fingers near weak inversion, brings the fold node back down by its lower
Vgs. Rz is 20 kohm for the mirror's faster pole and Cc 0.58 pF, for the
margin with the shaper's coming Cd. The sink reference's pfet mirror runs at
W/L = 6 (Vdsat 0.09 V). The wider mirror's gm adds about 0.4 e at tt; the
power row holds with the sink's reference resistor trimmed to 119 kohm and
the follower at 12.4 uA (CSA 468.15 uA at tt against 468.17 uA before, power
bench, extracted core).

Headroom bench on the extracted core after the fix, np_csa's least margin
(state): tt xmpc 185 mV (50 fC), ss_cold xm2 130 mV (50 fC), ss_hot xmsrp
76 mV (50 fC), ff_hot xmpc 102 mV (50 fC); in weak inversion the least Vds
is 146 mV (xmin, ss_hot). xmfs keeps 172 mV of Vds in weak inversion at
ss_cold and 212 mV (ss_hot) and 290 mV (tt) over Vdsat after 50 fC
(`signoff sim signoff/newpeak.toml headroom --corner C --samples 0`). The
rows stay missed on np_ota's devices alone.
