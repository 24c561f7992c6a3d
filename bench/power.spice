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

.control
set wr_singlescale
set wr_vecnames
tran 10n 10u
wrdata power.dat i(VSUP)
let vdd_v = v(VDDS)[0]
echo "vdd_v = $&vdd_v" > supply.txt
.endc
.end
