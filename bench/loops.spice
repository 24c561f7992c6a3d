* Newpeak shaper loops: reference buffer and both Sallen-Key sections
.include netlist/np_shaper.spice
.include bench/loop_probe.spice

* supply
VSUP VDDS 0 {vdd}
RSUP VDDS VDD 0.5

* channel front end with its detector at rest
CDET IN 0 10p
ILEAK 0 IN 1n
VSTEP STEPS 0 0.05
RSTEP STEPS TEST_STEP 50
XBIAS VDD 0 VBP VBPC VBN VBNC VREF np_bias
XCSA VDD 0 IN CSAO TEST_STEP 0 0 0 0 VBP VBPC VBN VBNC np_csa

* the shaper as np_shaper builds it, with a probe at each amplifier output
XBUF VDD 0 VREFF VREFB BUFO VBNF np_ota units={buf_units} cc={buf_cc} rz={buf_rz} sink={buf_sink} pair={buf_pair}
XA1 VDD 0 P1 N1 A1O VBNF np_ota units={a1_units} cc={a1_cc} rz={a1_rz} sink={a1_sink} pair={a1_pair}
XA2 VDD 0 P2 OUT A2O VBNF np_ota units={a2_units} cc={a2_cc} rz={a2_rz} sink={a2_sink} pair={a2_pair}
XNET CSAO O1 OUT VREFB 0 P1 N1 P2 OUT VREF VBN VREFF VBNF np_shaper_net
XPBUF BUFO VREFB np_loop_probe
XP1 A1O O1 np_loop_probe
XP2 A2O OUT np_loop_probe

* on-chip next stage at OUT; the pad and probe case adds 20 pF
COUT OUT 0 0.5p
CPAD OUT PAD 20p
RPAD PAD 0 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* buffer
alter @v.xpbuf.vinj[acmag] = 1
ac dec 100 10 1g
let tv = -v(BUFO)/v(VREFB)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_buffer_v.dat tv_re tv_im
alter @v.xpbuf.vinj[acmag] = 0
alter @i.xpbuf.iinj[acmag] = 1
ac dec 100 10 1g
alter @i.xpbuf.iinj[acmag] = 0
let ti = i(v.xpbuf.vinj)/(1 - i(v.xpbuf.vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_buffer_i.dat ti_re ti_im

* sk1
alter @v.xp1.vinj[acmag] = 1
ac dec 100 10 1g
let tv = -v(A1O)/v(O1)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_sk1_v.dat tv_re tv_im
alter @v.xp1.vinj[acmag] = 0
alter @i.xp1.iinj[acmag] = 1
ac dec 100 10 1g
alter @i.xp1.iinj[acmag] = 0
let ti = i(v.xp1.vinj)/(1 - i(v.xp1.vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_sk1_i.dat ti_re ti_im

* sk2
alter @v.xp2.vinj[acmag] = 1
ac dec 100 10 1g
let tv = -v(A2O)/v(OUT)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_sk2_v.dat tv_re tv_im
alter @v.xp2.vinj[acmag] = 0
alter @i.xp2.iinj[acmag] = 1
ac dec 100 10 1g
alter @i.xp2.iinj[acmag] = 0
let ti = i(v.xp2.vinj)/(1 - i(v.xp2.vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_sk2_i.dat ti_re ti_im

* connect the pad and probe
alter rpad = 1e-3

* buffer_pad
alter @v.xpbuf.vinj[acmag] = 1
ac dec 100 10 1g
let tv = -v(BUFO)/v(VREFB)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_buffer_pad_v.dat tv_re tv_im
alter @v.xpbuf.vinj[acmag] = 0
alter @i.xpbuf.iinj[acmag] = 1
ac dec 100 10 1g
alter @i.xpbuf.iinj[acmag] = 0
let ti = i(v.xpbuf.vinj)/(1 - i(v.xpbuf.vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_buffer_pad_i.dat ti_re ti_im

* sk1_pad
alter @v.xp1.vinj[acmag] = 1
ac dec 100 10 1g
let tv = -v(A1O)/v(O1)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_sk1_pad_v.dat tv_re tv_im
alter @v.xp1.vinj[acmag] = 0
alter @i.xp1.iinj[acmag] = 1
ac dec 100 10 1g
alter @i.xp1.iinj[acmag] = 0
let ti = i(v.xp1.vinj)/(1 - i(v.xp1.vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_sk1_pad_i.dat ti_re ti_im

* sk2_pad
alter @v.xp2.vinj[acmag] = 1
ac dec 100 10 1g
let tv = -v(A2O)/v(OUT)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_sk2_pad_v.dat tv_re tv_im
alter @v.xp2.vinj[acmag] = 0
alter @i.xp2.iinj[acmag] = 1
ac dec 100 10 1g
alter @i.xp2.iinj[acmag] = 0
let ti = i(v.xp2.vinj)/(1 - i(v.xp2.vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_sk2_pad_i.dat ti_re ti_im
.endc
.end
