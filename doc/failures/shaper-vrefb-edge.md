# VREFB's move at the charge's edge

## Symptom
With Cd at 20 pF, Rd doubles to 29.75 kohm and its signal current halves,
but after 10 fC VREFB still moved 2.8 (tt), 2.1 (ss_cold), 3.3 (ss_hot)
and 3.4 mV (ff_hot) against the plan's 3 mV (6.1 to 7.2 mV with Cd at
40 pF).

## Cause
The move is a dip of about 30 ns at the charge's edge: X falls 90 mV in
25 ns (ff_hot) and Rd carries about 3 uA into VREFB above the buffer's
crossing (8 MHz), where XBUF's output is its output stage's 1/gm, about
1.9 kohm, in parallel with the snubber on VREFB: 1.1 kohm.

## Fix
Rd is two resistors with a MIM capacitor from their middle to VSS, so that
X's edge reaches VREFB through a low-pass near 5.5 MHz, far above the
shaper's band. Split evenly with 3 pF the move was 1.7, 1.2, 2.3 and
2.3 mV; the split moved to 22 kohm on X's side and 7.75 kohm on VREFB's,
with 5 pF, to keep the CSA loop's phase (shaper-csa-loop-cd20.md), and the
move is 1.4 (tt), 1.0 (ss_cold), 2.0 (ss_hot) and 1.9 mV (ff_hot).

The move is read from V(VREFB) in a copy of the pulse bench's circuit
(10 fC, 20 pF on OUT, 1 ns step) in the run folder, until the pulse bench
prints it. Channel: extracted CSA, schematic shaper.
