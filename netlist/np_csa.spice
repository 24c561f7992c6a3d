* np_csa charge-sensitive amplifier

.subckt np_csa VDD VSS IN CSAO TEST_STEP SEL0 SEL1 SEL2 SEL3 VBP VBPC VBN VBNC

* input device
xmin fold IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 m=480 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.4 mm for thermal noise at 400 uA, L from the ENC sweep

* local sink reference
xmref ref VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the bias diode, about 4 uA
xmrefc refp VBNC ref VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode holds the mirror against VDD
xmrefp refp refp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local diode, about 4 uA
xmrefm sinkd refp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy into the sink diode
xmsinkd sinkd sinkd sinkr VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of the sink
xrsinkd sinkr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6 $ 24.5 kOhm, 105 times the sink's degeneration

* sink gate filter
xrsinkf sinkd sinkg VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271 $ 2 MOhm
xcsinkf sinkg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF plus the sink's 3.5 pF gate, corner near 15 kHz

* fold-node sink
xmsink fold sinkg sinks VSS sky130_fd_pr__nfet_01v8 w=5 l=1 m=105 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 420 uA, long for low gm per current
xrsink sinks VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.82 $ 233 Ohm, 0.1 V degeneration

* nfet cascode and its booster
xmncas hz casg fold VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weak inversion at 30 uA, moderate at 400 uA
xmboost boostd fold VSS VSS sky130_fd_pr__nfet_03v3_nvt w=0.5 l=0.9 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ native, narrow: holds the fold node near 0.3 V
xmboostc casg VBNC boostd VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode lifts the booster's gain from 20
xcboost casg VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF keeps the booster loop below the fold pole
xmboostl casg VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA

* pfet cascode load
xmpcas hz VBPC pcas VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.5 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hvt lifts the ceiling of hz, width keeps the load saturated
xmpload pcas VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 30 uA, three bias units

* output buffer
xmbuf VDD hz CSAO VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.58 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ native, L sets a level shift near +0.1 V
xmbufpd CSAO VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 uA pull-down, above the load current of a 0.5 V step

* compensation
xccomp hz VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF dominant pole

* feedback capacitor
xcf IN CSAO sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF, one square

* feedback resistor
xrf1 IN rf1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf2 rf1 rf2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf3 rf2 rf3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf4 rf3 rf4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf5 rf4 rf5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf6 rf5 rf6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf7 rf6 rf7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf8 rf7 rf8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf9 rf8 rf9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf10 rf9 rf10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf11 rf10 rf11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf12 rf11 rf12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf13 rf12 rf13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf14 rf13 rf14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf15 rf14 rf15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf16 rf15 rf16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf17 rf16 rf17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf18 rf17 rf18 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf19 rf18 rf19 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm
xrf20 rf19 CSAO VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 MOhm segment of 50 MOhm

* injection units
xcu0_1 IN far0 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386 $ 25 fF unit
xcu1_1 IN far1 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386 $ 25 fF unit
xcu1_2 IN far1 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386 $ 25 fF unit
xcu2_1 IN far2 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386 $ 25 fF unit
xcu2_2 IN far2 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386 $ 25 fF unit
xcu2_3 IN far2 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386 $ 25 fF unit
xcu2_4 IN far2 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386 $ 25 fF unit
xcu3_1 IN far3 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386 $ 25 fF unit
xcu3_2 IN far3 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386 $ 25 fF unit
xcu3_3 IN far3 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386 $ 25 fF unit
xcu3_4 IN far3 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386 $ 25 fF unit
xcu3_5 IN far3 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386 $ 25 fF unit
xcu3_6 IN far3 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386 $ 25 fF unit
xcu3_7 IN far3 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386 $ 25 fF unit
xcu3_8 IN far3 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386 $ 25 fF unit

* bit 0 switch
xmi0p selb0 SEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xmi0n selb0 SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt0n far0 SEL0 TEST_STEP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ settles 200 fF in under 1 ns
xmt0p far0 selb0 TEST_STEP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg0n far0 selb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg0p far0 SEL0 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 1 switch
xmi1p selb1 SEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xmi1n selb1 SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt1n far1 SEL1 TEST_STEP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ settles 200 fF in under 1 ns
xmt1p far1 selb1 TEST_STEP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg1n far1 selb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg1p far1 SEL1 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 2 switch
xmi2p selb2 SEL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xmi2n selb2 SEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt2n far2 SEL2 TEST_STEP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ settles 200 fF in under 1 ns
xmt2p far2 selb2 TEST_STEP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg2n far2 selb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg2p far2 SEL2 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 3 switch
xmi3p selb3 SEL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xmi3n selb3 SEL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt3n far3 SEL3 TEST_STEP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ settles 200 fF in under 1 ns
xmt3p far3 selb3 TEST_STEP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg3n far3 selb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg3p far3 SEL3 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cwin IN VSS 100f $ estimated wire load
cwhz hz VSS 20f $ estimated wire load
cwout CSAO VSS 100f $ estimated wire load

.ends np_csa
