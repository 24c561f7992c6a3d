* three fingers of one device, one of another, and wiring capacitance
.subckt cell A B G VDD
X0 A G B VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=3 ps=8 w=5 l=0.18
X1 B G A VDD sky130_fd_pr__pfet_01v8 ad=2 pd=5 as=2 ps=6 w=5 l=0.18
X2 A G B VDD sky130_fd_pr__pfet_01v8 ad=3 pd=6 as=1 ps=4 w=5 l=0.18
X3 A G B VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.18
R0 A B 1k
C0 A G 1.5f
.ends cell
