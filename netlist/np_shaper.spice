* Newpeak CR-(RC)^4 shaper

* A passive CR with pole-zero cancellation and two Sallen-Key sections, each
* on one np_ota, with a reference buffer for the returns. Cd, Rd, R1, R2, C1,
* C2 and K1 are solved as one network (model/shaper_network.py): its CR and
* four integrating poles coincide at tau = 211 ns, and X's long Rd Cd gives
* the passive network a gain of 2.52 ahead of the amplifiers, so the first
* section needs only K1 = 1.92 and the second runs at unity gain.
* Each amplifier drives its network through a loop probe (0 V and 0 A), so
* the loop bench opens every loop inside this subcircuit.
* Supply current at tt, 1.8 V: 220 uA in all (power bench); by bias units
* and sink fingers about 50 uA in XBUF, 65 uA in XA1 and 95 uA in XA2.

* amplifier sizes, shared with the loop bench
* XBUF: three units, 5.4 pF Miller for 62 deg at the hot corners with Rd,
* RB1 and the snubber on VREFB. XA1: five units, since its noise counts most
* in band; 2.5 pF for a 6 to 9 MHz crossing. XA2: a pair three times wider,
* whose tail keeps its headroom at OUT's lowest level; 28 pF Miller keeps its
* noise above 2 MHz low and its pair inside its linear range at 50 fC; a
* 2.6 kohm nulling resistor puts a zero near the output pole of 30 uA into
* OUT's 52 to 71 pF.
.param buf_units=3 buf_cc=52 buf_rz=6.5 buf_sink=10 buf_pair=32
.param a1_units=5 a1_cc=35.2 a1_rz=6.5 a1_sink=8 a1_pair=32
.param a2_units=5 a2_cc=118 a2_rz=7 a2_sink=24 a2_pair=96

.subckt np_shaper VDD VSS CSAO OUT VREF VBN
XBUF VDD VSS VREFF VREFB BUFO VBNF np_ota units={buf_units} cc={buf_cc} rz={buf_rz} sink={buf_sink} pair={buf_pair}
XA1 VDD VSS P1 N1 A1O VBNF np_ota units={a1_units} cc={a1_cc} rz={a1_rz} sink={a1_sink} pair={a1_pair}
XA2 VDD VSS P2 OUT A2O VBNF np_ota units={a2_units} cc={a2_cc} rz={a2_rz} sink={a2_sink} pair={a2_pair}

* loop probes
* Middlebrook's double injection: the loop bench sets VP*'s AC magnitude for
* the voltage run and IP*'s for the current run. Both are 0 in DC and
* transient, and both are 0 in every other bench.
VPBUF VREFB BUFO dc 0 ac 0
IPBUF VSS VREFB dc 0 ac 0
VPA1 O1 A1O dc 0 ac 0
IPA1 VSS O1 dc 0 ac 0
VPA2 OUT A2O dc 0 ac 0
IPA2 VSS OUT dc 0 ac 0

XNET CSAO O1 OUT VREFB VSS P1 N1 P2 OUT VREF VBN VREFF VBNF np_shaper_net
.ends np_shaper

* N2 is the second section's inverting input, OUT itself at unity gain
.subckt np_shaper_net CSAO O1 OUT VREFB VSS P1 N1 P2 N2 VREF VBN VREFF VBNF

* reference and bias filters
* VREF and VBN carry the bias core's noise. Both lines draw no DC current,
* so 10 Mohm in series costs no level.
XRVF1 VREF VF1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339   ; 2.5 Mohm segment
XRVF2 VF1 VF2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339    ; 2.5 Mohm segment
XRVF3 VF2 VF3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339    ; 2.5 Mohm segment
XRVF4 VF3 VREFF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339  ; 10 Mohm in all
XCVF VREFF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11      ; 20 pF, corner near 800 Hz
XRBF1 VBN VBNF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339   ; 2.5 Mohm
XCBF VBNF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22       ; 40 pF, corner near 1.6 kHz

* differentiator with pole-zero cancellation
* Rpz Cd = 5 us matches Rf Cf. Rpz is res_high_po: a res_xhigh_po body can
* give the channel a second DC solution at tens of volts.
XCD CSAO X sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22         ; 40 pF: with 80 pF CSAO's output and Cd's series path made a doublet near 1 MHz (csa-loop-shaper-load.md)
XRPZ1 CSAO PZ1 VSS sky130_fd_pr__res_high_po w=1 l=95.05     ; 31.25 kohm
XRPZ2 PZ1 PZ2 VSS sky130_fd_pr__res_high_po w=1 l=95.05      ; 31.25 kohm
XRPZ3 PZ2 PZ3 VSS sky130_fd_pr__res_high_po w=1 l=95.05      ; 31.25 kohm
XRPZ4 PZ3 X VSS sky130_fd_pr__res_high_po w=1 l=95.05        ; 125 kohm in all
XRD X VREFB VSS sky130_fd_pr__res_high_po w=1 l=44.61        ; 14.87 kohm, Rd Cd = 2.8 tau: the network's gain of 2.52

* first Sallen-Key section, gain 1.92
* R1 C1 = 0.47 tau keeps the amplifier's excess noise gain near 1.5 in
* band, which the network's gain of 2.52 then divides. A fifth of the
* divider's return is n-diffusion, whose corners move it far less than
* res_high_po's x0.88 to x1.11: K1 falls at the hot, low-R corners and
* rises at ss_cold, against the CSA's own rise with heat, so the gain's
* spread over the corners stays inside the row with 1 % to spare.
XR1 X M1 VSS sky130_fd_pr__res_high_po w=1 l=19.35            ; 6.66 kohm
XR2 M1 P1 VSS sky130_fd_pr__res_high_po w=1 l=55.41          ; 18.38 kohm
XC1 M1 O1 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=15     ; 15 pF feedback
XC2 P1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.98 l=22.98 m=9     ; 9.63 pF
XRA1 O1 N1 VSS sky130_fd_pr__res_high_po w=1 l=27.25         ; 9.23 kohm, K1 = 1 + RA1/RB1 = 1.92 sets the channel's gain
XRB1 N1 NB VSS sky130_fd_pr__res_high_po w=1 l=24.38        ; 8.3 kohm of the 10 kohm return
XRB1N NB VREFB VSS sky130_fd_pr__res_generic_nd w=1 l=14.4   ; 1.7 kohm n-diffusion, moves x0.98 to x1.03 over the corners

* second Sallen-Key section, unity gain
* Equal R and equal C give Q = 0.5 with no divider; its inputs follow OUT,
* so VREF sits at 1.19 V or more.
XR3 O1 M2 VSS sky130_fd_pr__res_high_po w=1 l=31.31          ; 10.55 kohm
XR4 M2 P2 VSS sky130_fd_pr__res_high_po w=1 l=31.31          ; 10.55 kohm
XC3 M2 OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11          ; 20 pF feedback
XC4 P2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11          ; 20 pF

* output capacitor
* OUT's noise above the last loop's crossing is kT/C of what OUT holds: with
* the on-chip next stage alone (0.5 pF) it was 42 e. 40 pF here bounds it at
* both ends of the load range, and the push-pull output stage carries its
* charging current at no quiescent cost.
XCOUT OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28       ; 51 pF

* estimated wire loads
* Plain capacitors until the shaper is drawn: about 0.1 fF/um of metal 2
* over field plus the kit capacitors' and resistors' landing plates.
CWX X VSS 80f        ; X joins Cd, Rpz, Rd and R1 across the Cd array
CWM1 M1 VSS 20f      ; R1 to R2 and C1, short
CWP1 P1 VSS 20f      ; R2 to C2 and the OTA gate, short
CWO1 O1 VSS 50f      ; SK1 output to C1, RA1 and R3 across the array
CWM2 M2 VSS 20f      ; R3 to R4 and C3, short
CWP2 P2 VSS 20f      ; R4 to C4 and the OTA gate, short
CWOUT OUT VSS 100f   ; SK2 output to C3, COUT and the pad driver
CWREF VREFB VSS 100f ; VREFB runs to Rd and RB1

* reference buffer snubber
* Keeps the buffer's loop damped while staying open across the shaper's band.
XRSN VREFB SN VSS sky130_fd_pr__res_high_po w=1 l=8.07     ; 3 kohm
XCSN SN VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47     ; 2 pF

.ends np_shaper_net
