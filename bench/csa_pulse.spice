* np_csa pulse response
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

* detector charge, 5 ns pulses of 1, 10 and 50 fC
isig 0 in pwl(0 0 20u 0 20.001u 0.2u 20.005u 0.2u 20.006u 0
+ 50u 0 50.001u 2u 50.005u 2u 50.006u 0
+ 80u 0 80.001u 10u 80.005u 10u 80.006u 0)

* next stage
xshaper vdd 0 csao out vref vbn np_shaper
cout out 0 20p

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

.control
set num_threads=1
save v(in) v(csao) i(vdda) v(xdut.hz)
+ @m.xdut.xmpc.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmpc.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmsink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmsink.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmin.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmin.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmmo.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmmo.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmhz.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmhz.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xm2p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm2p.msky130_fd_pr__pfet_01v8[vdsat]
tran 2n 150u 0 20n
let mn = abs(@m.xdut.xmpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
let ms = abs(@m.xdut.xmsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmsink.msky130_fd_pr__nfet_01v8[vdsat])
let mi = abs(@m.xdut.xmin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmin.msky130_fd_pr__pfet_01v8[vdsat])
let mo = abs(@m.xdut.xmmo.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmmo.msky130_fd_pr__pfet_01v8[vdsat])
let mh = abs(@m.xdut.xmhz.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmhz.msky130_fd_pr__nfet_01v8[vdsat])
let ma = abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let mu = abs(@m.xdut.xm2p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm2p.msky130_fd_pr__pfet_01v8[vdsat])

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

* saturation margins: rest, 50 fC, strobe return
meas tran rest_n find mn at=19.9u
meas tran rest_s find ms at=19.9u
meas tran rest_i find mi at=19.9u
meas tran rest_o find mo at=19.9u
meas tran rest_h find mh at=19.9u
meas tran rest_a find ma at=19.9u
meas tran rest_u find mu at=19.9u
meas tran big_n min mn from=80u to=80.5u
meas tran big_s min ms from=80u to=80.5u
meas tran big_i min mi from=80u to=80.5u
meas tran big_o min mo from=80u to=80.5u
meas tran big_h min mh from=80u to=80.5u
meas tran big_a min ma from=80u to=80.5u
meas tran big_u min mu from=80u to=80.5u
meas tran str_n min mn from=140u to=141u
meas tran str_s min ms from=140u to=141u
meas tran str_i min mi from=140u to=141u
meas tran str_o min mo from=140u to=141u
meas tran str_h min mh from=140u to=141u
meas tran str_a min ma from=140u to=141u
meas tran str_u min mu from=140u to=141u
meas tran strobe_high max v(csao) from=140u to=141u
meas tran base_s avg v(csao) from=109u to=109.99u
let strobe_up_mv = (strobe_high - base_s)*1e3
let csao_rest = base1

* each figure for post.py, which picks the worst of each group
echo "csao_rest_v = $&csao_rest" > csa_pulse.txt
echo "idd_ua = $&idd_ua" >> csa_pulse.txt
echo "csa_mv_fc = $&csa_mv_fc" >> csa_pulse.txt
echo "gain1_mv_fc = $&gain1_mv_fc" >> csa_pulse.txt
echo "gain50_mv_fc = $&gain50_mv_fc" >> csa_pulse.txt
echo "rise10_ns = $&rise10_ns" >> csa_pulse.txt
echo "rise50_ns = $&rise50_ns" >> csa_pulse.txt
echo "strobe_up_mv = $&strobe_up_mv" >> csa_pulse.txt
let mv_rest_n = 1e3*rest_n
echo "margin_rest_cascode_mv = $&mv_rest_n" >> csa_pulse.txt
let mv_rest_s = 1e3*rest_s
echo "margin_rest_sink_mv = $&mv_rest_s" >> csa_pulse.txt
let mv_rest_i = 1e3*rest_i
echo "margin_rest_input_mv = $&mv_rest_i" >> csa_pulse.txt
let mv_rest_o = 1e3*rest_o
echo "margin_rest_mirror_mv = $&mv_rest_o" >> csa_pulse.txt
let mv_rest_h = 1e3*rest_h
echo "margin_rest_hzsink_mv = $&mv_rest_h" >> csa_pulse.txt
let mv_rest_a = 1e3*rest_a
echo "margin_rest_stage2_mv = $&mv_rest_a" >> csa_pulse.txt
let mv_rest_u = 1e3*rest_u
echo "margin_rest_pullup_mv = $&mv_rest_u" >> csa_pulse.txt
let mv_big_n = 1e3*big_n
echo "margin_50fc_cascode_mv = $&mv_big_n" >> csa_pulse.txt
let mv_big_s = 1e3*big_s
echo "margin_50fc_sink_mv = $&mv_big_s" >> csa_pulse.txt
let mv_big_i = 1e3*big_i
echo "margin_50fc_input_mv = $&mv_big_i" >> csa_pulse.txt
let mv_big_o = 1e3*big_o
echo "margin_50fc_mirror_mv = $&mv_big_o" >> csa_pulse.txt
let mv_big_h = 1e3*big_h
echo "margin_50fc_hzsink_mv = $&mv_big_h" >> csa_pulse.txt
let mv_big_a = 1e3*big_a
echo "margin_50fc_stage2_mv = $&mv_big_a" >> csa_pulse.txt
let mv_big_u = 1e3*big_u
echo "margin_50fc_pullup_mv = $&mv_big_u" >> csa_pulse.txt
let mv_str_n = 1e3*str_n
echo "margin_strobe_cascode_mv = $&mv_str_n" >> csa_pulse.txt
let mv_str_s = 1e3*str_s
echo "margin_strobe_sink_mv = $&mv_str_s" >> csa_pulse.txt
let mv_str_i = 1e3*str_i
echo "margin_strobe_input_mv = $&mv_str_i" >> csa_pulse.txt
let mv_str_o = 1e3*str_o
echo "margin_strobe_mirror_mv = $&mv_str_o" >> csa_pulse.txt
let mv_str_h = 1e3*str_h
echo "margin_strobe_hzsink_mv = $&mv_str_h" >> csa_pulse.txt
let mv_str_a = 1e3*str_a
echo "margin_strobe_stage2_mv = $&mv_str_a" >> csa_pulse.txt
let mv_str_u = 1e3*str_u
echo "margin_strobe_pullup_mv = $&mv_str_u" >> csa_pulse.txt
.endc
.end
