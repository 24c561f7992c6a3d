* np_bias cascode reference and VREF

.subckt np_bias VDD VSS VBP VBPC VBN VBNC VREF

* core branch a
xp1 pa VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ copy of the VBP diode
xp1c VBN VBPC pa VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ m=4 lowers its Vsg so xp1 keeps 0.27 V or more at ss, 1.7 V
xn1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ VBN diode of the bias interface

* core branch b
xp2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ VBP diode of the bias interface
xn2 VBP VBN ns VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ K=8 cuts the current's pull from mirror errors
xrc ns VSS VSS sky130_fd_pr__res_high_po w=0.69 l=23.5
* 11.6 kOhm sets 10 uA at tt. There is no cascode under VBP, which sits near 0.4 V at 1.7 V.

* VBNC branch
xp3 pc VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ 10 uA copy
xp3c VBNC VBPC pc VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ same cascode as xp1c
xn3 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ VBNC diode of the bias interface

* VBPC branch
xp4 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ VBPC diode of the bias interface
xn4 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ 10 uA copy; VBPC can sit at 0.16 V, so no cascode

* VREF branch
xp5 VREF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ a quarter of the reference, 2.5 uA
xp6 VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ low density, Vsg 1.1 V; the reference's rise with heat offsets part of its fall
* Tie the body of xp6 to its source in its own well to avoid a supply term in VREF.

* start-up
xs1 su VBNC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ pull-up, off once VBNC rises
xs2 su VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ outruns xs1 once VBN is up
xs3 VBP su VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ kick from VBP into VBN, reverse biased once running

.ends np_bias
