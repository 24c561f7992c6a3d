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

np_csa is a folded cascode: a 2.5 mm pfet input with a pfet cascode into a degenerated nfet sink at the fold node, a pfet mirror whose diode closes through an nfet follower, and a common-source second stage with Miller compensation. The follower's sink and the cascode's reference run from a local nfet diode at low density fed from VBP, so they keep their volts after 50 fC at every corner (doc/failures/csa-follower-sink-headroom.md). Cc (0.58 pF) with Rz at 15 kohm puts the loop's crossing at 10 to 16 MHz with a 1 pF detector, below the fold and follower poles near 50 to 60 MHz, for 64.9 deg and 11.2 dB or more at every corner (doc/failures/csa-loop-gain-margin.md). The bias gates of the cascode and both sinks are filtered by 10 Mohm into nfet capacitors (Capacitors on nfet gates, below). The CSA draws 468 uA at tt.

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

Figures come from `signoff run signoff/newpeak.toml` and `signoff run signoff/np_csa.toml` as `.ci/run` ran them on a clean clone of commit 655ceb2 on 2026-12-23 with an empty HOME; both configurations ended SIGNOFF PASS. Every channel row simulates the drawn CSA core as extracted from its layout (capacitance only, `make layout`) with np_bias, np_ota and np_shaper as schematic netlists with estimated wire loads. The min and max columns are over the four corners (and a row's loads, detectors or mismatch samples). The project's plan targets that are not met stand in `signoff/pending` with their figures. The model and sequencer rows come from command benches: the model's figures are those of model/channel.py from block benches of the extracted CSA, and the sequencer's those of Icarus and the OpenROAD flow.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives you the channel's pins, operating conditions and every row of the same run (generated from its folder by `make datasheet`), with power and supply sensitivity at every corner, the area of each block, and the pulse shape, the test burst's gain line and the noise split as plots.

| row | limit | min (where) | tt | max (where) | status |
|---|---|---|---|---|---|
| enc (worse of OUT at 0.5 pF and 20 pF) | at most 250 e rms | 190.5 (ss_cold) | 204.8 | 232.4 (ss_hot) | met |
| gain | 8.5 to 11.5 mV/fC | 8.70 (ss_cold) | 9.78 to 9.85 | 11.29 (ss_hot) | met |
| peaking | 0.75 to 1.3 us | 0.795 (ss_hot) | 1.003 | 1.228 (ss_cold) | met |
| inl | at most 1 % of full scale | 0.029 (ss_cold) | 0.040 | 0.094 (ss_hot) | met |
| inject | at most 5 % | 0.99 (tt) | 0.99 | 1.74 (ss_cold) | met |
| power (tt only) | at most 1.3 mW | | 1.292 | | met |
| function_tt, function | 8.5 to 11.5 mV/fC | 8.66 (ss_cold) | 9.83 | 11.39 (ss_hot) | met |
| csa_stability (1 pF, 10 pF) | at least 60 deg | 64.9 (ss_hot, 1 pF) | 70.8, 74.1 | 78.9 (ss_cold, 10 pF) | met |
| shaper_stability | at least 60 deg | 70.7 (ff_hot) | 75.3 | 79.9 (ss_cold) | met |
| startup | 5 to 20 uA | 7.95 (ss_cold) | 9.88 to 10.18 | 12.51 (ff_hot) | met |
| gain_mismatch (16 samples at tt) | 8.5 to 11.5 mV/fC | 9.70 | | 9.92 | met |
| inject_mismatch (16 samples at tt) | at most 5 % | 0.78 | | 1.19 | met |
| model_agreement (tt only) | at most 15 % | | 0.82 | | met |
| seq_bench, seq_reset, seq_route (tt only) | no failure, unknown output or violation | | 0, 0, 0 | | met |
| seq_setup, seq_hold (tt only) | at least 0 ns | | 398.2 (slow), 0.134 (fast) | | met |
| csa_inject (np_csa) | at most 5 % | 1.07 (tt) | 1.07 | 1.69 (ss_cold) | met |
| np_csa DRC, LVS (np_csa) | no violation, match | | no violation, 125 devices and 13 ports match | | met |
| headroom (the project's row) | at least 50 mV | 72.7 (ss_hot) | 163.2 | | met |
| headroom_weak (the project's row) | at least 100 mV | 145.7 (ss_hot) | 176.9 | | met |
| csa_gain_margin (the project's row; 1 pF, 10 pF) | at least 10 dB | 11.2 (ss_cold, 1 pF) | 13.3, 22.7 | 26.1 (ss_hot, 10 pF) | met |
| shaper_gain_margin (the project's row) | at least 10 dB | 22.9 (ss_cold) | 25.5 | 26.9 (ff_hot) | met |
| bias_stability, bias_gain_margin (the project's rows) | at least 60 deg, 10 dB | 73.4 deg (ff_hot), 10.4 dB (ss_cold) | 74.9 deg, 10.7 dB | | met |
| reference_csa (the project's row) | 2.97 to 3.39 uA | 2.974 (ff_hot) | 3.042 | 3.389 (ss_hot) | met |
| reference_track (the project's row) | 1.90 to 3.29 uA | 1.908 (ss_cold) | 2.462 | 3.284 (ff_hot) | met |
| reference_ripple (the project's row) | at most 0.5 uA | 0.006 (ff_hot) | 0.006 | 0.014 (ss_hot) | met |
| powerup_out, powerup_csao (the project's rows) | OUT 0.6 to 1.5 V, CSAO 0.5 to 1.5 V | OUT 1.174, CSAO 0.760 (ss_cold) | 1.199, 1.005 | OUT 1.227, CSAO 1.271 (ff_hot) | met |
| powerup_ripple (the project's row) | at most 5 mV | | below 0.0001 | | met |
| model_agreement_corners (the project's row) | at most 15 % | 0.68 (ss_cold) | 0.82 | 1.04 (ff_hot) | met |
| enc_stretch (tt only) | at most 180 e | | 204.8 | | stretch, missed |
| undershoot_stretch | at most 3 % | 0 (ss_cold) | 0.24 | 1.04 (ff_hot) | stretch, met as simulated; missed at ff_hot with the kit's temperature coefficient of Rf (Limits of the simulation) |

ENC is 204.8 e at tt, 190.5 e at ss_cold, 232.4 e at ss_hot and 226.3 e at ff_hot; the two ends of OUT's load range differ by 0.3 e or less at every corner. The CSA gives 127 to 178 e (its input device 111 to 153 e, its other devices 63 to 91 e), Rf 104 to 125 e, the leakage 61 to 78 e and the shaper's groups 50 to 54 e. At ss_cold ENC is 6.4 e above the ENC step's 184.1 e, over the 5 e that the plan allows for this step (signoff/pending, enc_step_aim). The supply's white noise reaches the output at 68 to 87 e per nV/rtHz of VDD noise (enc bench, from the share of its 0.5 ohm supply resistor), so 1.05 nV/rtHz of white noise on VDD would bring ss_hot to the row's 250 e. At rest the channel draws 718 uA at tt (1.292 mW), 577 uA at ss_cold, 841 uA at ss_hot and 903 uA at ff_hot (headroom bench); at tt the CSA takes 468 uA, the shaper 217 uA and the bias 32 uA (power bench).

The headroom bench judges every transistor of np_csa and of the three np_ota at rest and after 50 fC, at both loads. The least Vds - Vdsat is 163 mV at tt (XA2's tail after 50 fC), 135 mV at ss_cold (the CSA's second stage xm2 after 50 fC), 73 mV at ss_hot (xmsrp, the pfet that feeds the CSA sink's reference resistor) and 109 mV at ff_hot (the CSA's input cascode xmpc); np_ota's least is 86 mV (XA2's tail, ss_hot). The CSA's follower sink keeps 166 to 416 mV after 50 fC. CSAO falls to 0.31 (ss_cold), 0.49 (tt), 0.40 (ss_hot) and 0.68 V (ff_hot) after 50 fC. The linearity bench's gain compression between 10 and 50 fC is 0.14 (ss_cold) to 0.63 % (ff_hot), and VREFB moves 1.34, 0.97, 1.80 and 1.83 mV after 10 fC (tt, ss_cold, ss_hot, ff_hot; 5.0 to 10.2 mV after 50 fC), under the plan's 3 mV (pulse bench).

np_csa's drawn core has no DRC error in the kit's KLayout deck or Magic's rules and matches its schematic (LVS); it is 1454 x 137 um, 0.199 mm2 (`signoff run signoff/np_csa.toml`). Its layout is in doc/np_csa_layout.png and layout/README.md; the script was rerun on this step's netlist, and its redrawing for this core alone is later work. Each block's shortest bench was also run at the crossings of the specification's ranges; doc/crossings.md has that table (`make crossings`, outside CI), and its misses stand in `signoff/pending` as crossings.

### Area

`make area` (model/area.py) sums each block's device area from the netlists: MIM w l m, resistor bodies with their spacing, transistors, and MOS capacitors. On commit aa0e670, whose netlists are the sign-off run's: np_bias 4,019 um2 (5.0 pF of MIM), np_csa 33,624 um2 (1.0 pF of MIM, 18,193 um2 of nfet capacitors, 10,793 um2 of resistor body), np_shaper 96,341 um2 (142.2 pF of MIM, of which its own devices 100.3 pF and its three np_ota 42 pF; 11,532 um2 of nfet capacitors), the channel 0.134 mm2 by this count. The drawn CSA takes 0.199 mm2 at its bounding box (build/gds/np_csa.gds), so the channel with its drawn CSA is 0.300 mm2; the ENC step's channel was 0.425 mm2 by the same count. The drawn core is about six times its devices' area: its redraw for this core alone is what takes the channel toward 0.25 mm2.

The channel's design technique is a stepped driven shield under the 50 Mohm feedback resistor: each of its 20 segments lies over a well tapped from a divider on CSAO, so the line's body capacitance carries no signal current and the pole-zero network cancels a true exponential (doc/failures/rf-distributed-line.md). The input pfet (2.5 mm, L = 0.18 um, about 400 uA) was sized by the sweep in doc/input_sweep.csv and .png (`make sweep`, model/input_sweep.py at tt with a CR-RC^4 weighting at the shaper's 211 ns).

### Capacitors on nfet gates

The DC filters, the CSA's gate filters and the CSAO snubber sit on nfet_01v8 gates to VSS, not on MIM. The shaper's arrays (W 10, L 10, gate to the line, the rest to VSS) give 7.2 to 7.3 fF/um2 at VBN's 0.78 to 0.82 V and 7.6 to 7.8 fF/um2 at VREF's 1.2 to 1.3 V at the four corners (an AC run of one array at 10 kHz with the models and temperatures of tt, ss_cold, ss_hot and ff_hot); the snubber's at CSAO's 0.76 to 1.28 V gives 7.0 to 7.6 fF/um2. The CSA's gate filters are 10 Mohm each (four 2.5 Mohm segments, whose 4kT/R twins the enc bench adds), each sized on its own noise: the cascode gate's 10,400 um2 give 28 to 71 pF between its 0.29 and 0.64 V (corner 225 to 580 Hz, about 4 e at ss_cold), the fold sink's 6,240 um2 48 pF (330 Hz, about 4 e at ss_hot), the node sink's 1,040 um2 7.9 pF (2 kHz, about 2 e). `model/shaper_network.py` with its defaults (Cd 20 pF, R1 13.32 kohm, C1 7.5 pF, K1 2.024) prints the netlist's Rd, R2 and C2. The passives alone with ideal amplifiers (`make shaper-ideal`) peak at 0.690 (hot, R and C low) to 1.108 us (ss_cold), 0.886 us at tt.

## Limits of the simulation

The kit's res_xhigh_po body is a behavioural resistor, and ngspice drops its temperature coefficient: one 2.5 Mohm segment (w = 0.35 um, l = 339 um) reads 2.5002 Mohm at -20, 27 and 85 C, where a plain resistor with the kit's coefficients (tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3 /K, tc2 = 2.7e-6 /K^2, from 25 C) reads 2.79, 2.49 and 2.15 Mohm (an operating-point run of both, tt). Rf and the bias and reference filters therefore keep their 25 C value at the cold and hot corners in every bench. Worked by hand, this is what the kit's coefficient would change:

| item | in simulation | with the kit's coefficient | effect on the figures |
|---|---|---|---|
| Rf's parallel noise | the enc bench's noise twin of each segment follows the coefficient | 4kT/R with R = 55.8 Mohm at -20 C and 43.1 Mohm at 85 C | none: the twins already make this noise, so enc is the kit's |
| Rf Cf (CSAO's decay) | 5.0 us at every corner | 5.6 us at -20 C, 4.3 us at 85 C | the decay only; the pulse shape and its peak are set by the shaper |
| pole-zero cancellation | Rpz (res_high_po, whose coefficient ngspice keeps, +0.51e-3 /K) against Rf Cf held at 25 C; the tail behind the pulse is +0.6 % of the peak at -20 C and -0.9 % at 85 C (model/pole_zero.py on ngspice's own case) | Rpz Cd / Rf Cf is 0.877 at -20 C and 1.199 at 85 C: the tail is +3.2 % of the peak at -20 C (in the pulse's polarity) and -5.6 % at 85 C (an undershoot) | the undershoot after 50 fC, which the undershoot stretch row (at most 3 %) judges, is 0 % at ss_cold, 2.85 % at ss_hot and 3.14 % at ff_hot with every res_xhigh_po segment at the kit's resistance for the corner's temperature (0 %, 0.76 % and 1.04 % as simulated), so the stretch row is missed at ff_hot on silicon; gain and peaking time move by about 1 % and 0.5 %. The ideal-amplifier model (`make pole-zero`) reads below the transistors: 2.4 % at 85 C, and 1.91 % at tt with Rf's segments shortened by the hot factor, where the transistors read 2.55 %. Rpz on res_xhigh_po would follow Rf's coefficient (K6 in doc/design_review.rst) and is not built |
| leakage drop across Rf (1 nA) | 50 mV | 56 mV cold, 43 mV hot | CSAO's rest moves by less than 7 mV, inside the CSA's window |
| bias and reference filters | corner frequencies of their 25 C value | x0.90 at -20 C, x1.16 at 85 C | none on levels (no DC current flows); their noise above the corner is set by the capacitor |

The transistor figures of the pole-zero row at ss_cold, ss_hot and ff_hot come from scratch runs of the pulse bench outside CI, once each, on the netlists of the sign-off run of 655ceb2 (extracted CSA, schematic shaper and bias, OUT at 20 pF), with a noiseless resistor across each of the 37 res_xhigh_po segments at 85 C and in series at -20 C; doc/failures/pole-zero-hot-undershoot.md gives the values and how they were run. The tt pair (2.55 % against the model's 1.91 %) is an earlier scratch check, recorded in `signoff/pending` at commit 07a1278 on the CSA netlist of that time, older than the sign-off run's. The case stays listed in `signoff/pending` as res_xhigh_po_tempco.

## Set-up and use

You need the machine's sky130A kit under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library (ivlng), Icarus Verilog, yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (GNU time, which the flow runs its steps under, is installed by `.ci/run`) and the `signoff` command. `signoff` is the project's sign-off tool: it runs every bench at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine, two commands do all of the set-up, each installing the Python packages it needs first:

```
make channel      # the channel at the typical corner: gain, peaking time and ENC
make test         # the unit tests of the project's own measurement and model code
```

`make channel` prints the figures and then exits non-zero (make reports an error) while a gating row that it runs is missed (a stretch row, such as enc_stretch, gates nothing); the figures above the error are still the run's. It builds the drawn core that its benches simulate first.

`bash .ci/run` is what CI runs: it installs the packages, builds everything (the sequencer and `make layout`, which draws the CSA core, extracts it and merges its parallel fingers), runs `make test` and then the whole sign-off, and prints `signoff/pending`. You need Magic, netgen, KLayout and `$PYTHON_EXE` with the klayout module for the layout. `make signoff` runs `signoff run` on each configuration in `signoff/`. These targets run outside CI:

| target | what it does |
|---|---|
| `make sweep` | the input-device sweep (doc/input_sweep.csv and .png) |
| `make area` | each block's device area from the netlists and the drawn CSA's from its GDS (model/area.py) |
| `make pole-zero` | the pole-zero tail at -20 and 85 C with the kit's temperature coefficients of Rf's and Rpz's bodies (model/pole_zero.py) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges; writes doc/crossings.md |
| `make shaper-ideal` | the shaper's passive network with ideal amplifiers at the four corners (tests/cases/shaper_ideal.spice) |
| `make layout-plot` | doc/np_csa_layout.png from the drawn core, captioned with the commit |
| `make model` | the channel model beside the transistor .noise ENC at tt |
| `make model-sweeps` | ENC against detector capacitance and peaking time at tt and ss_hot, model and transistor points (doc/enc_vs_cdet.csv and .png, doc/enc_vs_peaking.csv and .png, each naming its commit; about 13 minutes) |
| `make seq` | the sequencer's testbench and reset test in Icarus, on the RTL and on its kit gates |
| `make flow` | the sequencer through the stock OpenROAD flow from a clean build/flow; refreshes doc/np_seq_layout.png |
| `make datasheet RUN=... LABEL=...` | the datasheet's tables and plots from one sign-off run's folder |
| `make bias-dead-start` | np_bias's tracking core forced off with the CSA reference running, at the kit's tt, ss and ff sections: the start-up must bring it up |

## Benches

Each bench is a plain ngspice deck in `bench/` that instantiates the whole channel with the detector model (10 pF, 1 nA, 5 ns current pulses), the tester's test level of 50 mV through 50 ohm, and a load at OUT. OUT's load range is from the on-chip next stage (0.5 pF) to the tester's pad and probe (20 pF). The decks write waveforms; `bench/post.py` turns them into figures.

| bench | figures |
|---|---|
| enc | ENC from .noise over the peak response to 1 fC at both ends of OUT's load range (20 pF, then 0.5 pF; the figure is the worse), each split by block and by band (below 100 kHz, 100 kHz to 2 MHz, above 2 MHz); adds the noise that the kit leaves out (each res_xhigh_po body's 4kT/R with the kit's temperature coefficient, and the leakage's 2qI); the supply's noise sensitivity in e per nV/rtHz, from the share of the bench's 0.5 ohm supply resistor |
| pulse | gain and peaking time at both ends of OUT's load range, CSAO step, peak factor, undershoot after 50 fC, VREFB's move after 10 fC and 50 fC |
| linearity | eight charges from 1 to 50 fC, INL in % of full scale, the gain's compression between 10 and 50 fC |
| inject | each single-bit code against an equal external charge n Cu V(TEST_STEP), Cu from a replica at the corner |
| power | supply current and power at rest from a transient; no figure unless OUT, CSAO and both reference currents rest in their windows; each block's current from a copy of the channel block by block |
| channel | the sequencer in Icarus (d_cosim) fires its burst through kit buffers; slope of the four-point gain line against replica charges |
| csa_loop | CSA phase and gain margin at every crossing with a 1 pF and a 10 pF detector (rows csa_stability and csa_gain_margin), open-loop gain |
| loops | phase and gain margin at every crossing of the reference buffer's and both Sallen-Key sections' loops (Middlebrook's double injection through 0 V probe sources inside np_shaper, driven by alter on the whole channel), each at OUT 0.5 pF and 20 pF |
| startup | both reference currents after fast and slow supply ramps, with their real loads (rows reference_csa and reference_track, each on its settled current at every corner), and each reference's ripple, peak to peak, over the last 20 us of each ramp, printed only while the reference carries its current |
| powerup | OUT and CSAO after supply ramps of 1 us and 1 ms from 0 V, whole channel, one thread: their lowest and highest over the last 5 us and their peak to peak there (row powerup_ripple), at a step of 2 ns or less |
| csa_inject | np_csa alone (np_bias and the shaper as schematic): each single-bit code against an equal external charge at CSAO |
| headroom | every transistor of np_csa and of the three np_ota, whole channel, at rest and over 4 us after 50 fC, at both loads: least Vds - Vdsat (row headroom, 50 mV) and, for a device in weak inversion, least Vds (row headroom_weak, 100 mV), each with its device; switches, select inverters and MOS capacitors are listed with their reasons and set aside; supply current at rest (command bench, bench/headroom.py) |
| csa_pulse | CSA saturation margins at rest, at 50 fC and at the strobe's return (outside the rows) |
| model | the channel model's ENC terms from block benches at the corner (command bench, model/channel.py) at both ends of OUT's load range, beside the transistor ENC of the enc bench's circuit, rerun at each load |
| bias_loop | phase and gain margin of the CSA reference's loop and of the tracking reference's loop (Middlebrook's double injection), with the channel on the bias lines and OUT at 0.5 pF and 20 pF |
| ota | the reference buffer's and the second section's np_ota as np_shaper sizes them, on np_bias with the shaper's kit R and C: gain over the input and output range down to VREF - 0.6 V, bandwidth, follower and pad margins, noise |

The sequencer has three command benches with no analog corner: seq_bench (a self-checking testbench around a reference model of the burst, tb/np_seq_tb.sv and tb/np_seq_ref.sv), seq_reset (40 reset cases with unknown inputs, tb/np_seq_reset_tb.sv), both in Icarus on the RTL and on a yosys netlist of sky130_fd_sc_hd gates, and seq_flow (flow/seq_flow.py, the stock OpenROAD flow at the kit's slow and fast libraries with a 5 % derate). Each compiles or runs in its own run folder and prints no figure when a step fails.

## Channel model

`model/channel.py` computes the ENC from block benches at each corner: the input pfet alone at the CSA's operating point (gm, gate capacitance, white and 1/f density), the capacitance on IN and the drawn Rf line's admittance, the CSA block's noise at CSAO and its transfer, and the shaper block's transfer and own noise. Each term is weighted by the channel's transfer (the product of the two blocks' AC runs) and divided by its peak response to one electron. The Rf term is 4kT Re{Y} of the line with the kit's temperature coefficient applied, since ngspice holds the res_xhigh_po body at its 25 C value.

| term (e rms, tt, extracted CSA, OUT at 0.5 pF) | model |
|---|---|
| input device, thermal | 107.5 |
| input device, 1/f | 59.9 |
| Rf line | 114.1 |
| leakage 2qI | 69.9 |
| other CSA devices and the shaper | 90.5 |
| total | 203.1 (transistors 204.8, 0.82 %) |

These come from the model bench in the sign-off run named under Results (about 45 s a corner), which runs the shaper's block and the transistor circuit at both ends of OUT's load range and reports the worse. The model gives 189.2 e at ss_cold, 230.1 e at ss_hot and 224.0 e at ff_hot, within 1.04 % of the transistors. The model still takes the CSA's other devices and the shaper as one density from the CSA block's bench; building each term from its own equation is the next step's work (G1, V4 and V5 in doc/design_review.rst). `make model-sweeps` on commit 7c92448 (the sign-off run's netlists) recorded ENC against detector capacitance (doc/enc_vs_cdet.csv and .png) and against peaking time with the shaper's time resistors scaled (doc/enc_vs_peaking.csv and .png), at tt and ss_hot; model and transistor points agree within 1.0 %. At tt ENC is 152.9 e at 1 pF, 171.0 e at 5 pF and 390.3 e at 30 pF (transistors), and it is flat near 205 to 211 e between 0.8 and 1.8 us of peaking time.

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
