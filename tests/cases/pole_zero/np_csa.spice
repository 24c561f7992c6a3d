* np_csa for tests/test_pole_zero.py: Rf two res_xhigh_po segments, Cf one MIM
.subckt np_csa VDD VSS IN CSAO
xrf1 IN rf1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339 $ 2.5 Mohm
xrf2 rf1 CSAO VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339
xcf IN CSAO sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107 $ 1 pF: Rf Cf 5 us
xcu IN far sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26
.ends np_csa
