# Newpeak

Newpeak is a low-noise charge readout channel for a SKY130 radiation-detector ASIC. A charge-sensitive amplifier (CSA) integrates the detector's charge on a 100 fF feedback capacitor, a CR-(RC)^4 semi-Gaussian shaper forms a pulse whose height is the charge, and a test sequencer fires a charge-injection array so that a production tester can check each die's gain in one burst. Every circuit is hand-written SPICE on the sky130A kit; the sequencer is SystemVerilog.

```
 detector (bench)         np_csa                           np_shaper
 10 pF || 1 nA    IN  +--------------------------+ CSAO +----------------------------+ OUT
 current pulse ---+---| pfet input, folded       |------| Cd || Rpz -> SK1 -> SK2    |---->
                  |   | cascode, 2nd stage       |      | (pole-zero)  K=3.03 K=1.68 |
                  |   | Cf 100 fF || Rf 50 Mohm  |      +----------------------------+
 TEST_STEP -------+---| 15 x 25 fF units + TGs   |               ^ VREF, VBN
                      +--------------------------+
 np_bias: beta multiplier + start-up -> VBP VBPC VBN VBNC VREF
 np_seq (SystemVerilog): clk 2 MHz, rst_n, test_en -> SEL[3:0], one strobe per code
```

Positive charge into IN steps CSAO down by Q/Cf. The shaper is non-inverting, so OUT falls from its baseline (near VREF) by 10 mV/fC at the peak.

## Blocks

| file | block | ports |
|---|---|---|
| netlist/np_bias.spice | bias generator | VDD VSS VBP VBPC VBN VBNC VREF |
| netlist/np_ota.spice | two-stage Miller OTA | VDD VSS INP INN OUT VBN |
| netlist/np_csa.spice | CSA, Cf, Rf with its shield, injection array | VDD VSS IN CSAO TEST_STEP SEL0 SEL1 SEL2 SEL3 VBP VBPC VBN VBNC |
| netlist/np_shaper.spice | CR-(RC)^4 shaper | VDD VSS CSAO OUT VREF VBN |
| netlist/np_channel.spice | the IP's top | VDD VSS IN OUT TEST_STEP SEL0 SEL1 SEL2 SEL3 |
| rtl/np_seq.sv | test sequencer | clk rst_n test_en sel[3:0] busy |

## Results

Figures come from `signoff run signoff/newpeak.toml` as `.ci/run` ran it on a clean clone on 2026-12-22 (schematic netlists with estimated wire loads; no block is drawn yet). Its last line was SIGNOFF OPEN. The worst corner is the one furthest from the limit. Rows marked open are listed with their reasons in `signoff/pending`.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| enc | at most 250 e rms | 252 | 277 (ss_cold) | open |
| gain | 8.5 to 11.5 mV/fC | 9.59 to 9.63 | 8.37 (ss_cold), 11.23 (ss_hot) | open |
| peaking | 0.75 to 1.3 us | 1.08 | 1.40 (ss_cold) | open |
| inl | at most 1 % of full scale | 0.47 | 0.47 (tt) | met |
| inject | at most 5 % | 0.01 | 0.19 (ss_cold) | met |
| power | at most 1.3 mW (tt) | 1.246 | | met |
| function_tt | 8.5 to 11.5 mV/fC (tt) | 9.62 | | met |
| function | 8.5 to 11.5 mV/fC | 9.62 | 8.36 (ss_cold) | open |
| csa_stability | at least 60 deg | 75.8 (1 pF), 84.0 (10 pF) | 63.8 (ss_hot, 1 pF) | met |
| shaper_stability | at least 60 deg | 81.7 | 39.4 (ss_cold) | open |
| startup | 5 to 20 uA | 9.92 | 7.30 (ss_cold), 14.70 (ss_hot) | met |
| gain_mismatch | 8.5 to 11.5 mV/fC, 16 samples | 9.44 to 9.81 in 15 samples | one sample at a false operating point | open |
| inject_mismatch | at most 5 %, 16 samples | 0.08 to 3.9 in 12 samples | four samples stopped in ngspice | open |
| enc_stretch | at most 180 e (tt) | 252 | | stretch, missed |
| undershoot_stretch | at most 3 % | 10.3 | 11.2 (ff_hot) | stretch, missed |
| model_agreement, seq_* | | | | not built yet |

The channel's design technique is a stepped driven shield under the 50 Mohm feedback resistor: each of its 20 segments lies over a well tapped from a divider on CSAO, so the line's body capacitance carries no signal current and the pole-zero network cancels a true exponential (doc/failures/rf-distributed-line.md). The input pfet (2.5 mm, L = 0.18 um, 400 uA) was sized by the sweep in doc/input_sweep.csv and .png (model/input_sweep.py at tt, with a CR-RC^4 weighting of 250 ns, before the shaper's time constant moved to 190 ns).

## Limits of the simulation

The kit's res_xhigh_po body is a behavioural resistor, and ngspice drops its temperature coefficient: one 2.5 Mohm segment (w = 0.35 um, l = 339 um) reads 2.5002 Mohm at -20, 27 and 85 C, where a plain resistor with the kit's coefficients (tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3 /K, tc2 = 2.7e-6 /K^2, from 25 C) reads 2.79, 2.49 and 2.15 Mohm (an operating-point run of both, tt). Rf and the bias and reference filters therefore keep their 25 C value at the cold and hot corners in every bench. Worked by hand, this is what the kit's coefficient would change:

| item | in simulation | with the kit's coefficient | effect on the figures |
|---|---|---|---|
| Rf's parallel noise | the enc bench's noise twin of each segment follows the coefficient | 4kT/R with R = 55.8 Mohm at -20 C and 43.1 Mohm at 85 C | none: the twins already make this noise, so enc is the kit's |
| Rf Cf (CSAO's decay) | 5.0 us at every corner | 5.6 us at -20 C, 4.3 us at 85 C | the decay only; the pulse shape and its peak are set by the shaper |
| pole-zero cancellation | Rpz (res_high_po, whose coefficient ngspice keeps, +0.51e-3 /K) against Rf Cf held at 25 C: Rpz Cd / Rf Cf is 0.977 at -20 C and 1.031 at 85 C | 0.875 at -20 C and 1.196 at 85 C | a slow tail after the peak of about 0.18 times the mismatch, in % of the peak (tau 176 ns over Rf Cf of 5 us, divided by the peak factor 0.195): 2.3 % cold and 3.5 % hot on silicon against 0.4 % and 0.6 % in simulation; gain and peaking time do not move, only the undershoot (stretch) |
| leakage drop across Rf (1 nA) | 50 mV | 56 mV cold, 43 mV hot | CSAO's rest moves by less than 7 mV, inside the CSA's window |
| bias and reference filters | corner frequencies of their 25 C value | x0.90 at -20 C, x1.16 at 85 C | none on levels (no DC current flows); their noise above the corner is set by the capacitor |

The case stays listed in `signoff/pending` as res_xhigh_po_tempco.

## Set-up and use

You need the machine's sky130A kit under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library (ivlng), Icarus Verilog and the `signoff` command. `signoff` is the project's sign-off tool: it runs every bench at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine, two commands do all of the set-up, each installing the Python packages it needs first:

```
make channel      # the channel at the typical corner: gain, peaking time and ENC
make test         # the unit tests of the project's own measurement and model code
```

`bash .ci/run` is what CI runs: it installs the packages, builds everything, runs `make test` and then the whole sign-off, and prints `signoff/pending`. `make signoff` runs `signoff run` on each configuration in `signoff/`. `make sweep` repeats the input-device sweep (doc/input_sweep.csv and .png).

## Benches

Each bench is a plain ngspice deck in `bench/` that instantiates the whole channel with the detector model (10 pF, 1 nA, 5 ns current pulses), the tester's test level of 50 mV through 50 ohm, and a load at OUT. OUT's load range is from the on-chip next stage (0.5 pF) to the tester's pad and probe (20 pF). The decks write waveforms; `bench/post.py` turns them into figures.

| bench | figures |
|---|---|
| enc | ENC from .noise over the peak response to 1 fC, split by block; adds the noise that the kit leaves out (each res_xhigh_po body's 4kT/R with the kit's temperature coefficient, and the leakage's 2qI) |
| pulse | gain and peaking time at both ends of OUT's load range, CSAO step, peak factor, undershoot after 50 fC |
| linearity | eight charges from 1 to 50 fC, INL in % of full scale |
| inject | each single-bit code against an equal external charge n Cu V(TEST_STEP), Cu from a replica at the corner |
| power | supply current and power at rest from a transient |
| channel | the sequencer in Icarus (d_cosim) fires its burst through kit buffers; slope of the four-point gain line against replica charges |
| csa_loop | CSA phase margin with a 1 pF and a 10 pF detector |
| loops | phase margin of the reference buffer and both Sallen-Key sections (Middlebrook's double injection), OUT at 0.5 pF and 20 pF |
| startup | bias reference current after fast and slow supply ramps |
| ota | the OTA alone: gain over its input and output range, bandwidth, noise |
