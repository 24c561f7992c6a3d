* the kit's resistor models for tests/test_pole_zero.py, cut to their
* temperature laws, with coefficients easy to work by hand
.param   tc1sky130_fd_pr__res_generic_pobody= 1e-3
.param   tc2sky130_fd_pr__res_generic_pobody= 0
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rend1 r0 t1 reshead r = {rhead}
rbody t1 t2 resbody r = {rbody}
.model resbody r tc1 = {-1.5e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 0 tnom = 25
.model reshead r tc1 = 0 tc2 = 0 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1
.model rhead_model r
+ rsh = {345}
.model rbody_model r
+ rsh = {sw_sky130_fd_pr__res_high_po_rs}
+ tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2 = {tc2sky130_fd_pr__res_generic_pobody} tnom = 25
.ends sky130_fd_pr__res_high_po
