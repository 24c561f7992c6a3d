* Shaper network with ideal amplifiers (test deck, not IP)
* The kit's R and C of np_shaper_net at the corner that the including
* header selects, driven by an ideal charge amplifier with the kit's Cf and
* Rf, with ideal amplifiers in place of the three np_ota. It separates the
* passives' share of the peaking-time and gain spread from the amplifiers'.
.include netlist/np_shaper.spice

* ideal charge amplifier: 10 fC in 5 ns into Cf || Rf
VREF VREF 0 1.25
VBN VBN 0 0.8
IQ 0 IN pulse(0 2u 2u 0.5n 0.5n 4.5n 1)
EA CSAO 0 VREF IN 1e6
XCF IN CSAO sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XRF1 IN RF1 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF2 RF1 RF2 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF3 RF2 RF3 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF4 RF3 RF4 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF5 RF4 RF5 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF6 RF5 RF6 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF7 RF6 RF7 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF8 RF7 RF8 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF9 RF8 RF9 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF10 RF9 RF10 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF11 RF10 RF11 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF12 RF11 RF12 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF13 RF12 RF13 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF14 RF13 RF14 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF15 RF14 RF15 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF16 RF15 RF16 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF17 RF16 RF17 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF18 RF17 RF18 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF19 RF18 RF19 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
XRF20 RF19 CSAO 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339

* the passive network as np_shaper builds it
XNET CSAO O1 OUT VREFB 0 P1 N1 P2 VREF VBN VREFF VBNF np_shaper_net

* ideal reference buffer and Sallen-Key amplifiers
EBUF VREFB 0 VREFF 0 1
EA1 O1 0 P1 N1 1e6
EA2 OUT 0 P2 OUT 1e6
COUT OUT 0 20p

.control
set num_threads=1
tran 2n 8u
meas tran base avg v(out) from=1.5u to=2u
meas tran csao0 avg v(csao) from=1.5u to=2u
meas tran csao1 find v(csao) at=2.1u
meas tran low min v(out) from=2u to=8u
meas tran tlow min_at v(out) from=2u to=8u
let gain_mv_fc = (base - low)*1e3/10
let peaking_us = (tlow - 2.0025u)*1e6
let csao_mv_fc = (csao0 - csao1)*1e3/10
let peak_factor = (base - low)/(csao0 - csao1)
echo "ideal_gain_mv_fc = $&gain_mv_fc"
echo "ideal_peaking_us = $&peaking_us"
echo "ideal_csao_mv_fc = $&csao_mv_fc"
echo "ideal_network_gain = $&peak_factor"
.endc
.end
