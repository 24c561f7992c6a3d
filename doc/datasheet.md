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
| IN | input | rests 43 to 61 mV above CSAO, 0.83 V (ss_cold) to 1.33 V (ff_hot) | detector input, DC coupled, for positive charge and up to 1 nA of leakage current into the pin |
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
| power-up | OUT and CSAO reach rest within 6.3 ms after supply ramps of 1 us and of 1 ms (powerup bench, all four corners) |

The results are simulated at four corners, each a combination of process, supply, temperature and the kit's resistor and capacitor corners:

| corner | process | VDD | temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | -20 C | high |
| ss_hot | ss | 1.7 V | 85 C | low |
| ff_hot | ff | 1.9 V | 85 C | low |

## Results

Every figure comes from one sign-off run: `.ci/run` on a clean clone of commit 3815747 on 2026-12-23 with an empty HOME (`signoff run signoff/newpeak.toml` and `signoff run signoff/np_csa.toml`). Each channel row simulates the drawn CSA core as extracted from its layout (capacitance only) with np_bias, np_ota and np_shaper as schematic netlists, which the netlist column calls "extracted CSA". The run's own values.csv writes "schematic" in its netlist column for every channel row, which does not tell this apart, but the run's np_csa netlist is the extraction. The startup row simulates np_bias alone as a schematic. The csa_inject row and the DRC and LVS rows come from the np_csa run, which simulates the extracted core alone.

np_ota and np_shaper changed after this run (no cascodes in np_ota, Cd 20 pF with the first section re-solved, OUT's capacitor 20 pF, DC filters on nfet capacitors). Until the next sign-off run regenerates the tables below, README.md (section "The shaper after the headroom and area step") gives the figures of the changed shaper, run bench by bench.

The tt column gives the value at the typical corner (the least and the greatest where a row has several loads, detectors or mismatch samples there). The worst column is the value that the run's report gives as the row's worst, with where it was measured. A stretch row is printed and gates nothing. A row marked open is missed and stands in `signoff/pending` with its reasons and attempts. The model's rows compare the channel model, built from block benches of the extracted CSA, with the transistor ENC at the same corner. The sequencer's rows come from Icarus on the RTL and its kit gates and from the stock OpenROAD flow at the kit's slow and fast libraries with a 5 % derate.

<!-- generated: results -->
Generated from run ci 3815747 2026-12-23 by `make datasheet RUN=build/signoff/newpeak LABEL="ci 3815747 2026-12-23"`. Do not edit it by hand.

| row | limit | tt | worst (where) | netlist | status |
|---|---|---|---|---|---|
| enc | at most 250 e rms | 202.9 | 231.6 (ss_hot) | extracted CSA | met |
| enc_stretch (stretch, tt only) | at most 180 e rms | 202.9 | 202.9 (tt) | extracted CSA | stretch |
| gain | 8.5 to 11.5 mV/fC | 9.732 to 9.814 | 8.666 (ss_cold) | extracted CSA | met |
| peaking | 0.75 to 1.3 us | 0.9979 to 0.9995 | 0.7873 (ss_hot) | extracted CSA | met |
| undershoot_stretch (stretch) | at most 3 % of peak | 0.2309 | 1.187 (ff_hot) | extracted CSA | stretch |
| inl | at most 1 % of full scale | 0.1516 | 0.3591 (ff_hot) | extracted CSA | met |
| inject | at most 5 % | 0.9091 | 3.035 (ss_cold) | extracted CSA | met |
| power (tt only) | at most 1.3 mW | 1.294 | 1.294 (tt) | extracted CSA | met |
| model_agreement (tt only) | at most 15 % | 0.871 | 0.871 (tt) | model, from block benches of the extracted CSA | met |
| function_tt (tt only) | 8.5 to 11.5 mV/fC | 9.781 | 9.781 (tt) | extracted CSA | met |
| function | 8.5 to 11.5 mV/fC | 9.781 | 8.606 (ss_cold) | extracted CSA | met |
| csa_stability (cdet 1p, 10p) | at least 60 deg | 68.11 to 77.64 | 64.02 (ss_cold cdet=1p) | extracted CSA | met |
| shaper_stability | at least 60 deg | 67.69 | 61.78 (ff_hot) | extracted CSA | met |
| startup | 5 to 20 uA | 9.856 to 10.18 | 7.912 (ss_cold) | schematic np_bias alone | met |
| gain_mismatch (16 samples) | 8.5 to 11.5 mV/fC | 9.656 to 9.921 | 9.656 (tt sample 4) | extracted CSA | met |
| inject_mismatch (16 samples) | at most 5 % | 0.6689 to 1.746 | 1.746 (tt sample 7) | extracted CSA | met |
| seq_bench (tt only) | at most 0 | 0 | 0 (tt) | RTL and kit gates | met |
| seq_reset (tt only) | at most 0 | 0 | 0 (tt) | RTL and kit gates | met |
| seq_route (tt only) | at most 0 | 0 | 0 (tt) | routed gates | met |
| seq_setup (tt only) | at least 0 ns | 398.2 | 398.2 (tt) | routed gates | met |
| seq_hold (tt only) | at least 0 ns | 0.1338 | 0.1338 (tt) | routed gates | met |
| powerup_out | 0.6 to 1.5 V | 1.206 | 1.232 (ff_hot) | extracted CSA | met |
| powerup_csao | 0.5 to 1.5 V | 1.014 to 1.015 | 1.283 (ff_hot) | extracted CSA | met |
| shaper_gain_margin | at least 10 dB | 17.58 | 15.77 (ss_hot) | extracted CSA | met |
| model_agreement_corners | at most 15 % | 0.871 | 1.112 (ff_hot) | model, from block benches of the extracted CSA | met |
| bias_stability | at least 60 deg | 74.91 | 73.44 (ff_hot) | extracted CSA | met |
| bias_gain_margin | at least 10 dB | 10.67 | 10.38 (ss_cold) | extracted CSA | met |
| reference_ripple | at most 0.5 uA | 0.01406 | 0.0187 (ff_hot) | schematic np_bias alone | met |
| csa_inject | at most 5 % | 0.9586 | 1.746 (ss_cold) | extracted CSA (np_csa run) | met |
| np_csa DRC | no violation | no violation |  | layout | met |
| np_csa LVS | match | 175 devices and 13 ports match |  | layout | met |
<!-- end generated: results -->

Every row is met. ENC is the worse of OUT's two loads (0.5 pF and 20 pF), which differ by less than 0.3 e at every corner. The enc stretch row is missed (202.9 e at tt against 180 e) and the undershoot stretch row is met (0.23 % at tt, 1.19 % at ff_hot). The project's own plan targets that are not met (the CSA's devices other than the input device, the second section's noise above 2 MHz at 0.5 pF, the amplifier's stand-alone noise) stand in `signoff/pending` with their figures. The drawn core measures 0.28 mm2.

## Limits of these figures

The corners above are those of the sign-off. Each block's shortest bench was also run at the crossings of the specification's ranges (doc/crossings.md, `make crossings`, outside CI, extracted CSA except csa_pulse on the schematic). At ss, 1.7 V and -20 C with the kit's resistors and capacitors low, the peaking time is 0.738 us, below the 0.75 us limit, and the CSA's second stage leaves saturation by 132 mV after 50 fC. At ff_hot one CSA device leaves saturation by 11 mV at the strobe's return (the inject and function rows are met there), and the CSA's rise time is 53 to 69 ns against the design's 50 ns. These cases stand in `signoff/pending` as crossings.

ngspice drops the temperature coefficient of the kit's res_xhigh_po body, so Rf keeps its 25 C value at -20 and 85 C in every bench. ENC already carries Rf's noise at the corner's temperature. By hand analysis (README, Limits of the simulation), silicon would add a pole-zero tail of about 2.3 % of the peak at -20 C and 3.5 % at 85 C, which only the undershoot sees. The power row excludes the sequencer's clock power, which ngspice does not simulate, and ENC is from .noise at rest, not from a transient.

## Pulse shape

![Pulse after 10 fC at the four corners](pulse_shape.png)

OUT after a 10 fC charge at the four corners, with 20 pF at OUT, baseline removed and time counted from the charge's arrival. Extracted CSA with schematic shaper, from the pulse bench of run ci 3815747 2026-12-23 (spec/pulse/CORNER/pulse.dat). The legend gives each corner's gain and peaking time. The overshoot above the baseline after the peak is what the undershoot stretch row measures, after 50 fC.

## Gain from one test burst

![Test burst and its four-point line](burst_gain.png)

One burst of the sequencer at tt: OUT during the burst (left) and the four negative peaks against the replica charges with their fitted line (right). The slope is the function row's figure. Extracted CSA with schematic shaper, sequencer in Icarus through d_cosim, from the channel bench of run ci 3815747 2026-12-23 (spec/channel/tt).

## Noise

ENC is the output noise from .noise (1 Hz to 1 GHz) divided by the peak response to one electron, with a 10 pF and 1 nA detector, at both ends of OUT's load range; the table splits the worse of the two (0.5 pF at every corner of this run) by block in quadrature. Rf and the leakage are the noise-only sources that the enc bench adds for the kit's silent resistor and the leakage's shot noise. Extracted CSA with schematic shaper, from the enc bench of run ci 3815747 2026-12-23.

<!-- generated: noise -->
Generated from run ci 3815747 2026-12-23 by `make datasheet RUN=build/signoff/newpeak LABEL="ci 3815747 2026-12-23"`. Do not edit it by hand.

| block (e rms) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CSA | 145.3 | 125.2 | 179.1 | 170.5 |
| Rf | 112.9 | 101.5 | 122.8 | 123.6 |
| leakage | 68.6 | 75.3 | 60.0 | 60.7 |
| differentiator | 10.4 | 10.1 | 10.5 | 10.5 |
| Sallen-Key 1 | 32.2 | 31.1 | 33.3 | 32.9 |
| Sallen-Key 2 | 21.6 | 20.6 | 21.9 | 22.4 |
| reference buffer | 14.1 | 13.3 | 15.1 | 14.8 |
| bias | 26.5 | 23.9 | 29.6 | 34.6 |
| shaper, other | 0.0 | 0.0 | 0.0 | 0.0 |
| bench sources | 7.0 | 5.7 | 8.6 | 8.6 |
| **total** | **202.9** | **184.1** | **231.6** | **226.3** |
<!-- end generated: noise -->

![ENC by block at the four corners](enc_split.png)

ENC by block at the four corners, from the same run and bench as the table above.

Supply noise reaches IN through the input pfet, whose source is VDD. The enc bench reads the share of its 0.5 ohm supply resistor and gives 76.9 e per nV/rtHz of white VDD noise at tt, 68.1 e at ss_cold, 86.7 e at ss_hot and 86.5 e at ff_hot (run ci 3815747 2026-12-23). Added in quadrature to 231.6 e at ss_hot, 1.1 nV/rtHz on VDD reaches the 250 e row, so the supply that feeds the channel needs a filter or a regulator that keeps its noise under about 0.5 nV/rtHz from 10 kHz to 10 MHz.

The channel model (model/channel.py, the model bench) builds the same ENC from block benches at each corner: the input pfet alone at the CSA's operating point, the capacitance on IN, the drawn Rf line's admittance, the CSA block's noise at CSAO and the shaper block's transfer and own noise. At tt, with 0.5 pF on OUT, its terms are 109.4 e for the input device's thermal noise, 60.3 e for its 1/f noise, 113.1 e for the Rf line, 68.6 e for the leakage and 85.8 e for the CSA's other devices and the shaper together, 201.1 e in all against 202.9 e from the transistors (model bench of run ci 3815747 2026-12-23, extracted CSA). The sweeps below come from the model with transistor points at the same settings.

![ENC against detector capacitance](enc_vs_cdet.png)

ENC against detector capacitance, from the channel model, with transistor .noise points (`make model-sweeps`, which writes the plot and its CSV).

![ENC against peaking time](enc_vs_peaking.png)

ENC against peaking time, from the channel model, with transistor .noise points (`make model-sweeps`, which writes the plot and its CSV).

## Power and supply at every corner

The power row judges the channel at tt (power bench). The table gives the supply current and power at rest at every corner from the headroom bench, which runs the whole channel with 20 pF on OUT and reads VSUP's current over its rest window, and the ENC per nV/rtHz of white noise on VDD from the enc bench's share of its 0.5 ohm supply resistor (the worse of OUT's two loads).

<!-- generated: corners -->
<!-- end generated: corners -->

## Area

Device area summed from the netlists (MIM w l m, resistor bodies with their spacing, transistors, MOS capacitors), block by block, with the drawn CSA at its GDS bounding box. np_bias, np_ota and np_shaper are not drawn yet, so their figures are the sum of their devices with no wiring.

<!-- generated: area -->
<!-- end generated: area -->

## Layout

![np_csa layout](np_csa_layout.png)

The drawn CSA core (amplifier, Cf, Rf with its stepped shield and the injection array in common centroid), about 1.9 mm by 142 um. The plot is made by `make layout-plot` from build/gds/np_csa.gds, which `make layout` draws from layout/np_csa.py. layout/README.md describes the floor plan.

![np_seq layout](np_seq_layout.png)

The sequencer as routed by the kit's stock OpenROAD flow on sky130hd cells: 98 instances, 763 um2 of cells. The picture is the flow's own final report, shrunk by `make flow`.

## Regenerating this sheet

The results and noise tables and the plots pulse_shape.png, burst_gain.png and enc_split.png are written by doc/datasheet.py from one run's folder:

```
make datasheet RUN=build/signoff/newpeak LABEL="..."
```

RUN is the newpeak run folder, and the np_csa run folder is read beside it (or from CSA_RUN). LABEL names the run in every plot and table note. The script reads the run's spec/values.csv, report.json, netlists/np_csa.spice and the waveforms and post.log files of the pulse, channel and enc benches, and the rows and limits from signoff/newpeak.toml and signoff/np_csa.toml with their locked files. It repeats post.py's steps for the pulse and the burst and stops with an error, writing nothing, when a file, column or figure is missing or when its figures differ from the run's own. The text outside the generated tables is written by hand for run ci 3815747 2026-12-23.
