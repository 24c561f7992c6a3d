* np_csa charge-sensitive amplifier
* Folded cascode: pfet input into a degenerated fold-node sink, a pfet mirror
* whose diode closes through a follower, a common-source second stage with
* Miller compensation. Supply current at rest (csa_pulse): 468 uA at tt, 1.8 V;
* 550 uA at ss_hot, where the sink's reference follows VBN's tracking law.

.subckt np_csa VDD VSS IN CSAO TEST_STEP SEL0 SEL1 SEL2 SEL3 VBP VBPC VBN VBNC

* input device and its pfet cascode
xmin ind IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=500 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 mm at 395 uA, between the thermal and 1/f optima
xmpc fold pcg ind VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode hides the input's 2.5 kOhm from the fold node; 100 um2 for low 1/f

* local nfet unit for the cascode reference and the follower sink
* A copy of VBP into a diode at a tenth of VBN's current density: its copies
* need 60 to 90 mV over Vdsat where VBN's gave them 0.15 to 0.23 V, and
* they follow the CSA's own reference, as every other current here does.
xmnp nb VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.6 uA of the CSA reference
xmnd nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ diode at 0.53 uA a square, Vgs within 40 mV of Vth

* pfet cascode reference
* Fed from the flat VBP law, the drop on xrpr follows res_high_po: less at
* the hot, low-R corners, where the cascode needs its volts, and more at the
* cold, high-R one, where the input device does.
xmprn pcr nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 4 uA, 2.5 times the nb diode
xmpr pcr pcr prs VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cascode replica at its current density
xrpr VDD prs VSS sky130_fd_pr__res_high_po w=0.35 l=55 $ 56 kOhm, holds the input device at 0.3 V

* pfet cascode gate filter
* 10 Mohm into an nfet capacitor. pcg rests at 0.29 V (ss_cold) to 0.64 V
* (ff_hot), where the 10400 um2 give 28 to 71 pF: corner 580 Hz at ss_cold,
* 220 to 300 Hz elsewhere. The filter's noise reaches IN through the input
* device's output conductance; its size holds it near 4 e at ss_cold.
xrpf1 pcr pf1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 10 MOhm
xrpf2 pf1 pf2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 10 MOhm
xrpf3 pf2 pf3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 10 MOhm
xrpf4 pf3 pcg VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 10 MOhm
xcpf VSS pcg VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=20 m=20 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ filter capacitor, 54 pF at tt and 28 pF at ss_cold; fingers of w = 26 um for the latch-up rule's 15 um to a tap

* sink reference
* The reference resistor takes most of its current from a copy of VBN,
* whose tracking law (T/R) lifts the sink's current about 16 % at ss_hot
* over tt and 31 % at ff_hot, where the input's gm/Id is lowest; power is
* set at tt. The resistor's node sits near 0.6 V, so these copies stay
* saturated at 1.7 V; the copy feeding the diode sits 0.2 V below VDD at
* ss_hot, so the mirror runs at W/L = 6 for a Vdsat near 0.09 V.
xmtn ptd VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4.4 uA, half the VBN diode
xmtd ptd ptd VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low-Vov diode, 1.1 uA a finger of W/L = 6
xmsrp sinkr ptd VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one finger feeds the diode; Vdsat 0.09 V under its 0.2 V at ss_hot
xmsr sinkr sinkr sinks1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of a sink finger, at the sink's density
xmtc sinks1 ptd VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ two fingers straight into the resistor
xmsrq sinks1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.6 uA of the flatter CSA reference, for ss_cold
xrsr sinks1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=252 $ 119 kOhm, 0.6 V like the sink; sets the sink's 406 uA at tt

* sink gate filter
* 10 Mohm into an nfet capacitor whose gate rests at 1.36 to 1.57 V: 48 pF
* at every corner, corner 330 Hz. Its noise reaches IN through the sink's
* degenerated gm (about 0.6 mS against the input's 6 mS): near 4 e at ss_hot.
xrsf1 sinkr sf1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 10 MOhm
xrsf2 sf1 sf2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 10 MOhm
xrsf3 sf2 sf3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 10 MOhm
xrsf4 sf3 sinkg VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 10 MOhm
xcsf VSS sinkg VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=20 m=12 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ filter capacitor, 48 pF in strong inversion; fingers of w = 26 um keep every n-diffusion within 15 um of the guard ring's tap

* fold-node sink
xmsink fold sinkg sinks VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=78 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 406 uA (tt), 481 uA (ss_hot); long for low gm per current
xrsink sinks VSS VSS sky130_fd_pr__res_high_po w=5.73 l=24.3 $ 1.5 kOhm, 0.5 to 0.68 V: its 4kT/R falls as I/V

* pfet mirror at the fold node, its diode closed through a follower
* The follower shifts the mirror's gate one nfet Vgs below the fold node, so
* the fold node rests Vsg - Vgs (0.5 to 0.6 V) below VDD instead of one Vsg,
* and the sink gets those volts as degeneration. KCL at the fold node sets
* the diode's current, so the follower's noise does not reach the copy.
xmmd fold mg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 11 uA diode; Vov near 0.3 V, low in gm per current yet wide enough that mg keeps the follower sink's volts while Cc's slewing current adds about 10 uA
xmmo hz mg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 to 1 copy, the inversion the two-stage loop needs
xmf VDD fold mg VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower near weak inversion: its low Vgs keeps the fold node under the cascode at ff_hot; its pole must stay well above the fold pole
xmfs mg nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 m=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 12.4 uA, 8 times the nb diode, for the follower pole; Vdsat near 70 mV, so it stays saturated while mg dips 0.15 to 0.23 V at 50 fC; its noise is held off by the diode loop

* high-impedance node sink reference
xmhrp hzr VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, a copy of the VBP diode (W=2 at 5 uA)
xmhr hzr hzr hrs VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the sink below as diode
xrhr hrs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=64 $ 31 kOhm, 0.15 V degeneration

* high-impedance node sink gate filter
* 10 Mohm into an nfet capacitor at 1.05 V: 7.9 pF, corner 2 kHz. The node
* sink's degeneration and the mirror hold its noise near 2 e.
xrhf1 hzr hf1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 10 MOhm
xrhf2 hf1 hf2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 10 MOhm
xrhf3 hf2 hf3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 10 MOhm
xrhf4 hf3 hzg VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 10 MOhm
xchf VSS hzg VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=20 m=2 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ filter capacitor, 7.9 pF

* high-impedance node sink
xmhz hz hzg hzs VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 11 uA: its noise and the mirror's go straight into the signal
xrhz hzs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=32 $ 16 kOhm, 0.17 V degeneration

* second stage
xm2 CSAO hz VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ common source, strong pull-down; gm near 0.25 mS
xm2p CSAO VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 19 uA pull-up, L=2 for gain

* Miller compensation
xrz hz cz VSS sky130_fd_pr__res_high_po w=0.69 l=30 $ 15 kOhm: the zero sits above the fold pole, so the loop crosses lower and keeps 11 dB of gain margin at ss_cold, 1 pF (20 kOhm gave 8.4 dB)
xcc cz CSAO sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.58 pF sets the loop crossing, 64 deg or more at 1 pF with the extracted core

* feedback capacitor
xcf IN CSAO sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75 $ 100 fF with its 4.8 fF of drawn plate edges, one square

* feedback resistor
xrf1 IN rf1 rfsh1 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf2 rf1 rf2 rfsh2 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf3 rf2 rf3 rfsh3 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf4 rf3 rf4 rfsh4 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf5 rf4 rf5 rfsh5 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf6 rf5 rf6 rfsh6 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf7 rf6 rf7 rfsh7 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf8 rf7 rf8 rfsh8 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf9 rf8 rf9 rfsh9 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf10 rf9 rf10 rfsh10 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf11 rf10 rf11 rfsh11 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf12 rf11 rf12 rfsh12 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf13 rf12 rf13 rfsh13 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf14 rf13 rf14 rfsh14 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf15 rf14 rf15 rfsh15 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf16 rf15 rf16 rfsh16 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf17 rf16 rf17 rfsh17 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf18 rf17 rf18 rfsh18 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf19 rf18 rf19 rfsh19 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf20 rf19 CSAO rfsh20 sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm

* injection units
xcu0_1 IN far0 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ 25 fF unit with its 1.3 fF of drawn plate edges
xcu1_1 IN far1 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ 25 fF unit with its 1.3 fF of drawn plate edges
xcu1_2 IN far1 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ 25 fF unit with its 1.3 fF of drawn plate edges
xcu2_1 IN far2 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ 25 fF unit with its 1.3 fF of drawn plate edges
xcu2_2 IN far2 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ 25 fF unit with its 1.3 fF of drawn plate edges
xcu2_3 IN far2 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ 25 fF unit with its 1.3 fF of drawn plate edges
xcu2_4 IN far2 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ 25 fF unit with its 1.3 fF of drawn plate edges
xcu3_1 IN far3 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ 25 fF unit with its 1.3 fF of drawn plate edges
xcu3_2 IN far3 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ 25 fF unit with its 1.3 fF of drawn plate edges
xcu3_3 IN far3 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ 25 fF unit with its 1.3 fF of drawn plate edges
xcu3_4 IN far3 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ 25 fF unit with its 1.3 fF of drawn plate edges
xcu3_5 IN far3 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ 25 fF unit with its 1.3 fF of drawn plate edges
xcu3_6 IN far3 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ 25 fF unit with its 1.3 fF of drawn plate edges
xcu3_7 IN far3 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ 25 fF unit with its 1.3 fF of drawn plate edges
xcu3_8 IN far3 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ 25 fF unit with its 1.3 fF of drawn plate edges

* bit 0 switch
xmi0p selb0 SEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xmi0n selb0 SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter pull-down
xmt0n far0 SEL0 TEST_STEP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ settles 200 fF in under 1 ns
xmt0p far0 selb0 TEST_STEP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, pfet half of the TEST_STEP gate
xmg0n far0 selb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, nfet half of the VSS gate
xmg0p far0 SEL0 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, pfet half of the VSS gate

* bit 1 switch
xmi1p selb1 SEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xmi1n selb1 SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter pull-down
xmt1n far1 SEL1 TEST_STEP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ settles 200 fF in under 1 ns
xmt1p far1 selb1 TEST_STEP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, pfet half of the TEST_STEP gate
xmg1n far1 selb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, nfet half of the VSS gate
xmg1p far1 SEL1 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, pfet half of the VSS gate

* bit 2 switch
xmi2p selb2 SEL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xmi2n selb2 SEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter pull-down
xmt2n far2 SEL2 TEST_STEP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ settles 200 fF in under 1 ns
xmt2p far2 selb2 TEST_STEP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, pfet half of the TEST_STEP gate
xmg2n far2 selb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, nfet half of the VSS gate
xmg2p far2 SEL2 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, pfet half of the VSS gate

* bit 3 switch
xmi3p selb3 SEL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xmi3n selb3 SEL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter pull-down
xmt3n far3 SEL3 TEST_STEP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ settles 200 fF in under 1 ns
xmt3p far3 selb3 TEST_STEP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, pfet half of the TEST_STEP gate
xmg3n far3 selb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, nfet half of the VSS gate
xmg3p far3 SEL3 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, pfet half of the VSS gate

* stepped driven shield under Rf
* Each Rf segment lies over a well of its own, tapped from a divider on CSAO
* at the segment's share of the feedback swing. The segments' substrate
* capacitance then carries almost no signal current, so the 50 Mohm line
* feeds back like a resistor and the pole-zero network cancels an
* exponential decay. The divider's noise reaches IN only through the 11 fF
* of each segment.
xrsh0 VSS rfsh1 VSS sky130_fd_pr__res_high_po w=1 l=14.22 $ 5 kohm, half step at each end
xrsh1 rfsh1 rfsh2 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh2 rfsh2 rfsh3 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh3 rfsh3 rfsh4 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh4 rfsh4 rfsh5 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh5 rfsh5 rfsh6 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh6 rfsh6 rfsh7 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh7 rfsh7 rfsh8 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh8 rfsh8 rfsh9 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh9 rfsh9 rfsh10 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh10 rfsh10 rfsh11 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh11 rfsh11 rfsh12 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh12 rfsh12 rfsh13 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh13 rfsh13 rfsh14 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh14 rfsh14 rfsh15 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh15 rfsh15 rfsh16 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh16 rfsh16 rfsh17 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh17 rfsh17 rfsh18 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh18 rfsh18 rfsh19 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh19 rfsh19 rfsh20 VSS sky130_fd_pr__res_high_po w=1 l=29.62 $ 10 kohm step, 200 kohm in all
xrsh20 rfsh20 CSAO VSS sky130_fd_pr__res_high_po w=1 l=14.22 $ 5 kohm, half step at each end

.ends np_csa
