# np_ota: the local tail bias's noise on OUT

## Symptom
The tail of W/L 8 a unit needs a gate below VBN (whose W=2 L=1 diode runs
four times denser), so np_ota makes it locally: XMNB copies 2 uA from VBN,
XMPB and XMPT turn it round, and XMTD, one tail finger, is the diode. With
the tail's gates on XMTD directly, ENC at tt with 0.5 pF on OUT was
205.7 e, and the second section's part above 2 MHz 32.0 e; XA2's XMTD alone
gave 14.9 e, its XMNB 7.5 e and its XMT 7.1 e, all above 2 MHz (enc bench,
per-device split).

## Cause
The chain's noise (about 20 nV/rtHz at BT from XMTD alone) moves the tail's
current, which the pair splits equally. Below the mirror's pole XM3 and XM4
cancel it at X; above a few MHz they do not, and the last section passes it
to OUT up to its own output pole. VBN, which the former tail used, arrives
through the shaper's 2.5 Mohm and 40 pF filter.

## Fix
The tail's gates take BT through XRBT (0.93 Mohm, the same body as XRSG)
with XCBT (nfet capacitor, 3 pF) and the tail's own gates, a corner near
40 kHz. XMTD fell to 1.4 e and XRBT gives 0.7 e; ENC at tt went from 204.5
to 203.9 e with the rest unchanged (0.5 pF, enc bench).

Figures from `signoff sim signoff/newpeak.toml enc --corner tt --samples 0`
(extracted CSA, schematic shaper) and the per-device split of its run folder.
