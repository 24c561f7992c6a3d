* Netlist cut for the channel model's parser: an input pfet, a second pfet
* on another gate, capacitors on IN, a three-segment Rf line over a stepped
* shield and a filter line that does not reach IN
.subckt np_csa VDD VSS IN CSAO TEST_STEP SEL0 SEL1 SEL2 SEL3 VBP VBPC VBN VBNC
XM7 ind IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7572 pd=5.353 as=0.7572 ps=5.353
+ w=5 l=0.18 m=500
XM8 fold pcg ind VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=40
X13 IN CSAO sky130_fd_pr__cap_mim_m3_1 l=6.75 w=6.75
X21 IN far3 sky130_fd_pr__cap_mim_m3_1 l=3.26 w=3.26
X30 sinkg VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X40 IN rf1 rfsh1 sky130_fd_pr__res_xhigh_po_0p35 l=338.98999
X41 rf1 rf2 rfsh2 sky130_fd_pr__res_xhigh_po_0p35 l=338.98999
X42 rf2 CSAO rfsh3 sky130_fd_pr__res_xhigh_po_0p35 l=338.98999
X50 VSS rfsh1 VSS sky130_fd_pr__res_high_po w=1 l=14.22
X51 rfsh1 rfsh2 VSS sky130_fd_pr__res_high_po w=1 l=29.62
X52 rfsh2 rfsh3 VSS sky130_fd_pr__res_high_po w=1 l=29.62
X53 rfsh3 CSAO VSS sky130_fd_pr__res_high_po w=1 l=14.22
X60 sinkr sf1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=338.98999
X61 sf1 sinkg VSS sky130_fd_pr__res_xhigh_po w=0.69 l=100
Cw0 CSAO IN 4.8e-15
Cw1 IN VDD 1.5e-13
Cw2 rf1 VSS 2e-16
Cw3 rfsh2 fold 1e-16
.ends np_csa
