* np_ota two-stage Miller OTA

.subckt np_ota VDD VSS INP INN OUT VBN

* tail
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four bias units, 40 uA for noise

* input pair
XM1 XC INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weak inversion, gm/Id near 24
XM2 DC INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XM1

* cascodes riding on the tail
XM1C X CG XC VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lifts the pair's output resistance
XM2C D CG DC VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XM1C
XMCD CG CG TAIL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak device, its Vgs sets the pair's Vds
XMPC CG D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 uA, a fortieth of the load

* mirror load
XM3 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=4 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ strong inversion, low gm for noise
XM4 X D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=4 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XM3

* output source
XM6 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weak inversion at 7 uA, sources well over 40 uA

* output sink
XM7 OUT SG VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 m=10 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ ten times XM9, sinks up to 100 uA; small for a fast gate

* sink drive
XM8 P X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four thirds of XM6, sets the quiescent current
XMB P VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit, 10 uA
XM12 P P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes 10 uA less the XM8 copy
XM13 SG P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies XM12
XM9 SG SG VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one XM7 finger as diode

* compensation
XRZ X CZ VSS sky130_fd_pr__res_high_po w=1 l=15 $ zero near the output pole
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 $ 6 pF
.ends np_ota
