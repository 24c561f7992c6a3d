* Newpeak shaper loops: reference buffer and both Sallen-Key sections
.include netlist/np_shaper.spice
.include netlist/np_channel.spice

* supply
VSUP VDDS 0 {vdd}
RSUP VDDS VDD 0.5

* the whole channel, detector at rest; np_shaper's own loop probes open
* each amplifier's loop
CDET IN 0 10p
ILEAK 0 IN 1n
VSTEP STEPS 0 0.05
RSTEP STEPS TEST_STEP 50
XDUT VDD 0 IN OUT TEST_STEP 0 0 0 0 np_channel

* on-chip next stage at OUT; the pad and probe case adds 20 pF
COUT OUT 0 0.5p
CPAD OUT PAD 20p
RPAD PAD 0 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* buffer
alter @v.xdut.xshaper.vpbuf[acmag] = 1
ac dec 100 10 1g
let tv = -v(xdut.xshaper.bufo)/v(xdut.xshaper.vrefb)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_buffer_v.dat tv_re tv_im
alter @v.xdut.xshaper.vpbuf[acmag] = 0
alter @i.xdut.xshaper.ipbuf[acmag] = 1
ac dec 100 10 1g
alter @i.xdut.xshaper.ipbuf[acmag] = 0
let ti = i(v.xdut.xshaper.vpbuf)/(1 - i(v.xdut.xshaper.vpbuf))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_buffer_i.dat ti_re ti_im

* sk1
alter @v.xdut.xshaper.vpa1[acmag] = 1
ac dec 100 10 1g
let tv = -v(xdut.xshaper.a1o)/v(xdut.xshaper.o1)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_sk1_v.dat tv_re tv_im
alter @v.xdut.xshaper.vpa1[acmag] = 0
alter @i.xdut.xshaper.ipa1[acmag] = 1
ac dec 100 10 1g
alter @i.xdut.xshaper.ipa1[acmag] = 0
let ti = i(v.xdut.xshaper.vpa1)/(1 - i(v.xdut.xshaper.vpa1))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_sk1_i.dat ti_re ti_im

* sk2
alter @v.xdut.xshaper.vpa2[acmag] = 1
ac dec 100 10 1g
let tv = -v(xdut.xshaper.a2o)/v(OUT)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_sk2_v.dat tv_re tv_im
alter @v.xdut.xshaper.vpa2[acmag] = 0
alter @i.xdut.xshaper.ipa2[acmag] = 1
ac dec 100 10 1g
alter @i.xdut.xshaper.ipa2[acmag] = 0
let ti = i(v.xdut.xshaper.vpa2)/(1 - i(v.xdut.xshaper.vpa2))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_sk2_i.dat ti_re ti_im

* connect the pad and probe
alter rpad = 1e-3

* buffer_pad
alter @v.xdut.xshaper.vpbuf[acmag] = 1
ac dec 100 10 1g
let tv = -v(xdut.xshaper.bufo)/v(xdut.xshaper.vrefb)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_buffer_pad_v.dat tv_re tv_im
alter @v.xdut.xshaper.vpbuf[acmag] = 0
alter @i.xdut.xshaper.ipbuf[acmag] = 1
ac dec 100 10 1g
alter @i.xdut.xshaper.ipbuf[acmag] = 0
let ti = i(v.xdut.xshaper.vpbuf)/(1 - i(v.xdut.xshaper.vpbuf))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_buffer_pad_i.dat ti_re ti_im

* sk1_pad
alter @v.xdut.xshaper.vpa1[acmag] = 1
ac dec 100 10 1g
let tv = -v(xdut.xshaper.a1o)/v(xdut.xshaper.o1)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_sk1_pad_v.dat tv_re tv_im
alter @v.xdut.xshaper.vpa1[acmag] = 0
alter @i.xdut.xshaper.ipa1[acmag] = 1
ac dec 100 10 1g
alter @i.xdut.xshaper.ipa1[acmag] = 0
let ti = i(v.xdut.xshaper.vpa1)/(1 - i(v.xdut.xshaper.vpa1))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_sk1_pad_i.dat ti_re ti_im

* sk2_pad
alter @v.xdut.xshaper.vpa2[acmag] = 1
ac dec 100 10 1g
let tv = -v(xdut.xshaper.a2o)/v(OUT)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_sk2_pad_v.dat tv_re tv_im
alter @v.xdut.xshaper.vpa2[acmag] = 0
alter @i.xdut.xshaper.ipa2[acmag] = 1
ac dec 100 10 1g
alter @i.xdut.xshaper.ipa2[acmag] = 0
let ti = i(v.xdut.xshaper.vpa2)/(1 - i(v.xdut.xshaper.vpa2))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_sk2_pad_i.dat ti_re ti_im
.endc
.end
