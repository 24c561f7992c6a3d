* Newpeak CSA loop gain with the detector at {cdet}
.include netlist/np_shaper.spice

* supply
VSUP VDDS 0 {vdd}
RSUP VDDS VDD 0.5

* detector and AC test current
CDET IN 0 {cdet}
ILEAK 0 IN 1n
ITEST 0 IN dc 0 ac 1

* bias, CSA and the shaper that loads it, test inputs idle
VSTEP STEPS 0 0.05
RSTEP STEPS TEST_STEP 50
XBIAS VDD 0 VBP VBPC VBN VBNC VREF np_bias
XCSA VDD 0 IN CSAO TEST_STEP 0 0 0 0 VBP VBPC VBN VBNC np_csa
XSHAPER VDD 0 CSAO OUT VREF VBN np_shaper
COUT OUT 0 20p

* replica of the feedback network, Cf and 20 Rf segments, read as an admittance
* The loop is not broken: with I injected at IN, T = -V(CSAO) Yf / (I + V(CSAO) Yf).
vrep rep 0 dc 0 ac 1
xcfrep rep repo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xrfrep1 rep r1 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep2 r1 r2 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep3 r2 r3 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep4 r3 r4 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep5 r4 r5 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep6 r5 r6 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep7 r6 r7 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep8 r7 r8 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep9 r8 r9 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep10 r9 r10 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep11 r10 r11 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep12 r11 r12 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep13 r12 r13 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep14 r13 r14 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep15 r14 r15 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep16 r15 r16 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep17 r16 r17 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep18 r17 r18 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep19 r18 r19 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep20 r19 repo 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
vrepo repo 0 dc 0

* start the CSA away from its latched false operating point
.nodeset v(IN)=0.95 v(CSAO)=0.9 v(xcsa.fold)=1.0 v(xcsa.hz)=0.75 v(xshaper.xnet.x)=1.1
+ v(xshaper.vrefb)=1.1 v(xshaper.o1)=1.1 v(OUT)=1.1 v(xshaper.p1)=1.1 v(xshaper.n1)=1.1 v(xshaper.p2)=1.1 v(xshaper.n2)=1.1 v(xshaper.xnet.m1)=1.1 v(xshaper.xnet.m2)=1.1

.control
set wr_singlescale
set wr_vecnames
ac dec 40 10 1g
let csao_re = real(v(CSAO))
let csao_im = imag(v(CSAO))
let in_re = real(v(IN))
let in_im = imag(v(IN))
let yf_re = real(i(vrepo))
let yf_im = imag(i(vrepo))
wrdata csa_loop.dat csao_re csao_im in_re in_im yf_re yf_im
.endc
.end
