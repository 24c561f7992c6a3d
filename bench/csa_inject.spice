* np_csa injection against external charge

* supply
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* bias stand-in
ibn vdd vbn 10u
xdbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibnc vdd vbnc 10u
xdbnc vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
ibp vbp 0 10u
xdbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibpc vbpc 0 10u
xdbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* detector
.param cdet = 10p
cdet in 0 {cdet}
ileak 0 in 1n

* unit capacitor replica, ramped at 1 V/us
vcu rep 0 pwl(0 0 1 1e6)
xcurep rep 0 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386

* test step through 50 Ohm
vts tsrc 0 0.05
rts tsrc ts 50

* external charge n*Cu*V(TEST_STEP) in 5 ns
vnum num 0 pwl(0 0 20u 0 20.001u 1 20.005u 1 20.006u 0
+ 110u 0 110.001u 2 110.005u 2 110.006u 0
+ 200u 0 200.001u 4 200.005u 4 200.006u 0
+ 290u 0 290.001u 8 290.005u 8 290.006u 0)
bext 0 in i = v(num)*(-i(vcu)/1e6)*v(tsrc)/5n

* strobes, 1 ns edges through 1 kOhm
vsel0 sel0s 0 pwl(0 0 50u 0 50.001u {vdd} 75u {vdd} 75.001u 0)
vsel1 sel1s 0 pwl(0 0 140u 0 140.001u {vdd} 165u {vdd} 165.001u 0)
vsel2 sel2s 0 pwl(0 0 230u 0 230.001u {vdd} 255u {vdd} 255.001u 0)
vsel3 sel3s 0 pwl(0 0 320u 0 320.001u {vdd} 345u {vdd} 345.001u 0)
rsel0 sel0s sel0 1k
rsel1 sel1s sel1 1k
rsel2 sel2s sel2 1k
rsel3 sel3s sel3 1k

* next stage
xcd csao x sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xrpz csao x 0 sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrd x ref 0 sky130_fd_pr__res_high_po w=1.41 l=55.2
vref ref 0 1.1

xdut vdda 0 in csao ts sel0 sel1 sel2 sel3 vbp vbpc vbn vbnc np_csa

.nodeset v(in)=0.95 v(csao)=0.9 v(xdut.fold)=0.35 v(xdut.casg)=0.95 v(xdut.hz)=1.0
.control
set num_threads=1
save v(csao) i(vcu) v(tsrc)
tran 2n 355u 0 20n
meas tran cu find i(vcu) at=1u
let cu_ff = -cu/1e6*1e15
echo "cu_ff = $&cu_ff"
let worst = 0
foreach k 0 1 2 3
  let te = 20u + 90u*$k
  let ti = te + 30u
  let tb1 = te - 0.5u
  let tb2 = ti - 0.5u
  let te2 = te + 0.5u
  let ti2 = ti + 0.5u
  meas tran base_ext avg v(csao) from=$&tb1 to=$&te
  meas tran low_ext min v(csao) from=$&te to=$&te2
  meas tran base_code avg v(csao) from=$&tb2 to=$&ti
  meas tran low_code min v(csao) from=$&ti to=$&ti2
  let ext = base_ext - low_ext
  let code = base_code - low_code
  let err = 100*(code - ext)/ext
  echo "inject_err_pct_bit$k = $&err"
  if abs(err) > worst
    let worst = abs(err)
  end
end
echo "inject_err_pct = $&worst"
.endc
.end
