* np_csa loop gain and phase margin

* supply
vdd vdd 0 {vdd}

* bias stand-in
ibn vdd vbn 10u
xdbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibnc vdd vbnc 10u
xdbnc vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
ibp vbp 0 10u
xdbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibpc vbpc 0 10u
xdbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* detector and test current
cdet in 0 {cdet}
ileak 0 in 1n
itest 0 in dc 0 ac 1

* next stage
xcd csao x sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xrpz csao x 0 sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrd x ref 0 sky130_fd_pr__res_high_po w=1.41 l=55.2
vref ref 0 1.1

* test inputs idle
vts ts 0 0.05
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0

xdut vdd 0 in csao ts sel0 sel1 sel2 sel3 vbp vbpc vbn vbnc np_csa

* feedback replica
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

.nodeset v(in)=0.95 v(csao)=0.9 v(xdut.fold)=0.35 v(xdut.casg)=0.95 v(xdut.hz)=1.0
.control
set num_threads=1
op
print v(in) v(csao)
ac dec 40 10 1g

* transadmittance of the feedback network from its replica
let yf = i(vrepo)
* return ratio without breaking the loop
let t = -v(csao)*yf/(1 + v(csao)*yf)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac ugf when tmag=1 fall=1
meas ac phase_at_ugf find tph at=ugf
meas ac a_lf find tmag at=100
let pm = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
let cf_ff = imag(i(vrepo))/(2*pi*frequency)*1e15
meas ac cf_at_1meg find cf_ff at=1e6
let ain = mag(v(csao)/v(in))
meas ac a0 find ain at=10
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "cf_ff = $&cf_at_1meg"
echo "a0 = $&a0"
.endc
.end
