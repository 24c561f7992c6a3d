# Channel gain spread over the corners at the row's edge

## Symptom
In a clean-clone sign-off run of the third shaper cut on the CSA with its
follower-closed mirror and hot-rising current, the function row missed: the
burst's slope read 8.518 mV/fC at ss_cold and 11.525 mV/fC at ss_hot, a
ratio of 1.353 against the row's 11.5 / 8.5 = 1.353. The pulse bench's gain
read 8.560 to 11.434 mV/fC (ratio 1.335), inside the row.

## Cause
Cf alone moves the gain x0.873 (cap high) to x1.155 (cap low), a ratio of
1.323. The CSA adds about 1.8 % from ss_cold to ss_hot (its step carries a
fast component that part-reaches OUT, doc/failures/csa-hot-current.md), and
the injected charge of each code, measured against a replica unit with no
wiring, reads 0.6 to 3 % low at ss_cold and 0.5 to 1.4 % high at ss_hot
(inject bench), which the burst's slope carries on top. Changing the CSA's
nulling resistor (25, 35 and 45 kohm, with xcc 14 um too) moved CSAO's
early step but not OUT's peak (11.42 to 11.43 mV/fC at ss_hot, 8.61 at
ss_cold, pulse bench), so the spread is not the CSA loop's damping.

## Fix
A fifth of the first section's divider return (RB1) is n-diffusion
(res_generic_nd, 1.7 kohm), which the kit's corners move x0.976 (low, 85 C)
to x1.028 (high, -20 C) against res_high_po's x0.881 to x1.115 (operating
point runs of both types). K1 then falls at the hot, low-R corners and rises
at ss_cold, and K1 = 1.92 re-centres the gain. With 0.85 kohm of diffusion
the burst read 8.582 to 11.468 mV/fC; with 1.7 kohm and K1 1.92 it reads
8.606 (ss_cold) to 11.356 mV/fC (ss_hot), and the pulse bench's gain 8.666
to 11.264 mV/fC (`signoff sim signoff/newpeak.toml channel|pulse --corner
CORNER --samples 0`, extracted CSA, schematic shaper). ENC, INL and the
loops did not move (231.6 e, 0.25 % and 63.1 deg at ss_hot).

The injection's corner error belongs to the drawn units' wiring, which the
next drawing of the core changes; this divider then has room to spare.
