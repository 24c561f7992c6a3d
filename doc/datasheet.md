# Newpeak charge readout channel

Newpeak is one low-noise readout channel for a SKY130 radiation-detector ASIC. A charge-sensitive amplifier (np_csa) integrates the detector's charge on a 100 fF feedback capacitor, and a CR-(RC)^4 semi-Gaussian shaper (np_shaper, on three np_ota amplifiers) turns each step into a pulse of about 1 us peaking time whose height is the charge, at 10 mV/fC. A bias generator (np_bias) feeds every amplifier. An array of 15 unit capacitors inside np_csa injects a known charge on command, and a small sequencer (np_seq) fires it in a four-code burst, so that a production tester can read each die's gain as the slope of a four-point line. The analog blocks are SPICE netlists on the sky130A kit and the sequencer is SystemVerilog. The CSA core is drawn (doc/np_csa_layout.png).

```
 detector                 np_csa                           np_shaper
 10 pF || 1 nA    IN  +--------------------------+ CSAO +----------------------------+ OUT
 current pulse ---+---| pfet input, folded       |------| Cd || Rpz -> SK1 -> SK2    |---->
                  |   | cascode, 2nd stage       |      | (pole-zero)  K=2.02 K=1    |
                  |   | Cf 100 fF || Rf 50 Mohm  |      +----------------------------+
 TEST_STEP -------+---| 15 x 25 fF units + TGs   |               ^ VREF, VBN
                      +--------------------------+
 np_bias: CSA reference (Vgs/R) -> VBP VBPC; tracking reference (T/R) -> VBN VREF; start-up
 np_seq (SystemVerilog): clk 2 MHz, rst_n, test_en -> SEL[3:0], one strobe per code
```

Positive charge into IN steps CSAO down by Q/Cf. The shaper is non-inverting, so OUT falls from its baseline by 10 mV/fC at the peak.

## Pins and ports

The IP's top is the subcircuit np_channel (netlist/np_channel.spice).

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.7 to 1.9 V | supply of every analog block |
| VSS | supply | 0 V | ground and substrate |
| IN | input | rests about 50 mV above CSAO (the 1 nA of leakage through Rf), so near 0.81 V (ss_cold) to 1.32 V (ff_hot) | detector input, DC coupled, for positive charge and up to 1 nA of leakage current into the pin |
| OUT | output | rests at 1.17 to 1.23 V, falls 10 mV/fC at the peak | shaped pulse into 0.5 pF (on-chip next stage) to 20 pF (pad and probe); OUT holds its own 20 pF on chip |
| TEST_STEP | input | 50 mV DC, simulated through 50 ohm | test level that a selected bit switches onto its units' far plates |
| SEL0 to SEL3 | input | CMOS, 0 or VDD | injection bits of 1, 2, 4 and 8 units of 25 fF. A rising edge injects n Cu V(TEST_STEP) into IN, a falling edge the same charge of the opposite sign. |

The sequencer np_seq (rtl/np_seq.sv) is synchronous logic on one clock.

| port | direction | level | function |
|---|---|---|---|
| clk | input | 2 MHz | burst clock, whose rising edge moves every output except at reset |
| rst_n | input | active low | asynchronous reset, released on the second rising clock edge after rst_n rises |
| test_en | input | active high, asynchronous to clk | runs the burst while high, through two synchronising flip-flops |
| sel[3:0] | output | one-hot or 0 | drives SEL0 to SEL3 through buffers (the benches use sky130_fd_sc_hd__buf_2) |
| busy | output | active high | high from the clock edge after the synchronised test_en rises until the edge after it falls |

While test_en is high the sequencer repeats a burst of four slots of 32 clock cycles (16 us at 2 MHz). In slot k it holds sel[k] high for the first 16 cycles and low for the rest, so the codes 1, 2, 4 and 8 follow each other in that order. At 50 mV on TEST_STEP they inject 1.25, 2.5, 5 and 10 fC. You read the negative peak of OUT 0.8 to 1.25 us after each rising strobe and fit a line to the four peaks against the four charges. The strobe's falling edge, 8 us later, gives a positive pulse of about the same size, which you ignore. When test_en falls, every sel output is low from the third rising clock edge on.

The charge of a code is n Cu V(TEST_STEP), where Cu is the unit capacitance on that die (25.0 fF at tt). A slope taken against the nominal charges is the gain times Cu over its nominal value. Cu and Cf are the same MIM layer and move together, so that slope hides Cf's process spread, which is most of the gain's. The channel bench divides by the charge of a replica unit at each corner, and so measures the true charge gain. On silicon you need the same correction, for example from a MIM capacitance monitor.

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.7 to 1.9 V |
| temperature | -20 to 85 C |
| detector | 10 pF in parallel with 1 nA of leakage (ENC, gain and every pulse row), and 1 pF as well for the CSA's stability |
| OUT load | 0.5 to 20 pF |
| sequencer clock | 2 MHz |
| TEST_STEP | 50 mV through 50 ohm, steady during the burst |
| power-up | OUT and CSAO settle to within 20 mV of their rest levels within 0.92 ms of the end of a 1 us supply ramp and within 0.70 ms of the end of a 1 ms ramp (powerup bench of run ci 655ceb2 2026-12-23, all four corners) |

The results are simulated at four corners, each a combination of process, supply, temperature and the kit's resistor and capacitor corners:

| corner | process | VDD | temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | -20 C | high |
| ss_hot | ss | 1.7 V | 85 C | low |
| ff_hot | ff | 1.9 V | 85 C | low |

## Results

Every figure comes from one sign-off run: `.ci/run` on a clean clone of commit 655ceb2 on 2026-12-23 with an empty HOME (`signoff run signoff/newpeak.toml` and `signoff run signoff/np_csa.toml`), both ending SIGNOFF PASS. Each channel row simulates the drawn CSA core as extracted from its layout (capacitance only) with np_bias, np_ota and np_shaper as schematic netlists, which the netlist column calls "extracted CSA". The run's own values.csv writes "schematic" in its netlist column for every channel row, which does not tell this apart, but the run's np_csa netlist is the extraction. The startup and reference rows simulate np_bias alone as a schematic. The csa_inject row and the DRC and LVS rows come from the np_csa run, which simulates the extracted core alone.

The min and max columns give the least and the greatest value over the four corners (and over the loads, detectors or mismatch samples of a row), each with where it was measured; the typ column gives the value at the typical corner, or the least and the greatest there where a row has several. A row of one corner (tt only) has the same value in all three. A stretch row is printed and gates nothing. A row marked open is missed and stands in `signoff/pending` with its reasons and attempts. The model's rows compare the channel model, built from block benches of the extracted CSA, with the transistor ENC at the same corner. The sequencer's rows come from Icarus on the RTL and its kit gates and from the stock OpenROAD flow at the kit's slow and fast libraries with a 5 % derate.

<!-- generated: results -->
Generated from run ci 655ceb2 2026-12-23 by `make datasheet RUN=build/ci/newpeak LABEL="ci 655ceb2 2026-12-23"`. Do not edit it by hand.

| row | limit | min (where) | typ (tt) | max (where) | netlist | status |
|---|---|---|---|---|---|---|
| enc | at most 250 e rms | 190.5 (ss_cold) | 204.8 | 232.4 (ss_hot) | extracted CSA | met |
| enc_stretch (stretch, tt only) | at most 180 e rms | 204.8 (tt) | 204.8 | 204.8 (tt) | extracted CSA | stretch |
| gain | 8.5 to 11.5 mV/fC | 8.703 (ss_cold) | 9.781 to 9.853 | 11.29 (ss_hot) | extracted CSA | met |
| peaking | 0.75 to 1.3 us | 0.7949 (ss_hot) | 1.003 | 1.228 (ss_cold) | extracted CSA | met |
| undershoot_stretch (stretch) | at most 3 % of peak | 0 (ss_cold) | 0.2384 | 1.039 (ff_hot) | extracted CSA | stretch |
| inl | at most 1 % of full scale | 0.02896 (ss_cold) | 0.04041 | 0.09401 (ss_hot) | extracted CSA | met |
| inject | at most 5 % | 0.9855 (tt) | 0.9855 | 1.741 (ss_cold) | extracted CSA | met |
| power (tt only) | at most 1.3 mW | 1.292 (tt) | 1.292 | 1.292 (tt) | extracted CSA | met |
| model_agreement (tt only) | at most 15 % | 0.8214 (tt) | 0.8214 | 0.8214 (tt) | model, from block benches of the extracted CSA | met |
| function_tt (tt only) | 8.5 to 11.5 mV/fC | 9.833 (tt) | 9.833 | 9.833 (tt) | extracted CSA | met |
| function | 8.5 to 11.5 mV/fC | 8.664 (ss_cold) | 9.833 | 11.39 (ss_hot) | extracted CSA | met |
| csa_stability (cdet 1p, 10p) | at least 60 deg | 64.86 (ss_hot cdet=1p) | 70.83 to 74.1 | 78.93 (ss_cold cdet=10p) | extracted CSA | met |
| shaper_stability | at least 60 deg | 70.7 (ff_hot) | 75.29 | 79.94 (ss_cold) | extracted CSA | met |
| startup | 5 to 20 uA | 7.948 (ss_cold) | 9.877 to 10.18 | 12.51 (ff_hot) | schematic np_bias alone | met |
| gain_mismatch (16 samples) | 8.5 to 11.5 mV/fC | 9.7 (tt sample 11) | 9.7 to 9.918 | 9.918 (tt sample 3) | extracted CSA | met |
| inject_mismatch (16 samples) | at most 5 % | 0.7801 (tt sample 15) | 0.7801 to 1.193 | 1.193 (tt sample 12) | extracted CSA | met |
| seq_bench (tt only) | at most 0 | 0 (tt) | 0 | 0 (tt) | RTL and kit gates | met |
| seq_reset (tt only) | at most 0 | 0 (tt) | 0 | 0 (tt) | RTL and kit gates | met |
| seq_route (tt only) | at most 0 | 0 (tt) | 0 | 0 (tt) | routed gates | met |
| seq_setup (tt only) | at least 0 ns | 398.2 (tt) | 398.2 | 398.2 (tt) | routed gates | met |
| seq_hold (tt only) | at least 0 ns | 0.1338 (tt) | 0.1338 | 0.1338 (tt) | routed gates | met |
| powerup_out | 0.6 to 1.5 V | 1.174 (ss_cold) | 1.199 | 1.227 (ff_hot) | extracted CSA | met |
| powerup_csao | 0.5 to 1.5 V | 0.7602 (ss_cold) | 1.005 | 1.271 (ff_hot) | extracted CSA | met |
| powerup_ripple | at most 5 mV | 1.9e-06 (ff_hot) | 8.2e-06 | 1.173e-05 (ss_cold) | extracted CSA | met |
| csa_gain_margin (cdet 1p, 10p) | at least 10 dB | 11.24 (ss_cold cdet=1p) | 13.33 to 22.72 | 26.08 (ss_hot cdet=10p) | extracted CSA | met |
| shaper_gain_margin | at least 10 dB | 22.92 (ss_cold) | 25.52 | 26.93 (ff_hot) | extracted CSA | met |
| model_agreement_corners | at most 15 % | 0.6764 (ss_cold) | 0.8214 | 1.036 (ff_hot) | model, from block benches of the extracted CSA | met |
| bias_stability | at least 60 deg | 73.44 (ff_hot) | 74.91 | 76.5 (ss_cold) | extracted CSA | met |
| bias_gain_margin | at least 10 dB | 10.38 (ss_cold) | 10.67 | 10.87 (ff_hot) | extracted CSA | met |
| reference_ripple | at most 0.5 uA | 0.005656 (ff_hot) | 0.006348 | 0.01378 (ss_hot) | schematic np_bias alone | met |
| reference_csa | 2.97 to 3.39 uA | 2.974 (ff_hot) | 3.042 | 3.389 (ss_hot) | schematic np_bias alone | met |
| reference_track | 1.9 to 3.29 uA | 1.908 (ss_cold) | 2.462 | 3.284 (ff_hot) | schematic np_bias alone | met |
| headroom | at least 50 mV | 72.75 (ss_hot) | 163.2 | 163.2 (tt) | extracted CSA | met |
| headroom_weak | at least 100 mV | 145.7 (ss_hot) | 176.9 | 176.9 (tt) | extracted CSA | met |
| csa_inject | at most 5 % | 1.069 (tt) | 1.069 | 1.693 (ss_cold) | extracted CSA (np_csa run) | met |
| np_csa DRC | no violation |  | no violation |  | layout | met |
| np_csa LVS | match |  | 125 devices and 13 ports match |  | layout | met |
<!-- end generated: results -->

Every row is met. ENC is the worse of OUT's two loads (0.5 pF and 20 pF), which differ by 0.3 e or less at every corner. The enc stretch row is missed (204.8 e at tt against 180 e) and the undershoot stretch row is met as simulated (0.24 % at tt, 1.04 % at ff_hot) but missed at ff_hot with the kit's temperature coefficient of Rf (Limits of these figures). The project's own plan targets that are not met (the CSA's devices other than the input device, the second section's noise above 2 MHz at 0.5 pF, the amplifier's stand-alone gain and noise, ENC within 5 e of the former figures at ss_cold) stand in `signoff/pending` with their figures. The headroom rows judge every transistor of np_csa and of the three np_ota: the least Vds - Vdsat is 72.7 mV (np_csa's xmsrp, the sink reference's pfet, after 50 fC at ss_hot) and the least Vds of a device in weak inversion 145.7 mV. The drawn core measures 0.199 mm2 (Area, below).

## Limits of these figures

The corners above are those of the sign-off. Each block's shortest bench was also run at the crossings of the specification's ranges (doc/crossings.md, `make crossings` on commit 6aa61da, whose netlists are the sign-off run's, outside CI, extracted CSA except csa_pulse on the schematic). At ss, 1.7 V and -20 C with the kit's resistors and capacitors low, the peaking time is 0.739 us, below the 0.75 us limit, and the CSA's second stage leaves saturation by 62 mV after 50 fC: Cf is low there, so CSAO falls about 0.58 V from its 0.76 V rest. The CSA's rise time is 52 to 66 ns against the design's 50 ns. These cases stand in `signoff/pending` as crossings.

ngspice drops the temperature coefficient of the kit's res_xhigh_po body, so Rf keeps its 25 C value at -20 and 85 C in every bench. ENC already carries Rf's noise at the corner's temperature. Worked from the kit's coefficients of Rf's and Rpz's bodies (`make pole-zero`, model/pole_zero.py, ideal amplifiers), Rpz Cd / Rf Cf is 0.877 at -20 C and 1.199 at 85 C on silicon, and the pole-zero tail behind the pulse is +3.2 % of the peak at -20 C (in the pulse's polarity) and -5.6 % at 85 C (an undershoot). With every res_xhigh_po segment brought to the kit's resistance at the corner's temperature, the undershoot after 50 fC is 0 % at ss_cold, 2.85 % at ss_hot and 3.14 % at ff_hot (0 %, 0.76 % and 1.04 % as simulated): on silicon the undershoot stretch row's 3 % is missed at ff_hot. Gain and peaking time move by about 1 % and 0.5 %, inside their rows. The ideal-amplifier model reads below the transistors: 2.4 % at 85 C, and 1.91 % at tt with Rf's segments shortened by the hot factor, where the transistors read 2.55 %. Rpz on res_xhigh_po, which would follow Rf's coefficient, is not built. The figures at ss_cold, ss_hot and ff_hot are from scratch runs of the pulse bench on the sign-off run's netlists (extracted CSA, OUT at 20 pF, outside CI; doc/failures/pole-zero-hot-undershoot.md); the tt pair is from an earlier scratch check, recorded at commit 07a1278 on an older CSA netlist. The power row excludes the sequencer's clock power, which ngspice does not simulate, and ENC is from .noise at rest, not from a transient.

## Pulse shape

![Pulse after 10 fC at the four corners](pulse_shape.png)

OUT after a 10 fC charge at the four corners, with 20 pF at OUT, baseline removed and time counted from the charge's arrival. Extracted CSA with schematic shaper, from the pulse bench of run ci 655ceb2 2026-12-23 (spec/pulse/CORNER/pulse.dat). The legend gives each corner's gain and peaking time. The overshoot above the baseline after the peak is what the undershoot stretch row measures, after 50 fC.

## Gain from one test burst

![Test burst and its four-point line](burst_gain.png)

One burst of the sequencer at tt: OUT during the burst (left) and the four negative peaks against the replica charges with their fitted line (right). The slope is the function row's figure. Extracted CSA with schematic shaper, sequencer in Icarus through d_cosim, from the channel bench of run ci 655ceb2 2026-12-23 (spec/channel/tt).

## Noise

ENC is the output noise from .noise (1 Hz to 1 GHz) divided by the peak response to one electron, with a 10 pF and 1 nA detector, at both ends of OUT's load range; the table splits the worse of the two (0.5 pF at tt, ss_cold and ff_hot, 20 pF by 0.01 e at ss_hot) by block in quadrature. Rf and the leakage are the noise-only sources that the enc bench adds for the kit's silent resistor and the leakage's shot noise. Extracted CSA with schematic shaper, from the enc bench of run ci 655ceb2 2026-12-23.

<!-- generated: noise -->
Generated from run ci 655ceb2 2026-12-23 by `make datasheet RUN=build/ci/newpeak LABEL="ci 655ceb2 2026-12-23"`. Do not edit it by hand.

| block (e rms) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CSA | 144.2 | 127.4 | 177.9 | 168.1 |
| Rf | 113.9 | 104.1 | 123.4 | 124.7 |
| leakage | 69.9 | 78.0 | 60.7 | 61.8 |
| differentiator | 15.0 | 14.9 | 15.0 | 15.2 |
| Sallen-Key 1 | 42.0 | 41.2 | 43.0 | 42.8 |
| Sallen-Key 2 | 23.5 | 22.6 | 21.5 | 24.5 |
| reference buffer | 14.9 | 14.2 | 16.0 | 15.7 |
| bias | 21.9 | 21.6 | 23.4 | 24.3 |
| shaper, other | 0.0 | 0.0 | 0.0 | 0.0 |
| bench sources | 6.9 | 5.7 | 8.7 | 8.6 |
| **total** | **204.8** | **190.5** | **232.4** | **226.3** |
<!-- end generated: noise -->

![ENC by block at the four corners](enc_split.png)

ENC by block at the four corners, from the same run and bench as the table above.

Supply noise reaches IN through the input pfet, whose source is VDD. The enc bench reads the share of its 0.5 ohm supply resistor and gives 76.2 e per nV/rtHz of white VDD noise at tt, 68.3 e at ss_cold, 87.4 e at ss_hot and 86.6 e at ff_hot (the table under Power and supply at every corner). Added in quadrature to 232.4 e at ss_hot, 1.05 nV/rtHz on VDD reaches the 250 e row, so the supply that feeds the channel needs a filter or a regulator that keeps its noise under about 0.5 nV/rtHz from 10 kHz to 10 MHz.

The channel model (model/channel.py, the model bench) builds the same ENC from block benches at each corner: the input pfet alone at the CSA's operating point, the capacitance on IN, the drawn Rf line's admittance, the CSA block's noise at CSAO and the shaper block's transfer and own noise. At tt, with 0.5 pF on OUT, its terms are 107.5 e for the input device's thermal noise, 59.9 e for its 1/f noise, 114.1 e for the Rf line, 69.9 e for the leakage and 90.5 e for the CSA's other devices and the shaper together, 203.1 e in all against 204.8 e from the transistors (model bench of run ci 655ceb2 2026-12-23, extracted CSA). The sweeps below come from the model with transistor points at the same settings.

![ENC against detector capacitance](enc_vs_cdet.png)

ENC against detector capacitance at tt and ss_hot, from the channel model, with transistor .noise points (`make model-sweeps` on commit 7c92448, whose netlists are the sign-off run's; extracted CSA; the plot and its CSV name the commit).

![ENC against peaking time](enc_vs_peaking.png)

ENC against peaking time at 10 pF, tt and ss_hot, from the channel model, with transistor .noise points (`make model-sweeps` on commit 7c92448, as above).

## Power and supply at every corner

The power row judges the channel at tt (power bench). The table gives the supply current and power at rest at every corner from the headroom bench, which runs the whole channel with 20 pF on OUT and reads VSUP's current over its rest window, and the ENC per nV/rtHz of white noise on VDD from the enc bench's share of its 0.5 ohm supply resistor (the worse of OUT's two loads).

<!-- generated: corners -->
Generated from run ci 655ceb2 2026-12-23 by `make datasheet RUN=build/ci/newpeak LABEL="ci 655ceb2 2026-12-23"`. Do not edit it by hand.

| corner | supply current at rest (uA) | power at rest (mW) | ENC per nV/rtHz on VDD (e) |
|---|---|---|---|
| tt | 717.8 | 1.292 | 76.2 |
| ss_cold | 576.9 | 0.981 | 68.3 |
| ss_hot | 841.0 | 1.430 | 87.4 |
| ff_hot | 902.7 | 1.715 | 86.6 |
<!-- end generated: corners -->

## Area

Device area summed from the netlists (MIM w l m, resistor bodies with their spacing, transistors, MOS capacitors), block by block, with the drawn CSA at its GDS bounding box. np_bias, np_ota and np_shaper are not drawn yet, so their figures are the sum of their devices with no wiring.

<!-- generated: area -->
Generated by model/area.py (make area on commit aa0e670). Do not edit it by hand.

```
block                                                                     um2      mm2   MIM um2   res um2  MOS um2  MOScap  MIM pF
np_bias (XBIAS)                                                          4019   0.0040      2540       832      646       0    5.03
np_csa (XCSA)                                                           33624   0.0336       555     10793     4083   18193    1.03
np_shaper (XSHAPER)                                                     96341   0.0963     72063      8388     4357   11532  142.15
  XSHAPER.XBUF np_ota units=3 cc=52 rz=10 rzw=1 sink=8 pair=32 srcw=4       6825   0.0068      3763      1687      951     423    7.44
  XSHAPER.XA1 np_ota units=5 cc=35.2 rz=10 rzw=1 sink=8 pair=32 srcw=2       5553   0.0056      2285      1687     1158     423    4.50
  XSHAPER.XA2 np_ota units=5 cc=118 rz=3 rzw=1 sink=22 pair=96 srcw=2      19385   0.0194     15036      1677     2248     423   29.92
  np_shaper's own devices                                               64578   0.0646     50979      3337        0   10263  100.28
channel (np_channel)                                                   133983   0.1340     75158     20014     9086   29725  148.21
np_csa drawn (build/gds/np_csa.gds): bounding box 1454.0 x 137.0 um, 199230 um2, 0.1992 mm2 (netlist estimate 0.0336 mm2)
channel with each drawn block at its bounding box: 299589 um2, 0.2996 mm2
```
<!-- end generated: area -->

## Layout

![np_csa layout](np_csa_layout.png)

The drawn CSA core (amplifier, Cf, Rf with its stepped shield, the gate filters' nfet capacitors and the injection array in common centroid), 1454 um by 137 um. The plot is made by `make layout-plot` (its caption names the commit) from build/gds/np_csa.gds, which `make layout` draws from layout/np_csa.py. layout/README.md describes the floor plan.

![np_seq layout](np_seq_layout.png)

The sequencer as routed by the kit's stock OpenROAD flow on sky130hd cells: 98 instances, 763 um2 of cells. The picture is the flow's own final report, shrunk by `make flow`.

## Regenerating this sheet

The results and noise tables and the plots pulse_shape.png, burst_gain.png and enc_split.png are written by doc/datasheet.py from one run's folder:

```
make datasheet RUN=build/signoff/newpeak LABEL="..."
```

RUN is the newpeak run folder, and the np_csa run folder is read beside it (or from CSA_RUN). LABEL names the run in every plot and table note. The script reads the run's spec/values.csv, report.json, netlists/np_csa.spice and the waveforms and post.log files of the pulse, channel and enc benches, and the rows and limits from signoff/newpeak.toml and signoff/np_csa.toml with their locked files. It repeats post.py's steps for the pulse and the burst and stops with an error, writing nothing, when a file, column or figure is missing or when its figures differ from the run's own. The text outside the generated tables is written by hand for run ci 655ceb2 2026-12-23.
