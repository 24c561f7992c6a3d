# CSA loop gain read through a replica of the drawn feedback network

The csa_loop bench drives a replica of Cf, Rf and Rf's shield beside the CSA and takes the feedback admittance Yf from it, so that T = -V(CSAO) Yf / (I + V(CSAO) Yf) with 1 A into IN. On the schematic the replica is the same network as the CSA's own, and T is exact.

On the extracted core the two networks differ by a few parts in 1e4 (drawn resistor bodies, plate edges and wiring). Where |T| is large, T's estimate is then set by that difference: at tt it read 69.7 dB at 10 Hz against an open-loop gain of 93 dB, and its phase rose through 180 deg below 100 kHz. The first crossing (20.7 MHz, 1 pF) came out with a lag of -258 deg, and post.py refused it as "not a negative-feedback loop" (`signoff sim signoff/newpeak.toml csa_loop --corner tt --samples 0`, extracted CSA).

Fix: the margins of the CSA's loop are read at each fall of |T| through 1 as the angle between T and -1 (measure.phase_margin with wrap_first), where the replica's error is small against 1, and the CSA's sign is checked on V(CSAO)/V(IN) at the lowest frequency instead. The same run then gives 75.7 deg at 20.7 MHz with 1 pF and 82.9 deg at 6.65 MHz with 10 pF, with 14.4 and 23.7 dB of gain margin near 95 MHz. tests/test_measure.py checks the reading through a replica error of 3e-4 at two angles against the exact loop, and tests/test_post.py a known one-pole CSA and a CSA that does not invert.
