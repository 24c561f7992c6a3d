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

## Third cut: the network's own gain ahead of the amplifiers

The shaper keeps the specification's topology (passive CR with pole-zero, two Sallen-Key sections, a reference buffer) and is re-solved so that the gain sits ahead of the noisy parts. With Cd at 80 pF and R1 C1 near 0.47 tau, the network of Cd, Rd, R1, R2, C1 and C2 has three coincident poles for a whole family of Rd; a long Rd Cd (2.8 tau) gives the passive network a gain of 2.52 over an ideal CR-RC^2, so the first section needs only K1 = 1.90 and the second runs at unity gain (model/shaper_network.py). The first amplifier's excess noise gain is 1.45 in band and the network's gain divides it; the reference's path to OUT goes as (K1 - 1) K2 = 0.9. Solving for K1 = 5.1 with a unit network gain, as first planned, left only solutions with R1 C1 near tau and an excess noise gain of 3.6 to 4.3, the old first section's 3.4 and more.

Two measured faults of the first cut of this network were fixed:

| fault (run) | cause | fix |
|---|---|---|
| INL 1.21 % at ss_hot, 50 fC 4 % low (linearity) | RB1 (5 kohm) returned 78 uA to VREFB at 50 fC and VREFB sagged 53 to 63 mV; with VREFB ideal in a scratch copy the 50 fC gain loss fell from 3.7 % to 1.0 % | RB1 10 kohm, RA1 9 kohm: INL 0.24 % (ss_cold) and 0.28 % (ss_hot) |
| second section's loop 44 to 60 deg with OUT's capacitor (loops) | the output stage's right-half-plane zero with 25 pF of Miller capacitor | its nulling resistor at 2.3 to 2.6 kohm, a left-half-plane zero near the loaded output pole: 62 deg or more at every corner |

The gain window is the tightest row. The CSA's step alone moves 1.355 times from ss_cold to ss_hot after the CSA's latest change, against the row's 1.353, and the shaper's gain moves about 1.5 % with OUT's load at ss_hot, so the channel's gain cannot sit inside 8.5 to 11.5 mV/fC at both ends with both loads (pulse bench, see the report of the run).

### Figures of the third cut

From `signoff sim signoff/newpeak.toml BENCH --corner CORNER --samples 0` on the schematic shaper with the extracted CSA (e rms; the enc bench runs both loads, 20 pF / 0.5 pF):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| enc_e (worse load) | 199.5 | 179.6 | 238.3 | 231.1 |
| shaper groups together | 37.1 / 38.0 | 36.1 / 37.0 | 38.2 / 39.1 | 37.8 / 38.8 |
| their part above 2 MHz | 12.5 / 15.2 | 11.9 / 14.5 | 12.6 / 15.4 | 13.2 / 16.1 |
| first section (sk1) | 27.3 | 26.5 | 28.3 | 27.9 |
| second section (sk2) | 19.7 / 21.4 | 19.4 / 21.0 | 19.7 / 21.4 | 19.8 / 21.7 |
| reference buffer path | 13.9 | 13.2 | 14.7 | 14.4 |
| differentiator | 7.2 | 7.1 | 7.1 | 7.1 |
| bias (np_bias) | 24.0 | 22.7 | 25.9 | 31.4 |
| least phase margin of the loops, deg | 68.4 | 74.1 | 65.2 | 64.3 |
| least gain margin of the loops, dB | 18.4 | 19.2 | 16.5 | 17.3 |

The shaper's part above 2 MHz stays 0.2 to 1.1 e over 15 e with the on-chip load alone at tt and the hot corners: the second section's own input noise and output stage reach OUT up to its crossing near 2 MHz. The bias group grew from 15 to 24 to 31 e because VREF's diode now runs at a higher current density for its 1.19 to 1.31 V level; its noise reaches OUT below the filter's corner with no differentiation.

OUT's output noise density at 0.5 pF, tt, near the former 63 MHz peak: 71 nV/rtHz before this change, 0.95 nV/rtHz at 60 MHz and 0.83 nV/rtHz at 65 MHz after it (a copy of the enc deck with COUT at 0.5 pF, .noise from 55 to 75 MHz).
