# Shaper with an active pole-zero differentiator (outside the specification's topology)

An inverting pole-zero differentiator was tried as the first stage: Cd (40 pF) in parallel with Rpz (125 kohm) and in series with Rs (4.8 kohm) from CSAO into an np_ota's virtual ground, Rfb1 (14.4 kohm) with Cfb1 (12.8 pF) in its feedback (gain G1 = 3.0), then a unity-gain Sallen-Key section and an inverting first-order stage (G3 = 1.73) that restored the polarity, five coincident poles at 185 ns. The specification fixes a passive CR followed by two Sallen-Key sections, so the design was dropped and rebuilt in that topology (shaper-noise.md). What it showed carries over.

| run (`signoff sim signoff/newpeak.toml BENCH --corner CORNER --samples 0`, OUT at 20 pF / 0.5 pF) | result |
|---|---|
| enc, tt | 207 to 208 e; shaper groups 39.4 / 40.2 e, 12.4 / 15.0 e above 2 MHz |
| enc, ss_hot | 246 to 249 e; shaper 40.6 to 43.0 / 41.6 to 44.0 e, 14.1 to 19.6 / 17.0 to 22.2 e above 2 MHz |
| loops, tt and ss_hot | 60.5 deg and 9.99 dB at the worst, depending on the last amplifier's Miller capacitor |
| linearity, ss_hot | INL 1.30 % with the last amplifier's Miller capacitor at 38 pF; 0.48 to 0.60 % at 19 to 25 pF |
| power, tt | 1.327 mW with eight bias units in the last amplifier; 1.293 mW with six |

## What it taught

- The Cd current is a step. With Rs in series the current into the virtual ground jumps to dV / Rs (117 uA at 50 fC, ss_hot) at the charge's edge, whatever the network, and the first amplifier's virtual ground moved 128 mV at ss_hot (finite gain-bandwidth and slew). An active CR needs two poles ahead of Cd to start smoothly.
- The last amplifier's Miller capacitor carries C dV/dt of OUT. At 38 pF and 60 uA of tail current the pair was steered to about 90 % at 50 fC (ss_hot) and the gain fell 5 % at 50 fC. Its noise above 2 MHz goes as kT / Cc at a fixed slew, so the last amplifier trades linearity against noise above 2 MHz at a given tail current.
- OUT's noise above the last loop's crossing is kT/C of what OUT holds (shaper-output-kt-c.md) and the class AB sink of the first np_ota put its bias chain's noise on OUT (ota-class-ab-noise.md). Both fixes stayed in the final design.

Every figure here is from ngspice runs of the schematic shaper on the extracted CSA, at the commits 04596be and 2465cbd of this design's history.
