* Newpeak linearity: eight charges from 1 to 50 fC
.include netlist/np_shaper.spice
.include netlist/np_channel.spice

* supply
VSUP VDDS 0 {vdd}
RSUP VDDS VDD 0.5

* detector with one 5 ns pulse every 20 us: 1, 2, 5, 10, 20, 30, 40, 50 fC
CDET IN 0 10p
ILEAK 0 IN 1n
IQ 0 IN pwl(0 0
+ 2u 0 2.0005u 0.2u 2.005u 0.2u 2.0055u 0
+ 22u 0 22.0005u 0.4u 22.005u 0.4u 22.0055u 0
+ 42u 0 42.0005u 1u 42.005u 1u 42.0055u 0
+ 62u 0 62.0005u 2u 62.005u 2u 62.0055u 0
+ 82u 0 82.0005u 4u 82.005u 4u 82.0055u 0
+ 102u 0 102.0005u 6u 102.005u 6u 102.0055u 0
+ 122u 0 122.0005u 8u 122.005u 8u 122.0055u 0
+ 142u 0 142.0005u 10u 142.005u 10u 142.0055u 0)

* tester's test level and idle codes
VSTEP STEPS 0 0.05
RSTEP STEPS TEST_STEP 50
XDUT VDD 0 IN OUT TEST_STEP 0 0 0 0 np_channel

* pad and probe at OUT
COUT OUT 0 20p

.control
set wr_singlescale
set wr_vecnames
tran 5n 150u
wrdata linearity.dat v(OUT)
.endc
.end
