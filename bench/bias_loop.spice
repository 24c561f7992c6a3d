* Newpeak bias loops: CSA reference and tracking reference
.include netlist/np_bias.spice
.include netlist/np_shaper.spice
.include bench/loop_probe.spice

* supply
VSUP VDDS 0 {vdd}
RSUP VDDS VDD 0.5

* np_bias as np_bias ties it, with a probe in each reference's loop
* The CSA reference's loop opens between the drains of xcp1 and xcn1 and the
* rest of cg (5 pF, the follower's gate, the start-up's sense and kick). That
* cuts its negative loop through xcn1 and its positive one through the cp
* mirror alike, so that no loop stays closed behind the probe. The tracking
* reference's opens between xtp1's drain with the xtn1 diode and xtn2's gate.
XBIAS VDD 0 VBP VBPC VBN VBNC VREF CGO CG TAO TA np_bias_net
XPC CGO CG np_loop_probe
XPT TAO TA np_loop_probe

* the channel on the bias lines, detector at rest
CDET IN 0 10p
ILEAK 0 IN 1n
VSTEP STEPS 0 0.05
RSTEP STEPS TEST_STEP 50
XCSA VDD 0 IN CSAO TEST_STEP 0 0 0 0 VBP VBPC VBN VBNC np_csa
XSHAPER VDD 0 CSAO OUT VREF VBN np_shaper
CWCSAO CSAO 0 50f

* on-chip next stage at OUT; the pad and probe case adds 20 pF
COUT OUT 0 0.5p
CPAD OUT PAD 20p
RPAD PAD 0 1e12

* reference replicas
* Each copies a reference's output diode with its drain held at the diode's
* own voltage: VBN's for the tracking reference, VBP's for the CSA's (as the
* start-up bench does). Their sources are copies of VDD, so they draw nothing
* from VSUP.
EREPT REPT 0 VBN 0 1
VREPT_METER REPT REPT_D 0
XREPT REPT_D VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
EREPVDD REPVDD 0 VDD 0 1
EREPC REPC 0 VBP 0 1
VREPC_METER REPC_D REPC 0
XREPC REPC_D VBP REPVDD REPVDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point: each reference's unit current and the channel's levels
op
let iref_track = i(vrept_meter)
let iref_csa = i(vrepc_meter)
let out_v = v(out)
let csao_v = v(csao)
echo "iref_track_a = $&iref_track" > bias_op.txt
echo "iref_csa_a = $&iref_csa" >> bias_op.txt
echo "out_v = $&out_v" >> bias_op.txt
echo "csao_v = $&csao_v" >> bias_op.txt

* CSA reference
alter @v.xpc.vinj[acmag] = 1
ac dec 100 10 1g
let tv = -v(CGO)/v(CG)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_csa_ref_v.dat tv_re tv_im
alter @v.xpc.vinj[acmag] = 0
alter @i.xpc.iinj[acmag] = 1
ac dec 100 10 1g
alter @i.xpc.iinj[acmag] = 0
let ti = i(v.xpc.vinj)/(1 - i(v.xpc.vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_csa_ref_i.dat ti_re ti_im

* tracking reference
alter @v.xpt.vinj[acmag] = 1
ac dec 100 10 1g
let tv = -v(TAO)/v(TA)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_track_v.dat tv_re tv_im
alter @v.xpt.vinj[acmag] = 0
alter @i.xpt.iinj[acmag] = 1
ac dec 100 10 1g
alter @i.xpt.iinj[acmag] = 0
let ti = i(v.xpt.vinj)/(1 - i(v.xpt.vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_track_i.dat ti_re ti_im

* connect the pad and probe
alter rpad = 1e-3

* CSA reference, pad load
alter @v.xpc.vinj[acmag] = 1
ac dec 100 10 1g
let tv = -v(CGO)/v(CG)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_csa_ref_pad_v.dat tv_re tv_im
alter @v.xpc.vinj[acmag] = 0
alter @i.xpc.iinj[acmag] = 1
ac dec 100 10 1g
alter @i.xpc.iinj[acmag] = 0
let ti = i(v.xpc.vinj)/(1 - i(v.xpc.vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_csa_ref_pad_i.dat ti_re ti_im

* tracking reference, pad load
alter @v.xpt.vinj[acmag] = 1
ac dec 100 10 1g
let tv = -v(TAO)/v(TA)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_track_pad_v.dat tv_re tv_im
alter @v.xpt.vinj[acmag] = 0
alter @i.xpt.iinj[acmag] = 1
ac dec 100 10 1g
alter @i.xpt.iinj[acmag] = 0
let ti = i(v.xpt.vinj)/(1 - i(v.xpt.vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_track_pad_i.dat ti_re ti_im
.endc
.end
