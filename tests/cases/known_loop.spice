* Known loop for the loop probe: VCCS of 1 mS into 1 Mohm || 1 nF, divider 10k over 10k || 10 pF
.include ../../bench/loop_probe.spice
* amplifier with its inverting input at FB
G1 A 0 FB 0 1m
RO A 0 1meg
CO A 0 1n
XP A B np_loop_probe
R1 B FB 10k
R2 FB 0 10k
C2 FB 0 10p
.control
set wr_singlescale
set wr_vecnames
alter @v.xp.vinj[acmag] = 1
ac dec 50 1 1g
let tv = -v(a)/v(b)
alter @v.xp.vinj[acmag] = 0
alter @i.xp.iinj[acmag] = 1
ac dec 50 1 1g
let ti = i(v.xp.vinj)/(1 - i(v.xp.vinj))
let tv = ac1.tv
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop.dat tv_re tv_im ti_re ti_im
.endc
.end
