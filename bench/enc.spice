* Newpeak equivalent noise charge
.include netlist/np_shaper.spice
.include netlist/np_channel.spice
.include bench/noise_sources.spice

* supply
VSUP VDDS 0 {vdd}
RSUP VDDS VDD 0.5

* detector: 10 pF, 1 nA leakage, one 1 fC pulse for the gain
CDET IN 0 10p
ILEAK 0 IN 1n
IQ 0 IN dc 0 ac 1 pulse(0 0.2u 2u 0.5n 0.5n 4.5n 1)

* tester's test level and idle codes
VSTEP STEPS 0 0.05
RSTEP STEPS TEST_STEP 50
XDUT VDD 0 IN OUT TEST_STEP 0 0 0 0 np_channel
COUT OUT 0 20p

* noise that the kit models and a DC source leave out
XNLEAK IN 0 np_noise_shot current=1n
XNRF1 IN xdut.xcsa.rf1 np_noise_xhigh w=0.35 l=339
XNRF2 xdut.xcsa.rf1 xdut.xcsa.rf2 np_noise_xhigh w=0.35 l=339
XNRF3 xdut.xcsa.rf2 xdut.xcsa.rf3 np_noise_xhigh w=0.35 l=339
XNRF4 xdut.xcsa.rf3 xdut.xcsa.rf4 np_noise_xhigh w=0.35 l=339
XNRF5 xdut.xcsa.rf4 xdut.xcsa.rf5 np_noise_xhigh w=0.35 l=339
XNRF6 xdut.xcsa.rf5 xdut.xcsa.rf6 np_noise_xhigh w=0.35 l=339
XNRF7 xdut.xcsa.rf6 xdut.xcsa.rf7 np_noise_xhigh w=0.35 l=339
XNRF8 xdut.xcsa.rf7 xdut.xcsa.rf8 np_noise_xhigh w=0.35 l=339
XNRF9 xdut.xcsa.rf8 xdut.xcsa.rf9 np_noise_xhigh w=0.35 l=339
XNRF10 xdut.xcsa.rf9 xdut.xcsa.rf10 np_noise_xhigh w=0.35 l=339
XNRF11 xdut.xcsa.rf10 xdut.xcsa.rf11 np_noise_xhigh w=0.35 l=339
XNRF12 xdut.xcsa.rf11 xdut.xcsa.rf12 np_noise_xhigh w=0.35 l=339
XNRF13 xdut.xcsa.rf12 xdut.xcsa.rf13 np_noise_xhigh w=0.35 l=339
XNRF14 xdut.xcsa.rf13 xdut.xcsa.rf14 np_noise_xhigh w=0.35 l=339
XNRF15 xdut.xcsa.rf14 xdut.xcsa.rf15 np_noise_xhigh w=0.35 l=339
XNRF16 xdut.xcsa.rf15 xdut.xcsa.rf16 np_noise_xhigh w=0.35 l=339
XNRF17 xdut.xcsa.rf16 xdut.xcsa.rf17 np_noise_xhigh w=0.35 l=339
XNRF18 xdut.xcsa.rf17 xdut.xcsa.rf18 np_noise_xhigh w=0.35 l=339
XNRF19 xdut.xcsa.rf18 xdut.xcsa.rf19 np_noise_xhigh w=0.35 l=339
XNRF20 xdut.xcsa.rf19 xdut.csao np_noise_xhigh w=0.35 l=339
XNSINK xdut.xcsa.sinkd xdut.xcsa.sinkg np_noise_xhigh w=0.35 l=271
XNRPZ xdut.csao xdut.xshaper.xnet.x np_noise_xhigh w=0.35 l=33.95

* start the CSA away from its latched false operating point
.nodeset v(IN)=0.95 v(xdut.csao)=0.9 v(xdut.xcsa.fold)=0.35 v(xdut.xcsa.casg)=0.95 v(xdut.xcsa.hz)=1.0

.control
set wr_singlescale
set wr_vecnames
tran 5n 8u
wrdata enc_pulse.dat v(OUT)
noise v(OUT) IQ dec 20 1 1g 1
setplot noise2
print all > enc_parts.txt
.endc
.end
