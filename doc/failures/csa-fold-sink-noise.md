# CSA: fold sink noise above the 50 e budget

With the pfet-cascoded input, a 1:1 mirror and every bias gate filtered
(corners 50 to 400 Hz), the enc bench at tt gives enc_csa_e = 136 e, of which
the input device is 96 e thermal and 62 e 1/f. Everything else in the CSA
adds about 74 e against the 50 e budget: the fold sink 58 e (degeneration
resistor 42, device thermal 29, device 1/f 27), the mirror 37 e (copy 20 + 19,
diode 19 + 16), the node sink 19 e, the pfet cascode 14 e, the injection
ground switches 7 e and the filter resistors 6 e.

Cause: the sink carries the whole input current (420 uA), and its noise
current falls only with the voltage it drops. The fold node rests one lvt
Vsg below VDD, which leaves 0.4 V of degeneration plus the saturation
voltage at ss_cold and ss_hot; the resistor alone is then 42 e. A larger
mirror Vov would lower the mirror's share but take the same volts from the
sink, and a wider mirror lowers the fold pole (phase margin at 1 pF falls
to 55 deg at ss_hot with a 4 um wider sink alone).

Open: meeting 50 e needs a sink that does not carry the input current, for
example a complementary input pair whose nfet half is itself a signal
device, or a lower input current than the 400 uA of the sweep.

Every figure in this note comes from ngspice runs of the schematic netlists (no layout), in the benches it names. All of them come from an earlier netlist of np_csa and were not rerun; the enc bench gave enc_csa_e = 153 e at tt on the present netlists (`signoff sim signoff/newpeak.toml enc --corner tt --samples 0`).
