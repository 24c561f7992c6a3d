# CSA loop: a doublet from the shaper's 80 pF differentiator

## Symptom
With the third shaper cut (Cd 80 pF, Rd 7.4 kohm, R1 3.3 kohm) on the CSA with
its follower-closed mirror, csa_stability missed with the 10 pF detector:
57.3 deg at ss_hot and 53.0 deg at ff_hot (`signoff sim signoff/newpeak.toml
csa_loop --corner CORNER --samples 0`, extracted CSA). With 1 pF the margins
were 80 and 76 deg. The CSA had kept 62 to 70 deg with the former 20 pF Cd.

## Cause
At ff_hot the loop gain was flat near 10 from 300 to 700 kHz, then fell by two
poles to 3 at 1.4 MHz with its phase at -140 deg, and recovered to -90 deg by
10 MHz. CSAO's output impedance, about 1/gm of the second stage, with Cd makes
a pole near 500 kHz, and Cd in series with Rd || R1 (about 2.3 kohm) a zero
near 860 kHz. With the 10 pF detector the loop crosses unity at 2.5 to 3 MHz,
inside that dip. A smaller Miller capacitor (xcc 10, 12 and 13 um square) only
traded the 10 pF margin against the 1 pF one (ss_hot 45 to 74 deg at 1 pF,
59 to 62 deg at 10 pF).

## Fix
The CR and first section's network runs at half its admittance: Cd 40 pF, Rpz,
Rd, R1 and R2 doubled, C1 and C2 halved, so every time constant and gain stays
as solved. Cd's series path is then about 4.6 kohm, near CSAO's own output
impedance, and the doublet closes. csa_stability reads 65.2 deg (ss_hot),
65.7 deg (ff_hot) and 68.1 deg (tt) at the worse detector. ENC moved by less
than 2 e (202.8 e at tt, 231.2 e at ss_hot), and the edge current that CSAO
drives into the network halved. The gain fell about 1.5 %, so K1 went from
1.91 to 1.93 (gain 8.56 to 11.43 mV/fC over the corners), and the buffer's
Miller capacitor from 4.4 to 5.4 pF, since Rd's lighter load on VREFB left its
loop 59.2 deg at ss_hot (now 63.3 deg).

Every figure in this note comes from `signoff sim` runs of the channel benches
at one corner each (extracted CSA, schematic shaper).
