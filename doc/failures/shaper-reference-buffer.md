# The reference buffer and the Sallen-Key sections coupled through VREFB

VREFB, the buffered VREF, returns every shaper resistor. Four arrangements were run with the loops and pulse benches:

| arrangement | result |
|---|---|
| Sallen-Key ground capacitors (60 pF) on VREFB | buffer phase margin 24 deg, later -1 deg, at ss_cold |
| those capacitors on VSS | stable, but VREF's noise was shaped with the signal: 357 e from the bias block at tt |
| plus a 6 kohm return of the second section's divider | VREFB moved with OUT; gain fell to 8.7 mV/fC at tt with 11 % undershoot |
| divider at 30 kohm | buffer loop crossed 0 dB again near 95 MHz at ss_hot (class AB peak) |

Fixes made: the capacitors return to VSS; VREF reaches the buffer and VBN reaches the three amplifiers through filters of 10 Mohm with 20 pF and 2.5 Mohm with 40 pF, which took the bias block's share of the ENC from 109 e to 25 e at tt; the second section's divider is 30 kohm; a 3 kohm and 2 pF snubber on VREFB removes the 95 MHz crossing.

Still open: the buffer's phase margin is 39 deg at ss_cold, where its crossover falls to about 2.5 MHz through the first section's divider. The tries are listed in signoff/pending. A buffer designed for this load (more idle current in its class AB sink, or a separate reference for each section) is the next step.

Every figure in this note comes from ngspice runs of the schematic netlists (no layout), in the benches it names.
