* Newpeak injection codes against equal external charges
.include netlist/np_shaper.spice
.include netlist/np_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param qunit=1.25f

* supplies
VSUP VDDS 0 {vdd}
RSUP VDDS VDD 0.5
VDIG VDDD 0 {vdd}

* replica unit capacitor, measured at this corner
XCU RREP 0 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
VREP RREP 0 dc 0 ac 1

* detector with external charges n*Cu*V(TEST_STEP), n = 1, 2, 4, 8, every 16 us
CDET IN 0 10p
ILEAK 0 IN 1n
IEXT 0 IN pwl(0 0
+ 2u 0 2.0005u {1*qunit/5n} 2.005u {1*qunit/5n} 2.0055u 0
+ 18u 0 18.0005u {2*qunit/5n} 18.005u {2*qunit/5n} 18.0055u 0
+ 34u 0 34.0005u {4*qunit/5n} 34.005u {4*qunit/5n} 34.0055u 0
+ 50u 0 50.0005u {8*qunit/5n} 50.005u {8*qunit/5n} 50.0055u 0)

* tester's test level through its source resistance
VSTEP STEPS 0 0.05
RSTEP STEPS TEST_STEP 50

* single-bit strobes, 8 us each, through kit buffers with real edges
VS0 D0 0 pulse(0 {vdd} 66u 1n 1n 8u 1)
VS1 D1 0 pulse(0 {vdd} 82u 1n 1n 8u 1)
VS2 D2 0 pulse(0 {vdd} 98u 1n 1n 8u 1)
VS3 D3 0 pulse(0 {vdd} 114u 1n 1n 8u 1)
XB0 D0 0 0 VDDD VDDD SEL0 sky130_fd_sc_hd__buf_2
XB1 D1 0 0 VDDD VDDD SEL1 sky130_fd_sc_hd__buf_2
XB2 D2 0 0 VDDD VDDD SEL2 sky130_fd_sc_hd__buf_2
XB3 D3 0 0 VDDD VDDD SEL3 sky130_fd_sc_hd__buf_2

XDUT VDD 0 IN OUT TEST_STEP SEL0 SEL1 SEL2 SEL3 np_channel
COUT OUT 0 20p

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let cu = abs(i(VREP)) / (2 * pi * 1meg)
let cu_ff = cu * 1e15
let qx = cu * 0.05
echo "cu_ff = $&cu_ff" > replica.txt
echo "test_step_v = 0.05" >> replica.txt
alterparam qunit = $&qx
reset
tran 5n 122u
wrdata inject.dat v(OUT) v(SEL0) v(SEL1) v(SEL2) v(SEL3)
.endc
.end
