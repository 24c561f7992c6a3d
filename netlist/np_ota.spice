* np_ota two-stage Miller OTA

* Supply current at tt, 1.8 V: 70 uA (tail 39, output stage 17, sink drive
* 10, cascode gate 2); 55 uA at ss_cold, 89 uA at ff_hot. The pair runs in
* weak inversion from VBN, whose tracking current goes as T/R, and the
* Miller capacitor is MIM, so the gain-bandwidth follows the shaper's R*C.

.subckt np_ota VDD VSS INP INN OUT VBN

* tail
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four bias units, 40 uA for noise

* input pair
XM1 XC INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weak inversion at 20 uA for gm and noise
XM2 DC INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XM1

* cascodes riding on the tail
XM1C X CG XC VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lifts the pair's output resistance
XM2C D CG DC VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XM1C
XMCD CG CG TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.7 L=2 ad=0.2 as=0.2 pd=2.0 ps=2.0 $ its Vgs at 1 uA leaves the pair 0.08 V and the cascodes 0.25 V at ss_cold, where the load sits at 0.92 V

* cascode gate current
XMNB PB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ an eighth of a bias unit, about 1 uA from VBN alone
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the copy below
XMPC CG PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds XMCD, so CG cannot rest on TAIL

* mirror load
XM3 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=4 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W/L 20 at 20 uA, strong inversion keeps its noise low
XM4 X D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=4 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XM3

* output source
XM6 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.5 L=1 m=6 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 17 uA with XM7: output gm near 0.4 mS, above the 0.2 mS of the reference buffer's resistive load

* output sink
XM7 OUT SG VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 m=10 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ ten times XM9, sinks up to 100 uA; small for a fast gate

* sink drive
XM8 P X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.5 L=1 m=3 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ half XM6: with XMB it sets 17 uA at rest in XM6 and XM7
XMB P VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit, 10 uA
XM12 P P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes 10 uA less the XM8 copy
XM13 SG P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies XM12
XM9 SG SG VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one XM7 finger as diode

* compensation
XRZ X CZ VSS sky130_fd_pr__res_high_po w=1 l=15 $ about 5 kOhm, zero near the output pole
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=59 l=59 $ 7 pF, for the second section's 20 pF pad at ff_hot
* estimated wire loads
CWX X VSS 10f $ Miller node: XM4, XM6, XM8 and the compensation
CWD D VSS 10f $ mirror gates across the pair
CWT TAIL VSS 10f $ common source of the pair's 64 fingers
CWP P VSS 5f $ short
CWSG SG VSS 5f $ XM9 to XM7's ten fingers
CWO OUT VSS 20f $ output to the section's network
.ends np_ota
