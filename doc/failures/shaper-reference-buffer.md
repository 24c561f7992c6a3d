# The reference buffer and the Sallen-Key sections coupled through VREFB

VREFB, the buffered VREF, returns every shaper resistor. Four arrangements were run with the loops and pulse benches in the first cut:

| arrangement | result |
|---|---|
| Sallen-Key ground capacitors (60 pF) on VREFB | buffer phase margin 24 deg, later -1 deg, at ss_cold |
| those capacitors on VSS | stable, but VREF's noise was shaped with the signal: 357 e from the bias block at tt |
| plus a 6 kohm return of the second section's divider | VREFB moved with OUT; gain fell to 8.7 mV/fC at tt with 11 % undershoot |
| divider at 30 kohm | buffer loop crossed 0 dB again near 95 MHz at ss_hot (class AB peak) |

The capacitors return to VSS, VREF and VBN reach the amplifiers through filters of 10 Mohm with 20 pF and 2.5 Mohm with 40 pF, the second section's divider is 30 kohm and a 3 kohm, 2 pF snubber sits on VREFB.

## Cause of the low margin at ss_cold

The buffer drives Rd, RB1 and RB2, about 4.6 kohm to AC ground, from an output stage of 7 uA whose transconductance (0.16 mS at ss_cold) was below the load's 0.2 mS. The second stage then had less than unit gain, Miller splitting failed, and the loop crossed at 2.4 MHz with 37 to 40 deg at ss_cold. Moving the OTA's cascode gate alone (XMCD) did not help (40.7 deg).

## Fix

np_ota's output source is three times wider (17 uA at rest, output transconductance near 0.4 mS at tt). The buffer's loop now crosses at 14 to 16 MHz with 107 to 111 deg at the four corners; the least margin of any shaper loop is 79 deg (second section with the pad, ff_hot), from `signoff sim signoff/newpeak.toml loops --corner CORNER --samples 0`.

VREFB after 10 fC moves by 2.89 mV (tt), 3.27 mV (ss_cold), 3.00 mV (ss_hot) and 3.02 mV (ff_hot), read from V(VREFB) added to a local copy of the pulse bench. The excursion is a spike of 20 ns at the charge's edge, when Rd takes X's step faster than any loop can follow, and it is below 0.2 mV from 100 ns on; there is no ringing. A 1 kohm, 10 pF snubber gave 2.51, 3.04 and 3.00 mV at tt, ss_hot and ff_hot and cost 14 deg of margin at ff_hot, so it was not kept.

## Still open

The plan's 3 mV is missed by up to 0.27 mV at ss_cold. A return of Rd that takes its fast current locally (a capacitor of about 100 pF on VREFB with a loop that stays stable under it) is the next step.

Every figure in this note comes from ngspice runs of the schematic netlists (no layout).
