* np_ota two-stage Miller OTA

* The pair runs in weak inversion from VBN, whose tracking current goes as
* T/R, and the Miller capacitor is MIM, so the gain-bandwidth follows the
* shaper's R*C. Each instance sets its own bias units (the tail, 10 uA
* each), Miller capacitor, nulling resistor, sink fingers (about 1.25 uA
* each at rest) and pair width for its load.
* Supply current at tt, 1.8 V: 10 uA a unit, 1.25 uA a sink finger and
* about 4 uA of mirrors; the defaults (4 units, 16 fingers) draw about
* 64 uA. np_shaper's three draw 220 uA together (its header).

.subckt np_ota VDD VSS INP INN OUT VBN units=4 cc=59 rz=15 rzw=1 sink=16 pair=32

* tail
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m={units} ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias units of 10 uA: noise and slew

* input pair
XM1 XC INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m={pair} ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weak inversion for gm and noise; wider lowers Vgs where the inputs follow OUT down
XM2 DC INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m={pair} ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XM1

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
XM6 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.5 L=1 m=6 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ W/L 21 at 15 to 30 uA: X rests near D

* output sink
* XM7 is a current source at DC and follows X through XCAC above the bias
* corner, so the output pushes and pulls with no low-current mirror in the
* signal path.
XMPS SB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ third copy of XMPB, about 1.2 uA
XM9 SB SB VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ one XM7 finger as diode
XRSG SB SG VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 0.93 Mohm with XCAC: corner near 85 kHz
XCAC X SG sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, X's swing reaches SG undivided
XM7 OUT SG VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=1 m={sink} ad=0.487 as=0.487 pd=3.94 ps=3.94 $ copies of XM9, 1.25 uA each at rest, far more when X rises

* compensation
XRZ X CZ VSS sky130_fd_pr__res_high_po w={rzw} l={rz} $ above 1/gm of the output stage: a left-half-plane zero near the loaded output pole
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc} $ sets the gain-bandwidth with the pair; its C dV/dt of OUT must stay well inside the tail current
* estimated wire loads
CWX X VSS 10f $ Miller node: XM4, XM6, XCAC and the compensation
CWD D VSS 10f $ mirror gates across the pair
CWT TAIL VSS 10f $ common source of the pair's fingers
CWSG SG VSS 5f $ XRSG and XCAC to XM7's fingers
CWO OUT VSS 20f $ output to the section's network
.ends np_ota
