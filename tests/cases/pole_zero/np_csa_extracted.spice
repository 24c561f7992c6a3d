* extracted np_csa for tests/test_pole_zero.py: 5 fF of plate edges IN to CSAO
.subckt np_csa VDD VSS IN CSAO
X1 IN rf1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=339
X2 rf1 CSAO VSS sky130_fd_pr__res_xhigh_po_0p35 l=339
X3 IN CSAO sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
Cw0 CSAO IN 3f
Cw1 IN CSAO 2f
Cw2 IN VSS 7f
.ends np_csa
