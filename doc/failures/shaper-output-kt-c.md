# OUT's noise with the on-chip load alone

Above the last loop's crossing the last amplifier's output stage holds OUT through about 1/gm, and the noise current of its devices gives OUT a mean square noise near kT gamma / C, C being what OUT holds. With the on-chip next stage alone (0.5 pF and 0.1 pF of wiring) that is 68 to 83 uV, 42 to 52 e at 10 mV/fC, whatever the amplifier, since the enc bench integrates to 1 GHz and not to the next stage's bandwidth. A series resistor between the amplifier and OUT makes the same kT/C from its own noise (about 52 e at 0.5 pF), so it isolates the loop but cannot quiet OUT.

## Fix

OUT holds an on-chip MIM capacitor (51 pF), so OUT's capacitance runs from 52 to 71 pF over the load range. The push-pull output stage of np_ota (ota-class-ab-noise.md) charges it at no quiescent cost. In the first cut (20 pF on OUT) the shaper's noise above 2 MHz at the 0.5 pF load was 24.6 e (tt); with 40 pF it was 17.8 e and the load's effect on gain fell from 1.3 % to 1.0 %.

Figures from `signoff sim signoff/newpeak.toml enc --corner tt --samples 0` and a scratch copy of the enc deck with COUT at 0.5 pF, schematic shaper, extracted CSA.
