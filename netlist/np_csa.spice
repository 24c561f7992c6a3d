* np_csa charge-sensitive amplifier
* Folded cascode: pfet input into a degenerated fold-node sink, a pfet mirror
* whose diode closes through a follower, a common-source second stage with
* Miller compensation. Supply current at tt, 1.8 V, at rest: 465 uA (csa_pulse).

.subckt np_csa VDD VSS IN CSAO TEST_STEP SEL0 SEL1 SEL2 SEL3 VBP VBPC VBN VBNC

* input device and its pfet cascode
xmin ind IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=500 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 mm at 395 uA, between the thermal and 1/f optima
xmpc fold pcg ind VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode hides the input's 2.5 kOhm from the fold node; 100 um2 for low 1/f

* pfet cascode reference
xmprn pcr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA from VBN
xmpr pcr pcr prs VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cascode replica at its current density
xrpr VDD prs VSS sky130_fd_pr__res_high_po w=0.35 l=55 $ 56 kOhm, holds the input device at 0.3 V

* pfet cascode gate filter
xrpf1 pcr pf1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrpf2 pf1 pf2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrpf3 pf2 pf3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrpf4 pf3 pf4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrpf5 pf4 pf5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrpf6 pf5 pf6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrpf7 pf6 pf7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrpf8 pf7 pf8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrpf9 pf8 pf9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrpf10 pf9 pf10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrpf11 pf10 pf11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrpf12 pf11 pf12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrpf13 pf12 pf13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrpf14 pf13 pf14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrpf15 pf14 pf15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrpf16 pf15 pcg VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xcpf pcg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11 $ 20 pF, corner near 200 Hz

* sink reference
xmsrp sinkr VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, a copy of the VBP diode (W=2 at 5 uA)
xmsr sinkr sinkr sinks1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one sink finger as diode
xrsr sinks1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=274 $ 130 kOhm, 0.7 V like the sink

* sink gate filter
xrsf1 sinkr sf1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf2 sf1 sf2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf3 sf2 sf3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf4 sf3 sf4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf5 sf4 sf5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf6 sf5 sf6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf7 sf6 sf7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf8 sf7 sf8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf9 sf8 sf9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf10 sf9 sf10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf11 sf10 sf11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf12 sf11 sf12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf13 sf12 sf13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf14 sf13 sf14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf15 sf14 sf15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf16 sf15 sf16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf17 sf16 sf17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf18 sf17 sf18 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf19 sf18 sf19 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf20 sf19 sf20 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf21 sf20 sf21 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf22 sf21 sf22 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf23 sf22 sf23 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf24 sf23 sf24 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf25 sf24 sf25 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf26 sf25 sf26 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf27 sf26 sf27 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf28 sf27 sf28 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf29 sf28 sf29 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf30 sf29 sf30 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf31 sf30 sf31 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xrsf32 sf31 sinkg VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 80 MOhm
xcsf sinkg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22 $ 40 pF, corner near 50 Hz

* fold-node sink
xmsink fold sinkg sinks VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=78 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 405 uA (tt), long for low gm per current
xrsink sinks VSS VSS sky130_fd_pr__res_high_po w=5.73 l=27.8 $ 1.7 kOhm, 0.6 to 0.69 V: its 4kT/R falls as I/V

* pfet mirror at the fold node, its diode closed through a follower
* The follower shifts the mirror's gate one nfet Vgs below the fold node, so
* the fold node rests Vsg - Vgs (0.5 to 0.6 V) below VDD instead of one Vsg,
* and the sink gets those volts as degeneration. KCL at the fold node sets
* the diode's current, so the follower's noise does not reach the copy.
xmmd fold mg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 11 uA diode; Vov near 0.4 V for low gm per current
xmmo hz mg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 to 1 copy, the inversion the two-stage loop needs
xmf VDD fold mg VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower; its pole must stay well above the fold pole
xmfs mg VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 15 uA from VBN, for the follower pole; its noise is held off by the diode loop

* high-impedance node sink reference
xmhrp hzr VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, a copy of the VBP diode (W=2 at 5 uA)
xmhr hzr hzr hrs VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the sink below as diode
xrhr hrs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=64 $ 31 kOhm, 0.15 V degeneration

* high-impedance node sink gate filter
xrhf1 hzr hf1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrhf2 hf1 hf2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrhf3 hf2 hf3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrhf4 hf3 hf4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrhf5 hf4 hf5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrhf6 hf5 hf6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrhf7 hf6 hf7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrhf8 hf7 hf8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrhf9 hf8 hf9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrhf10 hf9 hf10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrhf11 hf10 hf11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrhf12 hf11 hf12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrhf13 hf12 hf13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrhf14 hf13 hf14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrhf15 hf14 hf15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xrhf16 hf15 hzg VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 40 MOhm
xchf hzg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 $ 11 pF, corner near 400 Hz

* high-impedance node sink
xmhz hz hzg hzs VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 11 uA: its noise and the mirror's go straight into the signal
xrhz hzs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=32 $ 16 kOhm, 0.17 V degeneration

* second stage
xm2 CSAO hz VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ common source, strong pull-down; gm near 0.25 mS
xm2p CSAO VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 19 uA pull-up, L=2 for gain

* Miller compensation
xrz hz cz VSS sky130_fd_pr__res_high_po w=0.69 l=50 $ 25 kOhm, zero near the fold pole of the 11 uA diode
xcc cz CSAO sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF sets the loop crossing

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
