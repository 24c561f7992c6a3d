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
XNSF4 xdut.xcsa.sf3 xdut.xcsa.sinkg np_noise_xhigh w=0.35 l=339
XNPF1 xdut.xcsa.pcr xdut.xcsa.pf1 np_noise_xhigh w=0.35 l=339
XNPF2 xdut.xcsa.pf1 xdut.xcsa.pf2 np_noise_xhigh w=0.35 l=339
XNPF3 xdut.xcsa.pf2 xdut.xcsa.pf3 np_noise_xhigh w=0.35 l=339
XNPF4 xdut.xcsa.pf3 xdut.xcsa.pcg np_noise_xhigh w=0.35 l=339
XNHF1 xdut.xcsa.hzr xdut.xcsa.hf1 np_noise_xhigh w=0.35 l=339
XNHF2 xdut.xcsa.hf1 xdut.xcsa.hf2 np_noise_xhigh w=0.35 l=339
XNHF3 xdut.xcsa.hf2 xdut.xcsa.hf3 np_noise_xhigh w=0.35 l=339
XNHF4 xdut.xcsa.hf3 xdut.xcsa.hzg np_noise_xhigh w=0.35 l=339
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
