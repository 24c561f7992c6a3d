* Newpeak CR-(RC)^4 shaper

* A passive CR with pole-zero cancellation and two Sallen-Key sections, each
* on one np_ota, with a reference buffer for the returns. Cd, Rd, R1, R2, C1,
* C2 and K1 are solved as one network (model/shaper_network.py): its CR and
* four integrating poles coincide at tau = 211 ns, and X's long Rd Cd gives
* the passive network a gain of 2.52 ahead of the amplifiers, so the first
* section needs only K1 = 2.02 and the second runs at unity gain.
* Each amplifier drives its network through a loop probe (0 V and 0 A), so
* the loop bench opens every loop inside this subcircuit.
* Supply current at tt, 1.8 V: 217 uA in all (power bench); by tail units,
* sink fingers and local bias about 52 uA in XBUF, 68 uA in XA1 and 98 uA
* in XA2.

* amplifier sizes, shared with the loop bench
* XBUF: three units, 5.4 pF Miller and a 3.6 kohm nulling resistor for
* 74 deg or more with Rd, RB1 and the snubber on VREFB; it sources Rd's
* edge current, so its output source sits at the load's density (srcw 4).
* XA1: five units, since its noise counts most in band; 2.5 pF for a 10 MHz
* crossing, 3.6 kohm for 71 deg or more. XA2: a pair three times wider,
* whose tail keeps its headroom at OUT's lowest level; 28 pF Miller keeps
* its noise above 2 MHz low and its pair inside its linear range at 50 fC;
* a 1.35 kohm nulling resistor with OUT's 20.5 to 40.5 pF. Both sections
* sink OUT's and O1's fall, so their output sources sit at twice the load's
* density (srcw 2) and X can rise.
.param buf_units=3 buf_cc=52 buf_rz=10 buf_sink=8 buf_pair=32 buf_srcw=4
.param a1_units=5 a1_cc=35.2 a1_rz=10 a1_sink=8 a1_pair=32 a1_srcw=2
.param a2_units=5 a2_cc=118 a2_rz=3 a2_sink=22 a2_pair=96 a2_srcw=2

.subckt np_shaper VDD VSS CSAO OUT VREF VBN
XBUF VDD VSS VREFF VREFB BUFO VBNF np_ota units={buf_units} cc={buf_cc} rz={buf_rz} sink={buf_sink} pair={buf_pair} srcw={buf_srcw}
XA1 VDD VSS P1 N1 A1O VBNF np_ota units={a1_units} cc={a1_cc} rz={a1_rz} sink={a1_sink} pair={a1_pair} srcw={a1_srcw}
XA2 VDD VSS P2 OUT A2O VBNF np_ota units={a2_units} cc={a2_cc} rz={a2_rz} sink={a2_sink} pair={a2_pair} srcw={a2_srcw}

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

XNET CSAO O1 OUT VREFB VSS P1 N1 P2 VREF VBN VREFF VBNF np_shaper_net
.ends np_shaper

* OUT is the second section's output and, at unity gain, its inverting input
.subckt np_shaper_net CSAO O1 OUT VREFB VSS P1 N1 P2 VREF VBN VREFF VBNF

* reference and bias filters
* VREF and VBN carry the bias core's noise. Both lines draw no DC current,
* so 10 Mohm in series costs no level. The capacitors are nfet_01v8 gates
* to VSS, in inversion at these levels: 7.2 to 7.8 fF/um2 from 0.78 V (VBN)
* to 1.3 V (VREF) at every corner.
XRVF1 VREF VF1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339   ; 2.5 Mohm segment
XRVF2 VF1 VF2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339    ; 2.5 Mohm segment
XRVF3 VF2 VF3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339    ; 2.5 Mohm segment
XRVF4 VF3 VREFF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339  ; 10 Mohm in all
XCVF VSS VREFF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 m=27 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 20.5 pF at 7.6 fF/um2, corner near 800 Hz
XRBF1 VBN VBNF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339   ; 2.5 Mohm
XCBF VSS VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 m=56 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 40 pF at 7.2 fF/um2, corner near 1.6 kHz

* differentiator with pole-zero cancellation
* Rpz Cd = 5 us matches Rf Cf. Rpz is res_high_po: a res_xhigh_po body can
* give the channel a second DC solution at tens of volts. Cd at 20 pF, with
* the first section at twice the impedance, keeps every time constant.
XCD CSAO X sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11         ; 20 pF
XRPZ1 CSAO PZ1 VSS sky130_fd_pr__res_high_po w=1 l=191.26    ; 62.5 kohm
XRPZ2 PZ1 PZ2 VSS sky130_fd_pr__res_high_po w=1 l=191.26     ; 62.5 kohm
XRPZ3 PZ2 PZ3 VSS sky130_fd_pr__res_high_po w=1 l=191.26     ; 62.5 kohm
XRPZ4 PZ3 X VSS sky130_fd_pr__res_high_po w=1 l=191.26       ; 250 kohm in all
* Rd in two halves: the capacitor between them takes X's edge off VREFB
* above the buffer's crossing, and the larger half on X's side keeps the
* CSA's load resistive near its loop's crossing.
XRD1 X RDM VSS sky130_fd_pr__res_high_po w=1 l=66.56         ; 22 kohm
XRD2 RDM VREFB VSS sky130_fd_pr__res_high_po w=1 l=22.69     ; 7.75 kohm, Rd 29.75 kohm in all: Rd Cd = 2.8 tau, the network's gain of 2.52
XCRD RDM VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85      ; 5 pF: with 5.7 kohm a corner near 5.5 MHz, VREFB moves 2 mV or less after 10 fC

* CSA output snubber
* Above about 3 MHz Cd's series path is lighter and more capacitive than the
* former 40 pF network's, which cost the CSA's loop 6 to 12 deg with a 1 pF
* detector; 14 kohm holds CSAO's load near 4.9 kohm there, and is open
* across the shaper's band.
XRSC CSAO SC VSS sky130_fd_pr__res_high_po w=1 l=41.93       ; 14 kohm
XCSC VSS SC VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 m=14 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10 pF at 7.0 to 7.6 fF/um2 over CSAO's rest levels (0.76 to 1.28 V)

* first Sallen-Key section, gain 2.02
* R1 C1 = 0.47 tau keeps the amplifier's excess noise gain near 1.5 in
* band, which the network's gain of 2.52 then divides; K1 sits 5 % above
* the ideal network's 1.92 for the amplifiers' finite gain-bandwidth and
* the wiring. A fifth of the divider's return is n-diffusion, whose corners
* move it far less than res_high_po's x0.88 to x1.11: K1 falls at the hot,
* low-R corners and rises at ss_cold, against the CSA's own rise with heat,
* so the gain's spread over the corners stays inside the row with 1.5 % to
* spare. The divider at 40 kohm halves the amplifier's load.
XR1 X M1 VSS sky130_fd_pr__res_high_po w=1 l=39.84            ; 13.32 kohm
XR2 M1 P1 VSS sky130_fd_pr__res_high_po w=1 l=92.92          ; 30.56 kohm
XC1 M1 O1 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=5      ; 7.5 pF feedback, R1 C1 = 0.47 tau
XC2 P1 VSS sky130_fd_pr__cap_mim_m3_1 w=23.91 l=23.91 m=5     ; 5.79 pF, with R2 solved for K1
XRA1 O1 N1 VSS sky130_fd_pr__res_high_po w=1 l=61.88         ; 20.48 kohm, K1 = 1 + RA1/RB1 = 2.024 sets the channel's gain
XRB1 N1 NB VSS sky130_fd_pr__res_high_po w=1 l=49.94        ; 16.6 kohm of the 20 kohm return
XRB1N NB VREFB VSS sky130_fd_pr__res_generic_nd w=1 l=28.8   ; 3.4 kohm n-diffusion, moves x0.98 to x1.03 over the corners

* second Sallen-Key section, unity gain
* Equal R and equal C give Q = 0.5 with no divider.
XR3 O1 M2 VSS sky130_fd_pr__res_high_po w=1 l=31.31          ; 10.55 kohm
XR4 M2 P2 VSS sky130_fd_pr__res_high_po w=1 l=31.31          ; 10.55 kohm
XC3 M2 OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11           ; 20 pF feedback
XC4 P2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11          ; 20 pF

* output capacitor
* OUT's noise above the last loop's crossing is kT/C of what OUT holds: with
* the on-chip next stage alone (0.5 pF) it was 42 e. 20 pF here bounds the
* shaper's part above 2 MHz to about 17 e at both ends of the load range; a
* resistor outside the loop would add its own kT/C and filter too little
* (doc/failures/shaper-output-rc.md). The push-pull output stage carries
* its charging current at no quiescent cost.
XCOUT OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11       ; 20 pF

* estimated wire loads
* Plain capacitors until the shaper is drawn: about 0.1 fF/um of metal 2
* over field plus the kit capacitors' and resistors' landing plates.
CWX X VSS 80f        ; X joins Cd, Rpz, Rd and R1 across the Cd array
CWRD RDM VSS 20f     ; Rd's halves to XCRD, short
CWSC SC VSS 10f      ; XRSC to XCSC, short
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
