# ENC over 250 e at tt and the hot corners

ENC from the enc bench on the schematic (`signoff sim signoff/newpeak.toml enc --corner CORNER --samples 0`), with the CSA's own reference, the tracking amplifiers and Rpz on res_high_po:

| e rms | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| total | 256.9 | 239.8 | 289.2 | 285.8 |
| CSA | 159.3 | 132.6 | 204.3 | 199.3 |
| Rf | 110.9 | 102.0 | 120.5 | 120.9 |
| leakage | 67.2 | 75.2 | 59.1 | 59.5 |
| first section | 107.2 | 105.5 | 110.8 | 109.7 |
| second section | 87.5 | 91.5 | 81.0 | 82.0 |
| reference buffer | 61.0 | 59.0 | 64.0 | 63.5 |
| differentiator | 25.8 | 25.6 | 26.1 | 26.0 |
| bias | 14.7 | 15.2 | 14.7 | 15.0 |

The row (250 e) is met at ss_cold only. At tt the largest shaper devices are the first section's pair (48 and 47 e, thermal), R1 (45), RB1 (41), the second section's class AB reference XMB (42, through the sink mirror's gain of ten), RA2 (30) and RA1 (29), and the buffer's pair (36 and 35). The shaper gives 155 e at ss_hot against the plan's 60 e at tt.

## Attempts

| attempt | run | result |
|---|---|---|
| bias filters, lower shaper impedances, gain moved into the first section (first cut) | enc, all corners | 252 e at tt, 277 e at ss_cold |
| Sallen-Key capacitors doubled (C2 and C4 60 pF, R1 to R4 re-solved) | enc and pulse, tt | 274 e: first section 135 e, buffer 79 e; the pulse bench found the false operating point of shaper-rpz-false-op.md |
| class AB sink gain of five in np_ota | enc and pulse, tt | 250.4 e (second section 87 to 67 e), but the 50 fC pulse read 18 % more gain than 10 fC |
| both dividers halved (RA1, RB1 5.2 and 2.5 kohm; RA2, RB2 6.1 and 9 kohm) | enc, pulse and loops, tt | 251.3 e (first section 100 e, second 80 e); gain fell 2 % and the loops bench lost its operating point |

None was kept.

## Analysis

The peaking time at the hot corners is 0.79 us against 0.99 us at tt, so every series term there is about 12 % above tt, and kT adds 9 %. At ss_hot everything but the CSA already sums to 205 e, so for 250 e the CSA would have to stay under 143 e. With the CSA at its present 204 e, the rest must stay under 145 e, and the shaper under about 75 e. That takes either the amplifiers' input noise halved (four times the pair current, about 360 uA more over the three amplifiers, beyond the 1.3 mW row at tt) or all shaper impedances divided by four with four times the capacitance (about 400 pF of MIM), and the first attempt above shows that the amplifiers' own noise then rises with their load. The CSA's hot-corner share also calls for a reference law that rises more with heat (bias-csa-reference.md). Within this architecture and the power row the ENC row stays open; the next step is to take current from the CSA at tt into a quieter first section, or more gain ahead of the shaper.
