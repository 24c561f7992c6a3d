np_ota bench: loop gain, input range, noise, drive
.include bench/loop_probe.spice
* the amplifiers' sizes as np_shaper sets them
.include netlist/np_shaper.spice

* supply and the real bias
VSUP VDDS 0 {vdd}
RSUP VDDS VDD 0.5
XBIAS VDD 0 VBP VBPC VBN VBNC VREF np_bias

* bias filters: VREF and VBN reach the amplifiers through kit RC filters
* like the shaper's; res_high_po in place of its res_xhigh_po, whose kit
* model lets this deck's operating point run off to overflow
XRVF1 VREF VREFF 0 sky130_fd_pr__res_high_po w=1 l=300
XCVF 0 VREFF 0 0 sky130_fd_pr__nfet_01v8 W=10 L=10 m=27 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRBF1 VBN VBNF 0 sky130_fd_pr__res_high_po w=1 l=300
XCBF 0 VBNF 0 0 sky130_fd_pr__nfet_01v8 W=10 L=10 m=56 ad=2.9 as=2.9 pd=20.58 ps=20.58

* test input: a level that follows VREF plus an offset, through 98 kohm
* and 40 pF of the kit
VOFS INS VREFF dc 0 ac 0
XRIN INS INF 0 sky130_fd_pr__res_high_po w=1 l=300
XCIN INF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22

* AC ground for the loads' far ends: 100 pF of the kit held at VREFF
* through 98 kohm
XRAG VREFF ACG 0 sky130_fd_pr__res_high_po w=1 l=300
XCAG ACG 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55

* reference follower with the shaper's returns, loop opened at its output
* Rd (its two halves and the capacitor between them) reaches the CSA's
* low-impedance output through Cd; the divider reaches an amplifier output
* that rests at VREF.
XB VDD 0 INF FB BO VBNF np_ota units={buf_units} cc={buf_cc} rz={buf_rz} sink={buf_sink} pair={buf_pair} srcw={buf_srcw}
XPB BO FB np_loop_probe
XRD2B FB RMB 0 sky130_fd_pr__res_high_po w=1 l=22.69
XCRDB RMB 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XRD1B RMB DB 0 sky130_fd_pr__res_high_po w=1 l=66.56
XCDB DB 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
XRB1B FB B1 0 sky130_fd_pr__res_high_po w=1 l=60.41
XRA1B B1 ACG 0 sky130_fd_pr__res_high_po w=1 l=61.88
XRSNB FB SNB 0 sky130_fd_pr__res_high_po w=1 l=8.07
XCSNB SNB 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
CWB FB 0 100f

* second Sallen-Key section on its own amplifier at unity gain, OUT's
* capacitor and the pad at its output
XD VDD 0 P2 OUTD DO VBNF np_ota units={a2_units} cc={a2_cc} rz={a2_rz} sink={a2_sink} pair={a2_pair} srcw={a2_srcw}
XPD DO OUTD np_loop_probe
XR3D INF M2 0 sky130_fd_pr__res_high_po w=1 l=31.31
XR4D M2 P2 0 sky130_fd_pr__res_high_po w=1 l=31.31
XC3D M2 OUTD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
XC4D P2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
XCOD OUTD 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
CWD OUTD 0 100f
CPAD OUTD 0 20p

* the same two circuits with their input at VREF - 0.6 V, the lowest
* level that the second section's inputs reach after 50 fC
VOFS2 INS2 VREFF dc -0.6
XRIN2 INS2 INF2 0 sky130_fd_pr__res_high_po w=1 l=300
XCIN2 INF2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
XRAG2 INS2 ACG2 0 sky130_fd_pr__res_high_po w=1 l=300
XCAG2 ACG2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
XB2 VDD 0 INF2 FB2 BO2 VBNF np_ota units={buf_units} cc={buf_cc} rz={buf_rz} sink={buf_sink} pair={buf_pair} srcw={buf_srcw}
XPB2 BO2 FB2 np_loop_probe
XRD2B2 FB2 RMB2 0 sky130_fd_pr__res_high_po w=1 l=22.69
XCRDB2 RMB2 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XRD1B2 RMB2 DB2 0 sky130_fd_pr__res_high_po w=1 l=66.56
XCDB2 DB2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
XRB1B2 FB2 B12 0 sky130_fd_pr__res_high_po w=1 l=60.41
XRA1B2 B12 ACG2 0 sky130_fd_pr__res_high_po w=1 l=61.88
CWB2 FB2 0 100f
XD2 VDD 0 P22 OUTD2 DO2 VBNF np_ota units={a2_units} cc={a2_cc} rz={a2_rz} sink={a2_sink} pair={a2_pair} srcw={a2_srcw}
XPD2 DO2 OUTD2 np_loop_probe
XR3D2 INF2 M22 0 sky130_fd_pr__res_high_po w=1 l=31.31
XR4D2 M22 P22 0 sky130_fd_pr__res_high_po w=1 l=31.31
XC3D2 M22 OUTD2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
XC4D2 P22 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
XCOD2 OUTD2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
CWD2 OUTD2 0 100f
CPAD2 OUTD2 0 20p

* closed follower for current, noise and drive, on its own supply meter
VDDC_METER VDD VDDC 0
XC VDDC 0 INF OUTC OUTC VBNF np_ota units={buf_units} cc={buf_cc} rz={buf_rz} sink={buf_sink} pair={buf_pair} srcw={buf_srcw}
XRDC OUTC DC 0 sky130_fd_pr__res_high_po w=1 l=90.41
XCDC DC 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
CWC OUTC 0 100f
ILD 0 OUTC dc 0

.control
set num_threads=1

* quiescent current and operating point
op
let idd_ua = i(vddc_meter)*1e6
echo "idd_ua = $&idd_ua"
let op_vref_v = v(vref)
let op_tail_v = v(xc.tail)
let op_bt_v = v(xc.bt)
let op_btf_v = v(xc.btf)
let op_d_v = v(xc.d)
let op_x_v = v(xc.x)
let op_sg_v = v(xc.sg)
echo "op_vref_v = $&op_vref_v"
echo "op_tail_v = $&op_tail_v"
echo "op_bt_v = $&op_bt_v"
echo "op_btf_v = $&op_btf_v"
echo "op_d_v = $&op_d_v"
echo "op_x_v = $&op_x_v"
echo "op_sg_v = $&op_sg_v"

* follower loop at VREF: voltage, then current injection
alter @v.xpb.vinj[acmag] = 1
ac dec 40 10 1g
let tvb = -v(bo)/v(fb)
alter @v.xpb.vinj[acmag] = 0
alter @i.xpb.iinj[acmag] = 1
ac dec 40 10 1g
alter @i.xpb.iinj[acmag] = 0
let tib = i(v.xpb.vinj)/(1 - i(v.xpb.vinj))
let tb = (ac1.tvb*tib - 1)/(ac1.tvb + tib + 2)
let tbdb = db(tb)
let tbph = 180/pi*cph(tb)
meas ac fcb when tbdb=0 fall=1
meas ac phb find tbph at=fcb
let a0_db = tbdb[0]
let ugf_follower_mhz = fcb/1e6
let pm_follower_deg = 180 + phb
echo "a0_db = $&a0_db"
echo "ugf_follower_mhz = $&ugf_follower_mhz"
echo "pm_follower_deg = $&pm_follower_deg"

* second section with the pad
alter @v.xpd.vinj[acmag] = 1
ac dec 40 10 1g
let tvd = -v(do)/v(outd)
alter @v.xpd.vinj[acmag] = 0
alter @i.xpd.iinj[acmag] = 1
ac dec 40 10 1g
alter @i.xpd.iinj[acmag] = 0
let tid = i(v.xpd.vinj)/(1 - i(v.xpd.vinj))
let td = (ac3.tvd*tid - 1)/(ac3.tvd + tid + 2)
let tddb = db(td)
let tdph = 180/pi*cph(td)
meas ac fcd when tddb=0 fall=1
meas ac phd find tdph at=fcd
let a0_pad_db = tddb[0]
let ugf_pad_mhz = fcd/1e6
let pm_pad_deg = 180 + phd
echo "a0_pad_db = $&a0_pad_db"
echo "ugf_pad_mhz = $&ugf_pad_mhz"
echo "pm_pad_deg = $&pm_pad_deg"

* input at VREF - 0.6 V: the follower's gain and the section's low output
let vout_low_v = op1.v(outd2)
echo "vout_low_v = $&vout_low_v"
alter @v.xpb2.vinj[acmag] = 1
ac dec 10 10 100
let tvb = -v(bo2)/v(fb2)
alter @v.xpb2.vinj[acmag] = 0
alter @i.xpb2.iinj[acmag] = 1
ac dec 10 10 100
alter @i.xpb2.iinj[acmag] = 0
let tib = i(v.xpb2.vinj)/(1 - i(v.xpb2.vinj))
let tb = (ac5.tvb*tib - 1)/(ac5.tvb + tib + 2)
let a0_low_db = db(tb[0])
echo "a0_low_db = $&a0_low_db"
alter @v.xpd2.vinj[acmag] = 1
ac dec 10 10 100
let tvd = -v(do2)/v(outd2)
alter @v.xpd2.vinj[acmag] = 0
alter @i.xpd2.iinj[acmag] = 1
ac dec 10 10 100
alter @i.xpd2.iinj[acmag] = 0
let tid = i(v.xpd2.vinj)/(1 - i(v.xpd2.vinj))
let td = (ac7.tvd*tid - 1)/(ac7.tvd + tid + 2)
let a0_out_low_db = db(td[0])
echo "a0_out_low_db = $&a0_out_low_db"

* output noise of the follower at 100 kHz, its own input noise at unit gain
* (the input filter's res_xhigh_po body is silent in .noise)
alter @vofs[acmag] = 1
noise v(outc) vofs lin 1 100k 100k
let noise_nv = onoise_spectrum*1e9
echo "noise_nv = $&noise_nv"

* drive: the follower's output moved 20 mV by a load current
dc ild -1.5m 250u 5u
let dv = v(outc) - v(outc)[300]
meas dc isink when dv=0.02
meas dc isrc when dv=-0.02
let sink_ua = isink*1e6
let source_ua = -isrc*1e6
echo "sink_ua = $&sink_ua"
echo "source_ua = $&source_ua"
.endc
.end
