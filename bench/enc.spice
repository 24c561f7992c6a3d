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

* OUT's load: the pad and probe first, then the on-chip next stage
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
XNSF1 xdut.xcsa.sinkr xdut.xcsa.sf1 np_noise_xhigh w=0.35 l=339
XNSF2 xdut.xcsa.sf1 xdut.xcsa.sf2 np_noise_xhigh w=0.35 l=339
XNSF3 xdut.xcsa.sf2 xdut.xcsa.sf3 np_noise_xhigh w=0.35 l=339
XNSF4 xdut.xcsa.sf3 xdut.xcsa.sf4 np_noise_xhigh w=0.35 l=339
XNSF5 xdut.xcsa.sf4 xdut.xcsa.sf5 np_noise_xhigh w=0.35 l=339
XNSF6 xdut.xcsa.sf5 xdut.xcsa.sf6 np_noise_xhigh w=0.35 l=339
XNSF7 xdut.xcsa.sf6 xdut.xcsa.sf7 np_noise_xhigh w=0.35 l=339
XNSF8 xdut.xcsa.sf7 xdut.xcsa.sf8 np_noise_xhigh w=0.35 l=339
XNSF9 xdut.xcsa.sf8 xdut.xcsa.sf9 np_noise_xhigh w=0.35 l=339
XNSF10 xdut.xcsa.sf9 xdut.xcsa.sf10 np_noise_xhigh w=0.35 l=339
XNSF11 xdut.xcsa.sf10 xdut.xcsa.sf11 np_noise_xhigh w=0.35 l=339
XNSF12 xdut.xcsa.sf11 xdut.xcsa.sf12 np_noise_xhigh w=0.35 l=339
XNSF13 xdut.xcsa.sf12 xdut.xcsa.sf13 np_noise_xhigh w=0.35 l=339
XNSF14 xdut.xcsa.sf13 xdut.xcsa.sf14 np_noise_xhigh w=0.35 l=339
XNSF15 xdut.xcsa.sf14 xdut.xcsa.sf15 np_noise_xhigh w=0.35 l=339
XNSF16 xdut.xcsa.sf15 xdut.xcsa.sf16 np_noise_xhigh w=0.35 l=339
XNSF17 xdut.xcsa.sf16 xdut.xcsa.sf17 np_noise_xhigh w=0.35 l=339
XNSF18 xdut.xcsa.sf17 xdut.xcsa.sf18 np_noise_xhigh w=0.35 l=339
XNSF19 xdut.xcsa.sf18 xdut.xcsa.sf19 np_noise_xhigh w=0.35 l=339
XNSF20 xdut.xcsa.sf19 xdut.xcsa.sf20 np_noise_xhigh w=0.35 l=339
XNSF21 xdut.xcsa.sf20 xdut.xcsa.sf21 np_noise_xhigh w=0.35 l=339
XNSF22 xdut.xcsa.sf21 xdut.xcsa.sf22 np_noise_xhigh w=0.35 l=339
XNSF23 xdut.xcsa.sf22 xdut.xcsa.sf23 np_noise_xhigh w=0.35 l=339
XNSF24 xdut.xcsa.sf23 xdut.xcsa.sf24 np_noise_xhigh w=0.35 l=339
XNSF25 xdut.xcsa.sf24 xdut.xcsa.sf25 np_noise_xhigh w=0.35 l=339
XNSF26 xdut.xcsa.sf25 xdut.xcsa.sf26 np_noise_xhigh w=0.35 l=339
XNSF27 xdut.xcsa.sf26 xdut.xcsa.sf27 np_noise_xhigh w=0.35 l=339
XNSF28 xdut.xcsa.sf27 xdut.xcsa.sf28 np_noise_xhigh w=0.35 l=339
XNSF29 xdut.xcsa.sf28 xdut.xcsa.sf29 np_noise_xhigh w=0.35 l=339
XNSF30 xdut.xcsa.sf29 xdut.xcsa.sf30 np_noise_xhigh w=0.35 l=339
XNSF31 xdut.xcsa.sf30 xdut.xcsa.sf31 np_noise_xhigh w=0.35 l=339
XNSF32 xdut.xcsa.sf31 xdut.xcsa.sinkg np_noise_xhigh w=0.35 l=339
XNPF1 xdut.xcsa.pcr xdut.xcsa.pf1 np_noise_xhigh w=0.35 l=339
XNPF2 xdut.xcsa.pf1 xdut.xcsa.pf2 np_noise_xhigh w=0.35 l=339
XNPF3 xdut.xcsa.pf2 xdut.xcsa.pf3 np_noise_xhigh w=0.35 l=339
XNPF4 xdut.xcsa.pf3 xdut.xcsa.pf4 np_noise_xhigh w=0.35 l=339
XNPF5 xdut.xcsa.pf4 xdut.xcsa.pf5 np_noise_xhigh w=0.35 l=339
XNPF6 xdut.xcsa.pf5 xdut.xcsa.pf6 np_noise_xhigh w=0.35 l=339
XNPF7 xdut.xcsa.pf6 xdut.xcsa.pf7 np_noise_xhigh w=0.35 l=339
XNPF8 xdut.xcsa.pf7 xdut.xcsa.pf8 np_noise_xhigh w=0.35 l=339
XNPF9 xdut.xcsa.pf8 xdut.xcsa.pf9 np_noise_xhigh w=0.35 l=339
XNPF10 xdut.xcsa.pf9 xdut.xcsa.pf10 np_noise_xhigh w=0.35 l=339
XNPF11 xdut.xcsa.pf10 xdut.xcsa.pf11 np_noise_xhigh w=0.35 l=339
XNPF12 xdut.xcsa.pf11 xdut.xcsa.pf12 np_noise_xhigh w=0.35 l=339
XNPF13 xdut.xcsa.pf12 xdut.xcsa.pf13 np_noise_xhigh w=0.35 l=339
XNPF14 xdut.xcsa.pf13 xdut.xcsa.pf14 np_noise_xhigh w=0.35 l=339
XNPF15 xdut.xcsa.pf14 xdut.xcsa.pf15 np_noise_xhigh w=0.35 l=339
XNPF16 xdut.xcsa.pf15 xdut.xcsa.pcg np_noise_xhigh w=0.35 l=339
XNHF1 xdut.xcsa.hzr xdut.xcsa.hf1 np_noise_xhigh w=0.35 l=339
XNHF2 xdut.xcsa.hf1 xdut.xcsa.hf2 np_noise_xhigh w=0.35 l=339
XNHF3 xdut.xcsa.hf2 xdut.xcsa.hf3 np_noise_xhigh w=0.35 l=339
XNHF4 xdut.xcsa.hf3 xdut.xcsa.hf4 np_noise_xhigh w=0.35 l=339
XNHF5 xdut.xcsa.hf4 xdut.xcsa.hf5 np_noise_xhigh w=0.35 l=339
XNHF6 xdut.xcsa.hf5 xdut.xcsa.hf6 np_noise_xhigh w=0.35 l=339
XNHF7 xdut.xcsa.hf6 xdut.xcsa.hf7 np_noise_xhigh w=0.35 l=339
XNHF8 xdut.xcsa.hf7 xdut.xcsa.hf8 np_noise_xhigh w=0.35 l=339
XNHF9 xdut.xcsa.hf8 xdut.xcsa.hf9 np_noise_xhigh w=0.35 l=339
XNHF10 xdut.xcsa.hf9 xdut.xcsa.hf10 np_noise_xhigh w=0.35 l=339
XNHF11 xdut.xcsa.hf10 xdut.xcsa.hf11 np_noise_xhigh w=0.35 l=339
XNHF12 xdut.xcsa.hf11 xdut.xcsa.hf12 np_noise_xhigh w=0.35 l=339
XNHF13 xdut.xcsa.hf12 xdut.xcsa.hf13 np_noise_xhigh w=0.35 l=339
XNHF14 xdut.xcsa.hf13 xdut.xcsa.hf14 np_noise_xhigh w=0.35 l=339
XNHF15 xdut.xcsa.hf14 xdut.xcsa.hf15 np_noise_xhigh w=0.35 l=339
XNHF16 xdut.xcsa.hf15 xdut.xcsa.hzg np_noise_xhigh w=0.35 l=339
XNVF1 xdut.vref xdut.xshaper.xnet.vf1 np_noise_xhigh w=0.35 l=339
XNVF2 xdut.xshaper.xnet.vf1 xdut.xshaper.xnet.vf2 np_noise_xhigh w=0.35 l=339
XNVF3 xdut.xshaper.xnet.vf2 xdut.xshaper.xnet.vf3 np_noise_xhigh w=0.35 l=339
XNVF4 xdut.xshaper.xnet.vf3 xdut.xshaper.vreff np_noise_xhigh w=0.35 l=339
XNBF1 xdut.vbn xdut.xshaper.vbnf np_noise_xhigh w=0.35 l=339

.control
set wr_singlescale
set wr_vecnames

* pad and probe: 20 pF on OUT
tran 5n 8u

* supply resistor and its temperature, for the supply-noise sensitivity;
* the device holds its temperature only once an analysis has run
let rsup_temp = @rsup[temp]
let rsup_ohm = @rsup[resistance]
echo "temp_c = $&rsup_temp" > enc_supply.txt
echo "rsup_ohm = $&rsup_ohm" >> enc_supply.txt
wrdata enc_pulse.dat v(OUT)
noise v(OUT) IQ dec 20 1 1g 1
setplot noise2
print all > enc_parts.txt

* the same noise by band: below 100 kHz, 100 kHz to 2 MHz, above 2 MHz
noise v(OUT) IQ dec 20 1 100k 1
setplot noise4
print all > enc_band_low.txt
noise v(OUT) IQ dec 20 100k 2meg 1
setplot noise6
print all > enc_band_mid.txt
noise v(OUT) IQ dec 20 2meg 1g 1
setplot noise8
print all > enc_band_high.txt

* on-chip next stage: 0.5 pF on OUT
alter cout 0.5p
tran 5n 8u
wrdata enc_pulse_chip.dat v(OUT)
noise v(OUT) IQ dec 20 1 1g 1
setplot noise10
print all > enc_parts_chip.txt
noise v(OUT) IQ dec 20 1 100k 1
setplot noise12
print all > enc_band_low_chip.txt
noise v(OUT) IQ dec 20 100k 2meg 1
setplot noise14
print all > enc_band_mid_chip.txt
noise v(OUT) IQ dec 20 2meg 1g 1
setplot noise16
print all > enc_band_high_chip.txt
.endc
.end
