* Newpeak shaper loops: differentiator, Sallen-Key section and output stage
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
XA1 VDD 0 VREFF N1 A1O VBNF np_ota units={a1_units} cc={a1_cc} rz={a1_rz} rzw={a1_rzw} sink={a1_sink}
XA2 VDD 0 P2 O2 A2O VBNF np_ota units={a2_units} cc={a2_cc} rz={a2_rz} rzw={a2_rzw} sink={a2_sink}
XA3 VDD 0 VREFF N3 A3O VBNF np_ota units={a3_units} cc={a3_cc} rz={a3_rz} rzw={a3_rzw} sink={a3_sink}
XNET CSAO O1 O2 OUT 0 N1 P2 N3 VREF VBN VREFF VBNF np_shaper_net
XP1 A1O O1 np_loop_probe
XP2 A2O O2 np_loop_probe
XP3 A3O OUT np_loop_probe

* on-chip next stage at OUT; the pad and probe case adds 20 pF
COUT OUT 0 0.5p
CPAD OUT PAD 20p
RPAD PAD 0 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* diff
alter @v.xp1.vinj[acmag] = 1
ac dec 100 10 1g
let tv = -v(A1O)/v(O1)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_diff_v.dat tv_re tv_im
alter @v.xp1.vinj[acmag] = 0
alter @i.xp1.iinj[acmag] = 1
ac dec 100 10 1g
alter @i.xp1.iinj[acmag] = 0
let ti = i(v.xp1.vinj)/(1 - i(v.xp1.vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_diff_i.dat ti_re ti_im

* sk
alter @v.xp2.vinj[acmag] = 1
ac dec 100 10 1g
let tv = -v(A2O)/v(O2)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_sk_v.dat tv_re tv_im
alter @v.xp2.vinj[acmag] = 0
alter @i.xp2.iinj[acmag] = 1
ac dec 100 10 1g
alter @i.xp2.iinj[acmag] = 0
let ti = i(v.xp2.vinj)/(1 - i(v.xp2.vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_sk_i.dat ti_re ti_im

* out
alter @v.xp3.vinj[acmag] = 1
ac dec 100 10 1g
let tv = -v(A3O)/v(OUT)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_out_v.dat tv_re tv_im
alter @v.xp3.vinj[acmag] = 0
alter @i.xp3.iinj[acmag] = 1
ac dec 100 10 1g
alter @i.xp3.iinj[acmag] = 0
let ti = i(v.xp3.vinj)/(1 - i(v.xp3.vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_out_i.dat ti_re ti_im

* connect the pad and probe
alter rpad = 1e-3

* diff_pad
alter @v.xp1.vinj[acmag] = 1
ac dec 100 10 1g
let tv = -v(A1O)/v(O1)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_diff_pad_v.dat tv_re tv_im
alter @v.xp1.vinj[acmag] = 0
alter @i.xp1.iinj[acmag] = 1
ac dec 100 10 1g
alter @i.xp1.iinj[acmag] = 0
let ti = i(v.xp1.vinj)/(1 - i(v.xp1.vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_diff_pad_i.dat ti_re ti_im

* sk_pad
alter @v.xp2.vinj[acmag] = 1
ac dec 100 10 1g
let tv = -v(A2O)/v(O2)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_sk_pad_v.dat tv_re tv_im
alter @v.xp2.vinj[acmag] = 0
alter @i.xp2.iinj[acmag] = 1
ac dec 100 10 1g
alter @i.xp2.iinj[acmag] = 0
let ti = i(v.xp2.vinj)/(1 - i(v.xp2.vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_sk_pad_i.dat ti_re ti_im

* out_pad
alter @v.xp3.vinj[acmag] = 1
ac dec 100 10 1g
let tv = -v(A3O)/v(OUT)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_out_pad_v.dat tv_re tv_im
alter @v.xp3.vinj[acmag] = 0
alter @i.xp3.iinj[acmag] = 1
ac dec 100 10 1g
alter @i.xp3.iinj[acmag] = 0
let ti = i(v.xp3.vinj)/(1 - i(v.xp3.vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_out_pad_i.dat ti_re ti_im
.endc
.end
