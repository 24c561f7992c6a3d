* Newpeak pulse response: gain, peaking time and undershoot
.include netlist/np_shaper.spice
.include netlist/np_channel.spice

* supply
VSUP VDDS 0 {vdd}
RSUP VDDS VDD 0.5

* detector: 10 pF, 1 nA leakage, 5 ns current pulses of 10 fC and 50 fC
CDET IN 0 10p
ILEAK 0 IN 1n
IQ10 0 IN pulse(0 2u 2u 0.5n 0.5n 4.5n 1)
IQ50 0 IN pulse(0 10u 30u 0.5n 0.5n 4.5n 1)

* tester's test level and idle codes
VSTEP STEPS 0 0.05
RSTEP STEPS TEST_STEP 50
XDUT VDD 0 IN OUT TEST_STEP 0 0 0 0 np_channel

* pad and probe at OUT; the second run leaves the on-chip next stage alone
COUT OUT 0 20p

.control
set wr_singlescale
set wr_vecnames
tran 5n 60u
wrdata pulse.dat v(OUT) v(xdut.csao)
* VREFB, the reference buffer's output inside np_shaper, in a file of its own
wrdata pulse_vrefb.dat v(xdut.xshaper.vrefb)

* the on-chip next stage alone at OUT, 10 fC only
alter COUT = 0.5p
tran 5n 8u
wrdata pulse_light.dat v(OUT) v(xdut.csao)
.endc
.end
