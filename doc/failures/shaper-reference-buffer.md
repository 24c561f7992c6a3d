# The reference buffer and the Sallen-Key sections coupled through VREFB

VREFB, the buffered VREF, returns every shaper resistor. Four arrangements were run with the loops and pulse benches:

| arrangement | result |
|---|---|
| Sallen-Key ground capacitors (60 pF) on VREFB | buffer phase margin 24 deg, later -1 deg, at ss_cold |
| those capacitors on VSS | stable, but VREF's noise was shaped with the signal: 357 e from the bias block at tt |
| plus a 6 kohm return of the second section's divider | VREFB moved with OUT; gain fell to 8.7 mV/fC at tt with 11 % undershoot |
| divider at 30 kohm | buffer loop crossed 0 dB again near 95 MHz at ss_hot (class AB peak) |

Fixes made: the capacitors return to VSS; VREF reaches the buffer and VBN reaches the three amplifiers through filters of 10 Mohm with 20 pF and 2.5 Mohm with 40 pF, which took the bias block's share of the ENC from 109 e to 25 e at tt; the second section's divider is 30 kohm; a 3 kohm and 2 pF snubber on VREFB removes the 95 MHz crossing.

Still open: the buffer's phase margin is 39 deg at ss_cold, where its crossover falls to about 2.5 MHz through the first section's divider (loops, rerun on the present netlists: 39.4 deg at 2.46 MHz, gain margin 2.4 dB at 5.0 MHz).

The loops bench now judges every fall of |T| through 1, with 100 points a decade. At ss_hot the buffer's loop gain rises past 1 again near 60 to 75 MHz (the class AB peak of ota-class-ab-peaking.md) and crosses 180 deg of lag at |T| = 1.07: a second crossing at 74.8 MHz with -15.3 deg and a gain margin of -0.6 dB at 70.4 MHz, where the first crossing (22.6 MHz) keeps 96.6 deg. The first section's loop does the same (-41.5 deg at 72.0 MHz, -4.5 dB), and the second section's keeps 41.4 deg at 71.3 MHz. The peak is one or two sweep points wide, so its figures move with the sweep's density (-32.1 deg for the first section at 40 points a decade). A transient of the pulse bench at ss_hot with 50 ps steps shows no growing ring: after the 10 fC pulse, every 40 to 120 MHz component of VREFB, O1 and OUT decays below 0.02 uV within 1 us. The measured loop gain and the transient disagree at the edge of stability, so the case stays open until the peak is taken out or the loop gain near 70 MHz is measured another way. The same resonance shows in the CSA's loop through its load: csa_loop at ss_hot with the 1 pF detector (`signoff sim signoff/newpeak.toml csa_loop --corner tt,ss_cold,ss_hot,ff_hot --samples 0`) has one sweep point at 70.8 MHz where |CSAO| jumps fourfold and |T| reaches +3.2 dB, which reads as a second crossing with 30.2 deg at 71.2 MHz, while the CSA's own crossing at 20.7 MHz keeps 63.8 deg. The tries are listed in signoff/pending. A buffer designed for this load (more idle current in its class AB sink, or a separate reference for each section) is the next step.

Every figure in this note comes from ngspice runs of the schematic netlists (no layout), in the benches it names. The table's figures come from earlier shaper netlists; the paragraph on ss_hot and the ss_cold margin were rerun on the present ones (`signoff sim signoff/newpeak.toml loops --corner tt,ss_cold,ss_hot,ff_hot --samples 0`).
