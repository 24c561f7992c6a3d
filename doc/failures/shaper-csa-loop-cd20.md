# CSA loop: the lighter load of a 20 pF differentiator

## Symptom
With Cd at 20 pF and the first section at twice its impedance, csa_stability
missed with the 1 pF detector: 58.2 deg at ss_cold and 61.3 deg at tt,
against 64.0 and 68.1 deg with Cd at 40 pF (csa_loop). A 12 kohm and
2.5 pF snubber from CSAO to VSS brought ss_cold to 66.3 deg, but ss_hot
then gave 57.2 deg (1 pF) and 59.3 deg (10 pF), against 69.8 and 65.2 deg
before.

## Cause
Above the CSA loop's crossing the shaper loads CSAO with Cd in series with
X's impedance. At ss_hot and 10 MHz that load was 4.3 kohm at +3.5 deg with
the 40 pF network (XA1's rising output impedance reaches X through
C1 = 15 pF) and 7.1 kohm at -19 deg with 20 pF (own AC deck of np_shaper on
np_bias, CSAO driven at its rest level): the CSA's second stage sees a
lighter, more capacitive load, and its loop crosses higher with less phase.
The 2.5 pF snubber's own corner, 5.3 MHz, lay among the loop's crossings
(4.5 to 12 MHz at ss_hot), and the capacitor that takes X's edge off VREFB
in the middle of Rd (shaper-vrefb-edge.md), split evenly, cost 2.6 deg more.

## Fix
The snubber is 14 kohm with 10 pF (an nfet capacitor, resistive from about
3 MHz), and Rd is split 22 kohm on X's side and 7.75 kohm on VREFB's, with
5 pF between. CSAO then sees 4.9 kohm at -10 deg at 10 MHz (ss_hot).
csa_stability, 1 pF / 10 pF: 68.8 / 76.5 deg (tt), 66.0 / 81.8 (ss_cold),
63.1 / 67.0 (ss_hot), 71.2 / 69.7 (ff_hot). The snubber's resistor gives
0.3 e or less of ENC.

Figures from `signoff sim signoff/newpeak.toml csa_loop --corner CORNER
--samples 0` (extracted CSA, schematic shaper).
