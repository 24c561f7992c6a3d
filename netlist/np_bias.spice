* np_bias CSA reference, tracking reference and VREF

* Two references. The CSA's reference (VBP) sets its current from an nfet's
* Vgs over a res_high_po: the current holds within -12 % at the slow, cold
* corner and rises about 10 % when hot. The tracking reference is a
* weak-inversion beta multiplier whose current goes as T/R of a res_high_po,
* so the amplifiers' weak-inversion pairs keep gm near ln(K)/R and their
* gain-bandwidth follows the shaper's R*C. VBN takes two thirds of its unit
* from the tracking reference and a third from the CSA's, which makes up the
* pairs' loss of gm/Id at ss_cold.
* Supply current at tt, 1.8 V (32 uA in all): CSA reference 2 x 2.5 uA,
* VBP 5 uA, VBPC 0.5 uA, tracking reference 2 x 2.5 uA, VBN 6.7 + 3.3 uA,
* VBNC 0.5 uA, VREF 2.5 uA, start-up sense 0.5 uA.

.subckt np_bias VDD VSS VBP VBPC VBN VBNC VREF
XNET VDD VSS VBP VBPC VBN VBNC VREF CG CG TA TA np_bias_net
.ends np_bias

* np_bias's devices, with each reference's loop node in two halves so that
* the loop bench can open either loop with a probe: CGO is the drains of xcp1
* and xcn1, CG the rest of cg; TAO is xtp1's drain with the xtn1 diode, TA
* the rest of ta. np_bias ties each pair.
.subckt np_bias_net VDD VSS VBP VBPC VBN VBNC VREF CGO CG TAO TA

* CSA reference: I = Vgs(xcn1) / Rc
xcp1 cgo cp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ copy of the cp diode into xcn1
xcn1 cgo cs VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ its Vgs across Rc sets the current
xcp2 cp cp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ lvt diode leaves xcn2 0.4 V or more at 1.7 V
xcn2 cp cg cs VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ follower that holds xcn1's Vgs on Rc
xcr cs VSS VSS sky130_fd_pr__res_high_po w=1 l=436
+ $ Rc sets 2.5 uA at tt
xcc cg VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
+ $ 5 pF: dominant pole of the xcn1, xcn2 loop; 2 pF rang at tt

* VBP, the CSA's bias unit
xcn3 VBP cs VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ twice xcn1, 5 uA
xcp3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ VBP diode, 5 uA: the CSA's mirrors see the same gate as a W=4 diode at 10 uA

* VBPC, the pfet cascode bias
xcpc VBPC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ a tenth of VBP's diode, 0.5 uA
xcnc VBPC VBPC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ long diode puts VBPC a Vsg plus about 0.3 V below VDD

* CSA reference start-up
xcs1 csu VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ weak pull-up, about 0.1 uA; L=20 fails the binned ss model's parameter check
xcs2 csu cg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ outruns xcs1 once cg is up
xcs3 cp csu cg VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ kick from cp into cg, off once running

* tracking reference: I = n UT ln(16) / Rt
xtp1 tao tp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ copy of the tp diode; L=2 for its output resistance
xtn1 tao tao VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ $ unit device, 0.25 uA a square: weak inversion like the amplifiers' pairs
xtp2 tp tp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ diode of the tracking mirror, 2.5 uA
xtn2 tp ta ts VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ $ K = 16: the positive loop gain, about 1/(1 + ln K), stays 10 dB under 1
xtr ts VSS VSS sky130_fd_pr__res_high_po w=1 l=118.4
+ $ Rt, the shaper's resistor type, sets 2.5 uA at tt

* VBN, the amplifiers' bias unit
xtp3 VBN tp VDD VDD sky130_fd_pr__pfet_01v8 w=10.7 l=2 ad=3.1 as=3.1 pd=22.2 ps=22.2
+ $ two thirds of the unit from the tracking reference, 6.7 uA
xtp5 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.32 l=1 ad=0.38 as=0.38 pd=3.22 ps=3.22
+ $ a third from the CSA reference, 3.3 uA: its flatter law makes up the pairs' loss of gm/Id at ss_cold
xtn3 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ diode of the amplifiers' unit, 10 uA at W=2 L=1

* VBNC, the nfet cascode bias
xtp4 VBNC tp VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ about 0.5 uA
xtn4 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ weak diode, a Vgs plus about 0.2 V

* tracking reference start-up
* The start-up senses a copy of the tracking core's own current: VBN also
* carries the CSA reference's third, which held the kick off with the core
* dead.
xts1 tsu VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ weak pull-up, about 0.1 uA; L=20 fails the binned ss model's parameter check
xtp6 tsn tp VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
+ $ a fifth of the tp diode, 0.5 uA, only while the core runs
xtn6 tsn tsn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ sense diode, about 0.7 V at 0.5 uA
xts2 tsu tsn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ outruns xts1 once the core's copy flows
xts3 tp tsu ta VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ kick from tp into ta, off once running

* VREF
xvp VREF tp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ equal to the tracking reference, 2.5 uA: its rise with heat offsets the diode's fall
xvd VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ Vsg 1.19 to 1.31 V over the corners, the second section's input floor; body on its source in a well of its own

* estimated wire loads
cwvbp VBP VSS 20f $ runs to the CSA
cwvbn VBN VSS 20f $ runs to the shaper
cwvref VREF VSS 20f $ runs to the shaper
cwcg cg VSS 5f $ short local node
cwcp cp VSS 5f $ short local node
cwta ta VSS 5f $ short local node
cwtp tp VSS 5f $ short local node

.ends np_bias_net
