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

* replica of the feedback network, Cf, 20 Rf segments and their stepped
* shield, driven at its CSAO end and read as the current into its IN end
* The loop is not broken: with I injected at IN, T = -V(CSAO) Yf / (I + V(CSAO) Yf).
vrep repo 0 dc 0 ac 1
vrepi rep 0 dc 0
xcfrep rep repo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xrfrep1 rep r1 sh1 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep2 r1 r2 sh2 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep3 r2 r3 sh3 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep4 r3 r4 sh4 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep5 r4 r5 sh5 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep6 r5 r6 sh6 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep7 r6 r7 sh7 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep8 r7 r8 sh8 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep9 r8 r9 sh9 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep10 r9 r10 sh10 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep11 r10 r11 sh11 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep12 r11 r12 sh12 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep13 r12 r13 sh13 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep14 r13 r14 sh14 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep15 r14 r15 sh15 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep16 r15 r16 sh16 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep17 r16 r17 sh17 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep18 r17 r18 sh18 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep19 r18 r19 sh19 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrfrep20 r19 repo sh20 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xrshrep0 0 sh1 0 sky130_fd_pr__res_high_po w=1 l=14.22
xrshrep1 sh1 sh2 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep2 sh2 sh3 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep3 sh3 sh4 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep4 sh4 sh5 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep5 sh5 sh6 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep6 sh6 sh7 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep7 sh7 sh8 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep8 sh8 sh9 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep9 sh9 sh10 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep10 sh10 sh11 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep11 sh11 sh12 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep12 sh12 sh13 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep13 sh13 sh14 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep14 sh14 sh15 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep15 sh15 sh16 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep16 sh16 sh17 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep17 sh17 sh18 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep18 sh18 sh19 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep19 sh19 sh20 0 sky130_fd_pr__res_high_po w=1 l=29.62
xrshrep20 sh20 repo 0 sky130_fd_pr__res_high_po w=1 l=14.22
cwshrep1 sh1 0 60f
cwshrep2 sh2 0 60f
cwshrep3 sh3 0 60f
cwshrep4 sh4 0 60f
cwshrep5 sh5 0 60f
cwshrep6 sh6 0 60f
cwshrep7 sh7 0 60f
cwshrep8 sh8 0 60f
cwshrep9 sh9 0 60f
cwshrep10 sh10 0 60f
cwshrep11 sh11 0 60f
cwshrep12 sh12 0 60f
cwshrep13 sh13 0 60f
cwshrep14 sh14 0 60f
cwshrep15 sh15 0 60f
cwshrep16 sh16 0 60f
cwshrep17 sh17 0 60f
cwshrep18 sh18 0 60f
cwshrep19 sh19 0 60f
cwshrep20 sh20 0 60f

.control
set wr_singlescale
set wr_vecnames
ac dec 100 0.1 1g
let csao_re = real(v(CSAO))
let csao_im = imag(v(CSAO))
let in_re = real(v(IN))
let in_im = imag(v(IN))
let yf_re = real(i(vrepi))
let yf_im = imag(i(vrepi))
wrdata csa_loop.dat csao_re csao_im in_re in_im yf_re yf_im
.endc
.end
