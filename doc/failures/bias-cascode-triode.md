# Bias core: pfet mirror in triode under the VBPC cascode

## Symptom
The first core copied the VBP diode into branch a through a pfet_01v8 W=4 L=1 cascode biased from VBPC. The reference current rose by 18% from 1.7 V to 1.9 V at tt, 27 C (8.17 uA to 9.63 uA, operating point of np_bias in a plain ngspice deck that was not kept).

## Cause
VBPC is the gate of a W=0.84 L=1 diode, so a W=4 L=1 cascode on it leaves the mirror device only Vsg(W=0.84) - Vsg(W=4) of drain-source voltage. At tt, 1.7 V that was 0.17 V against a saturation voltage of 0.25 V. The mirror sat in triode, and its ratio to the VBP diode followed the supply. The beta multiplier roughly doubles any mirror ratio error in its current.

## Fix
The cascodes inside np_bias (xp1c, xp3c) are four W=4 L=1 devices in parallel, which lowers their Vsg and leaves the mirror 0.27 V or more at ss, 1.7 V. The degenerated device went from K=4 to K=8, which makes the current less sensitive to the remaining ratio error. The supply term fell to 3% (9.74 uA to 10.05 uA, tt, 27 C, startup bench: `signoff sim signoff/newpeak.toml startup --corner tt --at vdd=1.7,1.9 --samples 0`).

Note that the consumers' own W=4 L=1 pfet mirrors under a W=4 L=1 cascode on VBPC meet the same limit. With exactly 10 uA in both diodes the interface leaves them 0.27 V at tt, 1.8 V, 27 C, against a saturation voltage near 0.25 V, and less at 1.7 V.

Every figure in this note comes from ngspice runs of the schematic netlists (no layout). The supply term after the fix was rerun in the startup bench on the present np_bias; the figures before the fix come from an earlier netlist and were not rerun.
