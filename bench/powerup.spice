* Newpeak power-up: the whole channel from supply ramps of 1 us and 1 ms
.include netlist/np_shaper.spice
.include netlist/np_channel.spice

* fast ramp supply
VSUPF SUPF 0 pwl(0 0 1u {vdd})
RSUPF SUPF VDDF 0.5

* slow ramp supply
VSUPS SUPS 0 pwl(0 0 1m {vdd})
RSUPS SUPS VDDS 0.5

* detectors at rest
CDETF INF 0 10p
ILEAKF 0 INF 1n
CDETS INS 0 10p
ILEAKS 0 INS 1n

* tester's test level, present before the supply, and idle codes
VSTEP STEPS 0 0.05
RSTEPF STEPS STEPF 50
RSTEPS STEPS STEPSL 50

* two channels, each with the pad and probe at OUT
XF VDDF 0 INF OUTF STEPF 0 0 0 0 np_channel
XS VDDS 0 INS OUTS STEPSL 0 0 0 0 np_channel
COUTF OUTF 0 20p
COUTS OUTS 0 20p

* step marks
* A pulse train on a dummy node over the run's last 5 us (the rest window):
* its edges hold the step to 2 ns there, so an oscillation of tens of MHz
* shows in the rest window's peak to peak, while the ramps and the settling
* before it run at steps of up to 1 us. 5 us of fine steps cost about a
* minute and a half at tt (20 us cost six).
VMARK MARK 0 pulse(0 1 9.995m 2n 2n 2n 8n 625)
RMARK MARK 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The CSA's loop closes only after its filtered bias gates have charged and
* IN has slewed through Rf: OUT and CSAO come within 20 mV of rest within
* 0.92 ms of either ramp's end over the corners (settle_fast_ms and
* settle_slow_ms, sign-off run of 655ceb2). The run ends 9 ms past the slow
* ramp and reads the rest levels, lowest and highest, over its last 5 us.
tran 1u 10m 0 1u
wrdata powerup.dat v(OUTF) v(xf.csao) v(INF) v(OUTS) v(xs.csao) v(INS)
.endc
.end
