* np_csa injection against external charge
.include netlist/np_bias.spice
.include netlist/np_ota.spice
.include netlist/np_shaper.spice

* supply
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* bias
xbias vdd 0 vbp vbpc vbn vbnc vref np_bias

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
xshaper vdd 0 csao out vref vbn np_shaper
cout out 0 20p

xdut vdda 0 in csao ts sel0 sel1 sel2 sel3 vbp vbpc vbn vbnc np_csa

.control
set num_threads=1
save v(csao) i(vcu) v(tsrc)
tran 2n 355u 0 20n
meas tran cu find i(vcu) at=1u
let cu_ff = -cu/1e6*1e15
echo "cu_ff = $&cu_ff" > csa_inject.txt
foreach k 0 1 2 3
  let te = 20u + 90u*$k
  let ti = te + 30u
  let tb1 = te - 0.5u
  let tb2 = ti - 0.5u
  let te2 = te + 0.5u
  let ti2 = ti + 0.5u
  * mark each figure, since a failed measure keeps its old value
  let base_ext = -1e30
  let low_ext = -1e30
  let base_code = -1e30
  let low_code = -1e30
  meas tran base_ext avg v(csao) from=$&tb1 to=$&te
  meas tran low_ext min v(csao) from=$&te to=$&te2
  meas tran base_code avg v(csao) from=$&tb2 to=$&ti
  meas tran low_code min v(csao) from=$&ti to=$&ti2
  let ext = base_ext - low_ext
  let code = base_code - low_code
  let err = 100*(code - ext)/ext
  if (base_ext = -1e30) | (low_ext = -1e30) | (base_code = -1e30) | (low_code = -1e30)
    echo "error: a measure of bit $k failed"
  else
    echo "error_pct_bit$k = $&err" >> csa_inject.txt
  end
end
.endc
.end
