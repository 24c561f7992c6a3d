* Newpeak supply power at rest
.include netlist/np_shaper.spice
.include netlist/np_channel.spice

* supply
VSUP VDDS 0 {vdd}
RSUP VDDS VDD 0.5

* detector at rest
CDET IN 0 10p
ILEAK 0 IN 1n

* tester's test level and idle codes
VSTEP STEPS 0 0.05
RSTEP STEPS TEST_STEP 50
XDUT VDD 0 IN OUT TEST_STEP 0 0 0 0 np_channel
COUT OUT 0 20p

* reference replicas
* Each copies a reference's output diode with its drain held at the diode's
* own voltage: VBN's for the tracking reference, VBP's for the CSA's (as the
* start-up bench does). Their sources are copies of VDD, so they draw nothing
* from VSUP.
EREPT REPT 0 XDUT.VBN 0 1
VREPT_METER REPT REPT_D 0
XREPT REPT_D XDUT.VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
EREPVDD REPVDD 0 VDD 0 1
EREPC REPC 0 XDUT.VBP 0 1
VREPC_METER REPC_D REPC 0
XREPC REPC_D XDUT.VBP REPVDD REPVDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* block-by-block copy
* np_channel's three blocks and its wire load again, each on a meter of its
* own from a second supply, for each block's share of the current
VSPLIT VDDS2 0 {vdd}
RSPLIT VDDS2 VDD2 0.5
VBIAS_METER VDD2 VDDB 0
VCSA_METER VDD2 VDDC 0
VSHAPER_METER VDD2 VDDH 0
CDET2 IN2 0 10p
ILEAK2 0 IN2 1n
XSBIAS VDDB 0 VBP2 VBPC2 VBN2 VBNC2 VREF2 np_bias
XSCSA VDDC 0 IN2 CSAO2 TEST_STEP 0 0 0 0 VBP2 VBPC2 VBN2 VBNC2 np_csa
XSSHAPER VDDH 0 CSAO2 OUT2 VREF2 VBN2 np_shaper
CWCSAO2 CSAO2 0 50f
COUT2 OUT2 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 10u
wrdata power.dat i(VSUP) v(OUT) v(XDUT.CSAO) i(VREPT_METER) i(VREPC_METER) i(VBIAS_METER) i(VCSA_METER) i(VSHAPER_METER)
let vdd_v = v(VDDS)[0]
echo "vdd_v = $&vdd_v" > supply.txt
.endc
.end
