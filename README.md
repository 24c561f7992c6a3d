# Newpeak

Newpeak is a low-noise charge readout channel for a SKY130 radiation-detector ASIC. A charge-sensitive amplifier (CSA) integrates the detector's charge on a 100 fF feedback capacitor, a CR-(RC)^4 semi-Gaussian shaper forms a pulse whose height is the charge, and a test sequencer fires a charge-injection array so that a production tester can check each die's gain in one burst. Every circuit is hand-written SPICE on the sky130A kit; the sequencer is SystemVerilog.

```
 detector (bench)         np_csa                           np_shaper
 10 pF || 1 nA    IN  +--------------------------+ CSAO +----------------------------+ OUT
 current pulse ---+---| pfet input, folded       |------| Cd || Rpz -> SK1 -> SK2    |---->
                  |   | cascode, 2nd stage       |      | (pole-zero)  K=2.02 K=1    |
                  |   | Cf 100 fF || Rf 50 Mohm  |      +----------------------------+
 TEST_STEP -------+---| 15 x 25 fF units + TGs   |               ^ VREF, VBN
                      +--------------------------+
 np_bias: CSA reference (Vgs/R) -> VBP VBPC; tracking reference (T/R) -> VBN VREF; start-up
 np_seq (SystemVerilog): clk 2 MHz, rst_n, test_en -> SEL[3:0], one strobe per code
```

Positive charge into IN steps CSAO down by Q/Cf. The shaper is non-inverting, so OUT falls from its baseline (near VREF) by 10 mV/fC at the peak.

The shaper is a passive CR with pole-zero cancellation (Cd 20 pF, Rpz Cd = Rf Cf = 5 us) and two Sallen-Key sections on np_ota, with a reference buffer (XBUF) for the returns of Rd and the first section's divider. Cd, Rd, R1, R2, C1, C2 and K1 are solved as one network (model/shaper_network.py) whose CR and four integrating poles coincide at tau = 211 ns. Rd Cd is 2.8 tau, so the passive network already has a gain of 2.52: the first section needs K1 = 2.02 (the ideal network's 1.92 and 5 % for the amplifiers' finite gain-bandwidth and the wiring) and the second runs at unity gain, and the first amplifier's excess noise gain (1.48 in band) is divided by the network's gain. A fifth of the first section's divider return is n-diffusion, whose corners move it far less than res_high_po's, so K1 falls a little at the hot, low-R corners and holds the channel's gain spread inside the row (doc/failures/shaper-gain-spread.md). Tau is 211 ns, not the specification's 250 ns: the amplifiers, whose gain-bandwidth tracks 1/(R C), add about 16 % to the ideal 4 tau, and the passives move R C by x0.78 to x1.24 over the corners, so 250 ns would peak near 1.16 us at tt and 1.44 us at ss_cold. At 211 ns the four corners peak between 0.79 and 1.23 us. OUT holds a 20 pF on-chip capacitor, so its noise above the last loop's crossing (kT/C of what OUT holds) stays small with the on-chip next stage alone (doc/failures/shaper-output-kt-c.md, shaper-output-rc.md). Rd is two resistors with 5 pF between them, which keeps the charge's edge off VREFB (doc/failures/shaper-vrefb-edge.md), and a 14 kohm, 10 pF snubber on CSAO keeps the CSA's loop load near the crossing that the former 40 pF network gave (shaper-csa-loop-cd20.md). The DC filters of VREF and VBN and the snubber's capacitor are nfet_01v8 gates to VSS; the shaper holds 100.3 pF of MIM in all (Cd 20, the sections 53.3, OUT 20, Rd's 5 and the buffer's snubber 2 pF).

np_ota has no device stacked on its pair: an nfet_01v8_lvt pair on a tail of low density (W/L 8 for 10 uA, Vdsat 0.09 to 0.13 V), under a pfet_01v8_lvt mirror of low Vsg (0.43 to 0.73 V), keeps every transistor of the three instances in saturation at rest and after 50 fC at every corner on 1.7 V (doc/failures/ota-miller-node-swing.md). The tail takes its gate from a diode of its own finger fed from a 2 uA copy of VBN, through a 0.93 Mohm filter (ota-local-tail-noise.md). The shaper draws 217 uA at tt (power bench), the first section's amplifier the most of its pair current.

## Blocks

| file | block | ports |
|---|---|---|
| netlist/np_bias.spice | bias generator | VDD VSS VBP VBPC VBN VBNC VREF |
| netlist/np_ota.spice | two-stage Miller OTA | VDD VSS INP INN OUT VBN |
| netlist/np_csa.spice | CSA, Cf, Rf with its shield, injection array; drawn by layout/np_csa.py | VDD VSS IN CSAO TEST_STEP SEL0 SEL1 SEL2 SEL3 VBP VBPC VBN VBNC |
| netlist/np_shaper.spice | CR-(RC)^4 shaper | VDD VSS CSAO OUT VREF VBN |
| netlist/np_channel.spice | the IP's top | VDD VSS IN OUT TEST_STEP SEL0 SEL1 SEL2 SEL3 |
| rtl/np_seq.sv | test sequencer | clk rst_n test_en sel[3:0] busy |

## Results

Figures come from `signoff run signoff/newpeak.toml` and `signoff run signoff/np_csa.toml` as `.ci/run` ran them on a clean clone of commit 3815747 on 2026-12-23 with an empty HOME. Every channel row simulates the drawn CSA core as extracted from its layout (capacitance only, `make layout`) with np_bias, np_ota and np_shaper as schematic netlists with estimated wire loads. Both configurations ended SIGNOFF PASS. The worst corner is the one nearest the limit. The project's plan targets that are not met stand in `signoff/pending` with their figures. The model and sequencer rows come from command benches: the model's figures are those of model/channel.py from block benches of the extracted CSA, and the sequencer's those of Icarus and the OpenROAD flow.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives you the channel's pins, operating conditions and these results from the same run, with the pulse shape, the test burst's gain line and the noise split as plots.

| row | limit | tt | worst (corner) | netlist | status |
|---|---|---|---|---|---|
| enc (worse of OUT at 0.5 pF and 20 pF) | at most 250 e rms | 202.9 | 231.6 (ss_hot) | extracted CSA, schematic shaper | met |
| gain | 8.5 to 11.5 mV/fC | 9.73 to 9.81 | 8.67 (ss_cold), 11.26 (ss_hot) | extracted CSA | met |
| peaking | 0.75 to 1.3 us | 1.00 | 0.787 (ss_hot), 1.234 (ss_cold) | extracted CSA | met |
| inl | at most 1 % of full scale | 0.15 | 0.36 (ff_hot) | extracted CSA | met |
| inject | at most 5 % | 0.91 | 3.04 (ss_cold) | extracted CSA | met |
| power | at most 1.3 mW (tt) | 1.294 | | extracted CSA | met |
| function_tt | 8.5 to 11.5 mV/fC (tt) | 9.78 | | extracted CSA | met |
| function | 8.5 to 11.5 mV/fC | 9.78 | 8.61 (ss_cold), 11.36 (ss_hot) | extracted CSA | met |
| csa_stability | at least 60 deg | 68.1 (1 pF), 77.6 (10 pF) | 64.0 (ss_cold, 1 pF) | extracted CSA | met |
| shaper_stability | at least 60 deg | 67.7 | 61.8 (ff_hot) | extracted CSA | met |
| startup | 5 to 20 uA | 9.86 to 10.18 | 7.91 (ss_cold), 12.51 (ff_hot) | schematic (np_bias alone) | met |
| gain_mismatch | 8.5 to 11.5 mV/fC, 16 samples | 9.66 to 9.92 | 9.66 (sample 4) | extracted CSA | met |
| inject_mismatch | at most 5 %, 16 samples | 0.67 to 1.75 | 1.75 (sample 7) | extracted CSA | met |
| csa_inject (np_csa) | at most 5 % | 0.96 | 1.75 (ss_cold) | extracted CSA alone | met |
| shaper_gain_margin (the project's row) | at least 10 dB | 17.6 | 15.8 (ss_hot) | extracted CSA | met |
| bias_stability, bias_gain_margin (the project's rows) | at least 60 deg, 10 dB | 74.9 deg, 10.7 dB | 73.4 deg (ff_hot), 10.4 dB (ss_cold) | extracted CSA | met |
| reference_ripple (the project's row) | at most 0.5 uA | 0.014 | 0.019 (ff_hot) | schematic (np_bias alone) | met |
| powerup_out, powerup_csao (the project's rows) | OUT 0.6 to 1.5 V, CSAO 0.5 to 1.5 V | 1.21, 1.01 | CSAO 0.771 (ss_cold), 1.283 (ff_hot) | extracted CSA | met |
| enc_stretch | at most 180 e (tt) | 202.9 | | extracted CSA | stretch, missed |
| undershoot_stretch | at most 3 % | 0.23 | 1.19 (ff_hot) | extracted CSA | stretch, met |
| model_agreement | at most 15 % (tt) | 0.87 | | model against extracted CSA | met |
| model_agreement_corners (the project's row) | at most 15 % | 0.87 | 1.11 (ff_hot) | model against extracted CSA | met |
| seq_bench | no failure | 0 | | RTL and kit gates (Icarus) | met |
| seq_reset | no unknown output | 0 | | RTL and kit gates (Icarus) | met |
| seq_route | no violation | 0 | | routed sequencer (OpenROAD) | met |
| seq_setup | at least 0 ns | 398.2 (slow) | | routed sequencer, 5 % derate | met |
| seq_hold | at least 0 ns | 0.134 (fast) | | routed sequencer, 5 % derate | met |

ENC is 202.9 e at tt, 184.1 e at ss_cold, 231.6 e at ss_hot and 226.3 e at ff_hot; the two ends of OUT's load range differ by less than 0.3 e at every corner, since OUT holds its own 51 pF. The shaper's groups give 40 to 44 e, the CSA 125 to 179 e, Rf 101 to 124 e and the leakage 60 to 75 e. The supply's white noise reaches the output at 68 to 87 e per nV/rtHz of VDD noise (enc bench, from the share of its 0.5 ohm supply resistor), so 1.1 nV/rtHz of white noise on VDD would bring ss_hot to the row's 250 e. At rest at tt the channel draws 719 uA: CSA 468 uA, shaper 218 uA, bias 32 uA (power bench).

np_csa's drawn core has no DRC error in the kit's KLayout deck or Magic's rules and matches its schematic (LVS), 0.28 mm2 as drawn (`signoff run signoff/np_csa.toml`). Its layout is in doc/np_csa_layout.png and layout/README.md; the script was rerun on this step's netlist, and its redrawing for this core alone is later work. Each block's shortest bench was also run at the crossings of the specification's ranges; doc/crossings.md has that table (`make crossings`, outside CI).

The channel's design technique is a stepped driven shield under the 50 Mohm feedback resistor: each of its 20 segments lies over a well tapped from a divider on CSAO, so the line's body capacitance carries no signal current and the pole-zero network cancels a true exponential (doc/failures/rf-distributed-line.md). The input pfet (2.5 mm, L = 0.18 um, about 400 uA) was sized by the sweep in doc/input_sweep.csv and .png (model/input_sweep.py at tt, with a CR-RC^4 weighting of 250 ns, before the shaper's time constant moved, to 211 ns now).

### The shaper after the headroom and area step

np_ota and np_shaper changed after the run above: np_ota has no cascodes, Cd is 20 pF with the first section re-solved, OUT holds 20 pF in place of 51 pF, and the DC filters sit on nfet capacitors. These figures come from `signoff sim signoff/newpeak.toml BENCH --corner CORNER --samples 0`, one bench at one corner at a time, on commit 7874517 (extracted CSA, schematic np_bias, np_ota and np_shaper); they are not a sign-off run, and the mismatch rows were not run. VREFB's move is read from V(VREFB) in a copy of the pulse bench's circuit (10 fC, 20 pF on OUT).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| enc, e rms (20 pF / 0.5 pF) | 203.2 / 203.4 | 186.4 / 186.6 | 232.7 / 232.6 | 227.1 / 227.2 |
| shaper's groups, e rms (20 pF / 0.5 pF) | 51.3 / 52.4 | 49.5 / 50.5 | 53.1 / 54.3 | 52.9 / 54.2 |
| gain, mV/fC | 9.752 to 9.824 | 8.695 to 8.743 | 11.106 to 11.233 | 10.967 to 11.081 |
| function (burst slope), mV/fC | 9.785 | 8.631 | 11.315 | 11.156 |
| peaking, us | 0.9995 to 0.9996 | 1.2244 to 1.2245 | 0.7917 to 0.7921 | 0.8019 to 0.8023 |
| INL, % of full scale | 0.033 | 0.019 | 0.053 | 0.076 |
| gain at 50 fC against 10 fC | -0.23 % | -0.10 % | -0.38 % | -0.53 % |
| inject, % | 1.52 | 3.05 | 1.38 | 1.40 |
| shaper loops, least phase and gain margin | 75.5 deg, 25.5 dB | 80.1 deg, 22.9 dB | 71.2 deg, 23.2 dB | 70.9 deg, 26.9 dB |
| csa_stability, 1 pF / 10 pF, deg | 68.8 / 76.5 | 66.0 / 81.8 | 63.1 / 67.0 | 71.2 / 69.7 |
| np_ota's least Vds - Vdsat at rest / after 50 fC, mV | 398 / 165 | 283 / 155 | 280 / 89 | 221 / 118 |
| np_ota's least weak-inversion Vds, mV | 443 | 209 | 318 | 645 |
| VREFB's move after 10 fC, mV | 1.43 | 1.02 | 1.96 | 1.94 |
| model agreement, % | 0.05 | 1.19 | 0.79 | 0.84 |

Power at tt is 1.292 mW (shaper 217.2 uA). The headroom row is still missed by the CSA's follower sink (43 mV at tt, -31 mV at ss_cold, -68 mV at ss_hot after 50 fC); every np_ota device meets both headroom rows. The shaper holds 100.3 pF of MIM against 217.5 pF before (its three np_ota add 6 pF of AC coupling and 36 pF of Miller capacitance), and 9,700 um2 of nfet capacitors.

The nfet_01v8 capacitors (W 10, L 10, gate to the line, the rest to VSS) give 7.2 to 7.3 fF/um2 at VBN's 0.78 to 0.82 V and 7.6 to 7.8 fF/um2 at VREF's 1.2 to 1.3 V at the four corners (an AC run of one array at 10 kHz with the models and temperatures of tt, ss_cold, ss_hot and ff_hot); the snubber's at CSAO's 0.76 to 1.28 V gives 7.0 to 7.6 fF/um2. `model/shaper_network.py` with its defaults (Cd 20 pF, R1 13.32 kohm, C1 7.5 pF, K1 2.024) prints the netlist's Rd, R2 and C2. The passives alone with ideal amplifiers (`make shaper-ideal`) peak at 0.690 (hot, R and C low) to 1.108 us (ss_cold), 0.886 us at tt.

## Limits of the simulation

The kit's res_xhigh_po body is a behavioural resistor, and ngspice drops its temperature coefficient: one 2.5 Mohm segment (w = 0.35 um, l = 339 um) reads 2.5002 Mohm at -20, 27 and 85 C, where a plain resistor with the kit's coefficients (tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3 /K, tc2 = 2.7e-6 /K^2, from 25 C) reads 2.79, 2.49 and 2.15 Mohm (an operating-point run of both, tt). Rf and the bias and reference filters therefore keep their 25 C value at the cold and hot corners in every bench. Worked by hand, this is what the kit's coefficient would change:

| item | in simulation | with the kit's coefficient | effect on the figures |
|---|---|---|---|
| Rf's parallel noise | the enc bench's noise twin of each segment follows the coefficient | 4kT/R with R = 55.8 Mohm at -20 C and 43.1 Mohm at 85 C | none: the twins already make this noise, so enc is the kit's |
| Rf Cf (CSAO's decay) | 5.0 us at every corner | 5.6 us at -20 C, 4.3 us at 85 C | the decay only; the pulse shape and its peak are set by the shaper |
| pole-zero cancellation | Rpz (res_high_po, whose coefficient ngspice keeps, +0.51e-3 /K) against Rf Cf held at 25 C: Rpz Cd / Rf Cf is 0.977 at -20 C and 1.031 at 85 C | 0.875 at -20 C and 1.196 at 85 C | a slow tail after the peak of about 0.22 times the mismatch, in % of the peak (tau 211 ns over Rf Cf of 5 us, divided by the peak factor 0.195): 2.7 % cold and 4.2 % hot on silicon against 0.5 % and 0.7 % in simulation; gain and peaking time do not move, only the undershoot (stretch) |
| leakage drop across Rf (1 nA) | 50 mV | 56 mV cold, 43 mV hot | CSAO's rest moves by less than 7 mV, inside the CSA's window |
| bias and reference filters | corner frequencies of their 25 C value | x0.90 at -20 C, x1.16 at 85 C | none on levels (no DC current flows); their noise above the corner is set by the capacitor |

The case stays listed in `signoff/pending` as res_xhigh_po_tempco.

## Set-up and use

You need the machine's sky130A kit under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library (ivlng), Icarus Verilog, yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (GNU time, which the flow runs its steps under, is installed by `.ci/run`) and the `signoff` command. `signoff` is the project's sign-off tool: it runs every bench at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine, two commands do all of the set-up, each installing the Python packages it needs first:

```
make channel      # the channel at the typical corner: gain, peaking time and ENC
make test         # the unit tests of the project's own measurement and model code
```

`make channel` prints the figures and then exits non-zero (make reports an error) while a row that it runs is missed; the figures above the error are still the run's. It builds the drawn core that its benches simulate first.

`bash .ci/run` is what CI runs: it installs the packages, builds everything (the sequencer and `make layout`, which draws the CSA core, extracts it and merges its parallel fingers), runs `make test` and then the whole sign-off, and prints `signoff/pending`. You need Magic, netgen, KLayout and `$PYTHON_EXE` with the klayout module for the layout. `make signoff` runs `signoff run` on each configuration in `signoff/`. These targets run outside CI:

| target | what it does |
|---|---|
| `make sweep` | the input-device sweep (doc/input_sweep.csv and .png) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges; writes doc/crossings.md |
| `make shaper-ideal` | the shaper's passive network with ideal amplifiers at the four corners (tests/cases/shaper_ideal.spice) |
| `make layout-plot` | doc/np_csa_layout.png from the drawn core |
| `make model` | the channel model beside the transistor .noise ENC at tt |
| `make model-sweeps` | ENC against detector capacitance and peaking time at tt and ss_hot, model and transistor points (doc/enc_vs_cdet.csv and .png, doc/enc_vs_peaking.csv and .png; about 13 minutes) |
| `make seq` | the sequencer's testbench and reset test in Icarus, on the RTL and on its kit gates |
| `make flow` | the sequencer through the stock OpenROAD flow from a clean build/flow; refreshes doc/np_seq_layout.png |
| `make datasheet RUN=... LABEL=...` | the datasheet's tables and plots from one sign-off run's folder |
| `make bias-dead-start` | np_bias's tracking core forced off with the CSA reference running, at the kit's tt, ss and ff sections: the start-up must bring it up |

## Benches

Each bench is a plain ngspice deck in `bench/` that instantiates the whole channel with the detector model (10 pF, 1 nA, 5 ns current pulses), the tester's test level of 50 mV through 50 ohm, and a load at OUT. OUT's load range is from the on-chip next stage (0.5 pF) to the tester's pad and probe (20 pF). The decks write waveforms; `bench/post.py` turns them into figures.

| bench | figures |
|---|---|
| enc | ENC from .noise over the peak response to 1 fC at both ends of OUT's load range (20 pF, then 0.5 pF; the figure is the worse), each split by block and by band (below 100 kHz, 100 kHz to 2 MHz, above 2 MHz); adds the noise that the kit leaves out (each res_xhigh_po body's 4kT/R with the kit's temperature coefficient, and the leakage's 2qI); the supply's noise sensitivity in e per nV/rtHz, from the share of the bench's 0.5 ohm supply resistor |
| pulse | gain and peaking time at both ends of OUT's load range, CSAO step, peak factor, undershoot after 50 fC |
| linearity | eight charges from 1 to 50 fC, INL in % of full scale |
| inject | each single-bit code against an equal external charge n Cu V(TEST_STEP), Cu from a replica at the corner |
| power | supply current and power at rest from a transient; no figure unless OUT, CSAO and both reference currents rest in their windows; each block's current from a copy of the channel block by block |
| channel | the sequencer in Icarus (d_cosim) fires its burst through kit buffers; slope of the four-point gain line against replica charges |
| csa_loop | CSA phase and gain margin at every crossing with a 1 pF and a 10 pF detector, open-loop gain |
| loops | phase and gain margin at every crossing of the reference buffer's and both Sallen-Key sections' loops (Middlebrook's double injection), each at OUT 0.5 pF and 20 pF |
| startup | both reference currents after fast and slow supply ramps, with their real loads, and each reference's ripple, peak to peak, over the last 20 us of each ramp |
| powerup | OUT and CSAO at rest after supply ramps of 1 us and 1 ms from 0 V, whole channel |
| csa_inject | np_csa alone (np_bias and the shaper as schematic): each single-bit code against an equal external charge at CSAO |
| csa_pulse | CSA saturation margins at rest, at 50 fC and at the strobe's return (outside the rows) |
| model | the channel model's ENC terms from block benches at the corner (command bench, model/channel.py) at both ends of OUT's load range, beside the transistor ENC of the enc bench's circuit, rerun at each load |
| bias_loop | phase and gain margin of the CSA reference's loop and of the tracking reference's loop (Middlebrook's double injection), with the channel on the bias lines and OUT at 0.5 pF and 20 pF |
| ota | the reference buffer's and the second section's np_ota as np_shaper sizes them, on np_bias with the shaper's kit R and C: gain over the input and output range down to VREF - 0.6 V, bandwidth, follower and pad margins, noise |

The sequencer has three command benches with no analog corner: seq_bench (a self-checking testbench around a reference model of the burst, tb/np_seq_tb.sv and tb/np_seq_ref.sv), seq_reset (40 reset cases with unknown inputs, tb/np_seq_reset_tb.sv), both in Icarus on the RTL and on a yosys netlist of sky130_fd_sc_hd gates, and seq_flow (flow/seq_flow.py, the stock OpenROAD flow at the kit's slow and fast libraries with a 5 % derate). Each compiles or runs in its own run folder and prints no figure when a step fails.

## Channel model

`model/channel.py` computes the ENC from block benches at each corner: the input pfet alone at the CSA's operating point (gm, gate capacitance, white and 1/f density), the capacitance on IN and the drawn Rf line's admittance, the CSA block's noise at CSAO and its transfer, and the shaper block's transfer and own noise. Each term is weighted by the channel's transfer (the product of the two blocks' AC runs) and divided by its peak response to one electron. The Rf term is 4kT Re{Y} of the line with the kit's temperature coefficient applied, since ngspice holds the res_xhigh_po body at its 25 C value.

| term (e rms, tt, extracted CSA, OUT at 0.5 pF) | model |
|---|---|
| input device, thermal | 109.4 |
| input device, 1/f | 60.3 |
| Rf line | 113.1 |
| leakage 2qI | 68.6 |
| other CSA devices and the shaper | 85.8 |
| total | 201.1 (transistors 202.9, 0.87 %) |

These come from the model bench in the sign-off run named under Results (about 45 s a corner), which runs the shaper's block and the transistor circuit at both ends of OUT's load range and reports the worse. The model gives 186.2 e at ss_cold, 229.3 e at ss_hot and 223.8 e at ff_hot, within 1.11 % of the transistors. `make model-sweeps` recorded ENC against detector capacitance (doc/enc_vs_cdet.csv and .png) and against peaking time with the shaper's time resistors scaled (doc/enc_vs_peaking.csv and .png), at tt and ss_hot, on this step's netlists (2026-12-23); model and transistor points agree within 1.1 %. At tt ENC is 149 e at 1 pF, 168 e at 5 pF and 393 e at 30 pF (transistors), and it is flat near 199 to 203 e between 1.0 and 1.4 us of peaking time.

## Sequencer

np_seq fires the injection burst from which a tester reads the four-point gain line. While test_en is high the burst repeats: four slots of 32 cycles of the 2 MHz clock, and in each slot one sel bit is high for its first 16 cycles, with codes 1, 2, 4 and 8 in order.

| event | timing |
|---|---|
| rst_n low | sel and busy low at once |
| test_en sampled high at edge n | busy high and sel = 0001 after edge n+2 |
| strobe | 16 cycles (8 us) |
| strobe spacing (slot) | 32 cycles (16 us) |
| burst | 128 cycles (64 us), repeated while test_en is high |
| test_en sampled low at edge n | sel and busy low after edge n+2 |

In the sign-off run named under Results (seq_flow, which runs the stock flow as `make flow` does), the routed sequencer is 98 instances and 763 um2 of sky130_fd_sc_hd cells, with no routing violation, a worst setup slack of 398.2 ns (slow) and a worst hold slack of 0.134 ns (fast) at a 5 % derate (doc/np_seq_layout.png).
