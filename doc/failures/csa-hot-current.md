# CSA: input current at the hot corners, and the step per fC

## The sink's reference was starved

The fold sink copies its reference diode, and that diode took its 5 uA from
a pfet on VBP whose drain sat at the sink's gate, 1.47 to 1.57 V. With VBP's
Vsg near 1.2 V, the copy had 0.23 V at ss_hot (1.7 V), less than its Vdsat,
so it ran in triode. An operating point of the channel at each corner gave
the copy 5.18 uA at tt against 5.70 uA in the VBP diode, and its current rose
only 2.8 % at ss_hot while VBP's rose 10.5 %. The input current was therefore
flat from tt to ss_hot (395 and 400 uA), and the input's gm fell from 6.20
to 5.39 mS there, since its gm/Id falls with heat.

## Fix kept: the reference resistor fed from VBN

Most of the reference's current now goes straight into the reference
resistor (xrsr, at about 0.6 V), from a pfet mirror of an nfet on VBN, whose
tracking law goes as T/R. At 0.6 V these copies have a volt of headroom at
1.7 V. One finger of the same mirror still feeds the diode, now a quarter of
a sink finger, only to match its density to the sink's, and 1.6 uA from VBP
(the flatter CSA reference) flattens the fall at ss_cold. The sink's
degeneration went from 1.7 to 1.5 kOhm, so that it keeps 0.6 V at ss_hot
with the larger current and the sink's margin at 50 fC stays positive.

Operating points (channel at rest, schematic np_csa, `ngspice` on the
csa_pulse circuit):

| corner | sink current, uA (before) | input gm, mS (before) | degeneration, V (before) | CSA supply, uA |
|---|---|---|---|---|
| tt | 405.5 (406.2) | 6.18 (6.20) | 0.59 (0.67) | 468 |
| ss_cold | 308.3 (336.6) | 5.54 (6.08) | 0.50 (0.62) | 361 |
| ss_hot | 471.4 (412.3) | 6.19 (5.39) | 0.60 (0.60) | 545 |
| ff_hot | 533.1 (475.5) | 6.91 (6.13) | 0.68 (0.69) | 608 |

ENC from `signoff sim signoff/newpeak.toml enc --corner C --samples 0` on
the extracted core (20 pF pad, the old shaper), then the CSA's share:

| corner | enc_pad_e (before) | enc_csa_pad_e (before) | enc_chip_e |
|---|---|---|---|
| tt | 254.1 (252.7) | 152.1 (150.3) | 473.8 |
| ss_cold | 240.7 (237.1) | 133.1 (126.5) | 486.9 |
| ss_hot | 280.7 (287.1) | 188.4 (198.5) | 433.2 |
| ff_hot | 274.9 (279.5) | 178.9 (186.7) | 439.7 |

At ss_hot the CSA's share falls by 10 e and the total by 6.5 e, less than the
8 to 10 e hoped for. The input device is 163.5 e of the CSA's 188.4 e there,
its 1/f part unchanged by the current. The tt figure rises by 1.4 e because
the sink has 0.59 V of degeneration instead of 0.67 V, and ss_cold by 3.6 e
from the lower current there. The 0.5 pF figures are the shaper's (its
amplifiers' noise at a light load) and move with the CSA's share only.

Margins with the larger current (`signoff sim ... csa_pulse --schematic`):
at ss_hot the sink keeps 41.6 mV at 50 fC (62.3 mV before), the second stage
86.0 mV (107.8 mV), the input device 153 mV (168 mV); at ff_hot the cascode
keeps 35.2 mV and the high-impedance sink 12.3 mV at the strobe's return
(36.9 and 13.9 mV before, the same circuit at the old current).

Loop (`signoff sim ... csa_loop`, extracted core), phase margin at 1 pF and
10 pF: tt 66.9 and 78.8 deg, ss_cold 63.5 and 83.6, ss_hot 62.2 and 70.2,
ff_hot 70.4 and 73.4. The larger gm at ss_hot lifts the 1 pF crossing to
13 MHz, closer to the fold pole.

Attempts that missed (operating points as above):

| attempt | figure | cause |
|---|---|---|
| the VBN share from an nfet of w = 0.42, l = 2.1 | the share rose 5 % at ss_hot and 43 % at ff_hot | a narrow, longer copy does not follow the VBN diode (w = 2, l = 1) across corners |
| that nfet cascoded from VBNC | 57 uA in the sink | VBNC sits below VBN (0.66 against 0.78 V at tt): it leaves the copy 43 mV of Vds |
| the VBN share alone, no VBP share | sink x1.22 at ss_hot, x0.70 at ss_cold | ss_cold would lose 30 % of its current for 2 to 3 e at ss_hot; kept a VBP share |

## The CSA's step per fC at ss_hot

The pulse bench reads CSAO 100 ns after the charge. The step there is not yet
Q/Cf alone: the core adds a fast settling component that decays in about
200 ns, on top of the Rf Cf decay. A transient of the channel (schematic,
20 pF, 10 fC) read at several instants gives, in mV/fC at ss_hot:

| core | 100 ns | 200 ns | 300 ns | 1 us | 2 us | OUT peak |
|---|---|---|---|---|---|---|
| before the follower core | 12.01 | 11.70 | 11.27 | 9.17 | 6.90 | 11.85 |
| follower core | 12.46 | 11.95 | 11.37 | 9.21 | 6.91 | 11.97 |
| this core | 12.48 | 11.90 | 11.35 | 9.21 | 6.91 | 11.96 |

From 1 us on the cores agree within 0.4 %, so neither the open-loop gain
(2e5 at ss_hot, csa_loop) nor the shield divider's loading of CSAO, both of
which would show there, moves the step. The extracted line was not compared. The 4 % rise of csao_mv_fc is the fast component at the
measuring instant. It belongs to the loop's compensation around the follower
core's slower mirror diode: with Rz at 12.5 kOhm instead of 25 kOhm the
reading at 100 ns is 12.70, with the follower's bias doubled 12.41, while
OUT's peak moves by 0.1 % with either. That instant also explains the lower
peak factor, which divides OUT's peak by this reading. The shaper passes part
of the component: with this core OUT's peak is 1.0 % higher at ss_hot, 0.5 %
at tt, 0.4 % at ss_cold and 0.9 % at ff_hot than with the core before the
follower.

What the CSA contributes to the gain at each corner, as OUT's peak with this
core over OUT's peak with the same feedback network, injection array and
shaper around a one-pole amplifier (gain 1e4, 300 MHz; a diagnostic deck,
not a bench): 1.017 at tt, 1.012 at ss_cold, 1.030 at ss_hot and 1.028 at
ff_hot. The reference amplifier's own gain reads about 1.2 % low, so only the
spread between corners is the CSA's. The spread between tt and the hot corners, 1.3 %, adds to Cf's own
x0.873 to x1.155 in the gain window; the shaper's gain resistors have to
centre it.

## Rows with this core

`signoff sim signoff/newpeak.toml BENCH --corner C --samples 0`, extracted
core: gain 8.66 to 11.48 mV/fC (ss_cold 8.664, ss_hot 11.388 to 11.482,
ff_hot 11.387 to 11.477, tt 9.90 to 9.96); peaking 0.786 (ss_hot) to 1.232 us
(ss_cold); INL at most 0.31 % (ss_cold); injection error at most 1.81 %
(ss_cold); CSAO after power-up 0.771 (ss_cold) to 1.283 V (ff_hot); power
1.277 mW at tt. `signoff run signoff/np_csa.toml` passes DRC, LVS and
csa_inject (at most 1.51 %, ss_cold).
