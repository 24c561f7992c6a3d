# VREF: nfet Vgs plus I*R drifts with temperature

## Symptom
VREF made as the Vgs of an nfet_01v8 W=10 L=1 diode at half the reference current plus the drop on a res_high_po resistor spanned 0.905 V to 1.208 V over ss, tt and ff, -20 to 85 C and 1.7 to 1.9 V (plain ngspice, nominal resistors). Its slope was about +1.3 mV/K.

## Cause
The reference current rises by about 0.4%/K, so the I*R term rises with heat. The nfet's Vgs at that density falls by only about 0.4 mV/K. A sum that cancels with the nfet settles near 0.9 V, not 1.1 V. The I*R term also carries the core's spread across the process corners.

## Fix
VREF is now the Vsg of a pfet_01v8 W=4 L=1 diode to VSS, with its body tied to its source, fed with a quarter of the reference (2.5 uA). At this density its Vsg is 1.1 V and falls by about 1.5 mV/K at fixed current. The reference's own rise offsets part of that fall. The pfet's Vsg moves only about 13 mV between ss and ff. The result spans 1.020 V to 1.190 V at the ss and ff crossings of -20 C, 85 C, 1.7 V and 1.9 V.

## Open
With low resistors at -20 C (ss, 1.9 V) VREF reaches 1.208 V, and with high resistors at 85 C (ff, 1.7 V) it falls to 1.003 V. The first case is above the 1.2 V limit. A small I*R term under a wider pfet could flatten the slope further.

Every figure in this note comes from ngspice runs of the schematic netlists (no layout), in the benches it names.

## Second cut
VREF's diode is now fed from the tracking reference (T/R), which rises more with heat than the first reference did. VREF reads 1.110 V at tt, 1.174 V at ss_cold, 1.064 V at ss_hot and 1.037 V at ff_hot (startup and ota benches, `signoff sim signoff/newpeak.toml startup|ota --corner CORNER --samples 0`, schematic). The crossings of the specification's ranges were not run for VREF.
