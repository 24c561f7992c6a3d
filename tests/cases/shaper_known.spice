* A shaper network of known design point, for tests/test_netlist.py
* Solved by model/shaper_network.py's solve_first for Cd 40 pF, R1 6.66 kohm,
* C1 15 pF, tau 211 ns, Rf Cf 5 us and K1 1.92; each resistor's length is the
* kit's typical res_high_po law (model/netlist.py) turned round for its value
* at w = 1, each MIM side the kit's typical MIM law turned round. Known
* answers: Rpz 125 kohm in two segments, Rd 14.8725 kohm, R2 17.661 kohm,
* C2 10.0148 pF, K1 = 1 + 9.2 / (8.3 + 1.7) = 1.92, tau 211 ns and the
* network's gain 2.51965.

.param seg=190.9479

.subckt np_shaper VDD VSS CSAO OUT VREF VBN
XA2 VDD VSS P2 OUT A2O VBNF np_ota
XNET CSAO O1 OUT VREFB VSS P1 N1 P2 VREF VBN VREFF VBNF np_shaper_net
.ends np_shaper

.subckt np_shaper_net CSAO O1 OUT VREFB VSS P1 N1 P2 VREF VBN VREFF VBNF
XCD CSAO X sky130_fd_pr__cap_mim_m3_1 w=70.5607 l=70.5607 m=4 ; 40 pF in four
XRPZ1 CSAO PZ1 VSS sky130_fd_pr__res_high_po w=1 l={seg}      $ 62.5 kohm
XRPZ2 PZ1 X VSS sky130_fd_pr__res_high_po
+ w=1 l={seg}
XRD X VREFB VSS sky130_fd_pr__res_high_po w=1 l=44.5484
XR1 X M1 VSS sky130_fd_pr__res_high_po w=1 l=19.3043
XR2 M1 P1 VSS sky130_fd_pr__res_high_po w=1 l=53.1196
XC1 M1 O1 sky130_fd_pr__cap_mim_m3_1 w=86.4525 l=86.4525
XC2 P1 VSS sky130_fd_pr__cap_mim_m3_1 w=70.6131 l=70.6131
XRA1 O1 N1 VSS sky130_fd_pr__res_high_po w=1 l=27.1119
XRB1 N1 NB VSS sky130_fd_pr__res_high_po w=1 l=24.3454
XRB1N NB VREFB VSS sky130_fd_pr__res_generic_nd w=1 l=14.1667
* a wire load and the second section, which the first section's reading ignores
CWX X VSS 80f
XR3 O1 M2 VSS sky130_fd_pr__res_high_po w=1 l=31.31
XR4 M2 P2 VSS sky130_fd_pr__res_high_po w=1 l=31.31
XC3 M2 OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
XC4 P2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
.ends np_shaper_net
