# np_ota: pair cascodes in triode at ss_cold

## Symptom
With VREF at 1.18 V and VDD at 1.7 V (ss_cold), the pair's cascodes ran with 0.02 V (XM1C) and 0.11 V (XM2C) across them, and the pair itself with 0.17 V (OTA with np_bias, operating point in plain ngspice).

## Cause
The cascode gate CG sat one Vgs of XMCD (nfet_01v8, W = 0.42, L = 2, 1 uA) above TAIL, 0.93 V. The mirror node D rests at VDD less an lvt pfet's Vsg, 0.92 V at ss_cold, so the cascodes' drains had no room left.

## Fix
XMCD is an nfet_01v8_lvt of W = 0.7, L = 2, which puts CG about 0.78 V above TAIL. At ss_cold the pair keeps 0.09 V (twice its saturation voltage in weak inversion) and the cascodes 0.26 V. The ota bench shows 73 to 81 dB of loop gain at DC in the follower and with the input at VREF - 0.36 V at all four corners.

Figures from plain ngspice operating points and `signoff sim signoff/newpeak.toml ota --corner CORNER --samples 0` (schematic).
