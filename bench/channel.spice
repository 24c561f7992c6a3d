* Newpeak channel with the sequencer's test burst
.include netlist/np_shaper.spice
.include netlist/np_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
VSUP VDDS 0 {vdd}
RSUP VDDS VDD 0.5
VDIG VDDD 0 {vdd}

* replica unit capacitor, measured at this corner by a 1 V/us ramp
* The sequencer's Verilog runs once, so Cu comes from the transient: I = Cu dV/dt.
XCU RREP 0 sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
VREP RREP 0 pwl(0 0 0.1u 0 1.1u 1)

* detector at rest
CDET IN 0 10p
ILEAK 0 IN 1n

* tester: 2 MHz clock, reset and test enable through 50 ohm and pad capacitance
VCLK CLKS 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
RCLK CLKS CLK 50
CCLK CLK 0 1p
VRST RSTS 0 pwl(0 0 1u 0 1.001u {vdd})
RRST RSTS RST_N 50
VEN ENS 0 pwl(0 0 2u 0 2.001u {vdd})
REN ENS TEST_EN 50
VSTEP STEPS 0 0.05
RSTEP STEPS TEST_STEP 50

* sequencer in Icarus, one threshold so that no edge is counted twice
AIN [CLK RST_N TEST_EN] [DCLK DRST DEN] seqin
.model seqin adc_bridge in_low={vdd/2} in_high={vdd/2}
ASEQ [DCLK DRST DEN] [DBUSY DS3 DS2 DS1 DS0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/np_seq.vvp"]
AOUT [DS0 DS1 DS2 DS3] [Q0 Q1 Q2 Q3] seqout
.model seqout dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* kit buffers drive the codes into the channel
XB0 Q0 0 0 VDDD VDDD SEL0 sky130_fd_sc_hd__buf_2
XB1 Q1 0 0 VDDD VDDD SEL1 sky130_fd_sc_hd__buf_2
XB2 Q2 0 0 VDDD VDDD SEL2 sky130_fd_sc_hd__buf_2
XB3 Q3 0 0 VDDD VDDD SEL3 sky130_fd_sc_hd__buf_2

XDUT VDD 0 IN OUT TEST_STEP SEL0 SEL1 SEL2 SEL3 np_channel
COUT OUT 0 20p

.control
set wr_singlescale
set wr_vecnames
echo "test_step_v = 0.05" > replica.txt
tran 5n 60u
wrdata channel.dat v(OUT) v(SEL0) v(SEL1) v(SEL2) v(SEL3) i(VREP)
.endc
.end
