* np_csa pulse response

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

* detector charge, 5 ns pulses of 1, 10 and 50 fC
isig 0 in pwl(0 0 20u 0 20.001u 0.2u 20.005u 0.2u 20.006u 0
+ 50u 0 50.001u 2u 50.005u 2u 50.006u 0
+ 80u 0 80.001u 10u 80.005u 10u 80.006u 0)

* next stage
xcd csao x sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xrpz csao x 0 sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrd x ref 0 sky130_fd_pr__res_high_po w=1.41 l=55.2
vref ref 0 1.1

* test step through 50 Ohm
vts tsrc 0 0.05
rts tsrc ts 50

* strobe of the 10 fC code, 1 ns edges through 1 kOhm
vsel3 sel3s 0 pwl(0 0 110u 0 110.001u {vdd} 140u {vdd} 140.001u 0)
rsel3 sel3s sel3 1k
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0

xdut vdda 0 in csao ts sel0 sel1 sel2 sel3 vbp vbpc vbn vbnc np_csa

.nodeset v(in)=0.95 v(csao)=0.9 v(xdut.fold)=0.35 v(xdut.casg)=0.95 v(xdut.hz)=1.0
.control
set num_threads=1
save v(in) v(csao) i(vdda) v(xdut.hz)
+ @m.xdut.xmncas.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmncas.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmpcas.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xdut.xmpcas.msky130_fd_pr__pfet_01v8_hvt[vdsat]
+ @m.xdut.xmpload.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmpload.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmsink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmsink.msky130_fd_pr__nfet_01v8[vdsat]
tran 2n 150u 0 20n
let mn = @m.xdut.xmncas.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmncas.msky130_fd_pr__nfet_01v8[vdsat]
let mp = @m.xdut.xmpcas.msky130_fd_pr__pfet_01v8_hvt[vds] - @m.xdut.xmpcas.msky130_fd_pr__pfet_01v8_hvt[vdsat]
let ml = @m.xdut.xmpload.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmpload.msky130_fd_pr__pfet_01v8[vdsat]
let ms = @m.xdut.xmsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmsink.msky130_fd_pr__nfet_01v8[vdsat]

* supply current at rest
meas tran idd_avg avg i(vdda) from=17u to=19.9u
let idd_ua = -idd_avg*1e6

* steps
meas tran base1 avg v(csao) from=19.5u to=19.99u
meas tran low1 min v(csao) from=20u to=20.5u
meas tran base10 avg v(csao) from=49.5u to=49.99u
meas tran low10 min v(csao) from=50u to=50.5u
meas tran base50 avg v(csao) from=79.5u to=79.99u
meas tran low50 min v(csao) from=80u to=80.5u
let step1 = base1 - low1
let step10 = base10 - low10
let step50 = base50 - low50
let csa_mv_fc = step10*1e3/10
let gain1_mv_fc = step1*1e3
let gain50_mv_fc = step50*1e3/50

* rise times, 10 to 90 percent
let lo10 = base10 - 0.1*step10
let hi10 = base10 - 0.9*step10
meas tran t10a when v(csao)=$&lo10 fall=1 from=50u
meas tran t90a when v(csao)=$&hi10 fall=1 from=50u
let lo50 = base50 - 0.1*step50
let hi50 = base50 - 0.9*step50
meas tran t10b when v(csao)=$&lo50 fall=1 from=80u
meas tran t90b when v(csao)=$&hi50 fall=1 from=80u
let rise10_ns = (t90a - t10a)*1e9
let rise50_ns = (t90b - t10b)*1e9
let rise_ns = max(rise10_ns, rise50_ns)

* saturation margins: rest, 50 fC, strobe return
meas tran tlow50 when v(csao)=$&low50 from=80u to=80.5u
meas tran rn find mn at=19.9u
meas tran rp find mp at=19.9u
meas tran rl find ml at=19.9u
meas tran rs find ms at=19.9u
meas tran pn min mn from=80u to=80.5u
meas tran pp min mp from=80u to=80.5u
meas tran pl min ml from=80u to=80.5u
meas tran ps min ms from=80u to=80.5u
meas tran sn min mn from=140u to=141u
meas tran sp min mp from=140u to=141u
meas tran sl min ml from=140u to=141u
meas tran ss min ms from=140u to=141u
meas tran strobe_high max v(csao) from=140u to=141u
meas tran base_s avg v(csao) from=109u to=109.99u
let strobe_up_mv = (strobe_high - base_s)*1e3
let margin_rest_mv = 1e3*min(min(rn, rp), min(rl, rs))
let margin_50fc_mv = 1e3*min(min(pn, pp), min(pl, ps))
let margin_strobe_mv = 1e3*min(min(sn, sp), min(sl, ss))
let csao_rest = base1
echo "csao_rest_v = $&csao_rest"
echo "idd_ua = $&idd_ua"
echo "csa_mv_fc = $&csa_mv_fc"
echo "gain1_mv_fc = $&gain1_mv_fc"
echo "gain50_mv_fc = $&gain50_mv_fc"
echo "rise10_ns = $&rise10_ns"
echo "rise50_ns = $&rise50_ns"
echo "rise_ns = $&rise_ns"
echo "strobe_up_mv = $&strobe_up_mv"
echo "margin_rest_mv = $&margin_rest_mv"
echo "margin_50fc_mv = $&margin_50fc_mv"
echo "margin_strobe_mv = $&margin_strobe_mv"
.endc
.end
