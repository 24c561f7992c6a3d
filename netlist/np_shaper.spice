* Newpeak CR-(RC)^4 shaper

* Three np_ota around one passive network. The network is a subcircuit of
* its own so that the loop bench can open each amplifier's loop with a
* probe while every other element stays as in the shaper.
.subckt np_shaper VDD VSS CSAO OUT VREF VBN
XBUF VDD VSS VREFF VREFB VREFB VBNF np_ota
XA1 VDD VSS P1 N1 O1 VBNF np_ota
XA2 VDD VSS P2 N2 OUT VBNF np_ota

XNET CSAO O1 OUT VREFB VSS P1 N1 P2 N2 VREF VBN VREFF VBNF np_shaper_net
.ends np_shaper

.subckt np_shaper_net CSAO O1 OUT VREFB VSS P1 N1 P2 N2 VREF VBN VREFF VBNF

* reference and bias filters
* VREF and VBN carry the bias core's noise, and the amplifiers' output
* stages and the baseline would pass it on. Both lines draw no DC current,
* so 10 Mohm in series costs no level.
XRVF1 VREF VF1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339   ; 2.5 Mohm segment
XRVF2 VF1 VF2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339    ; 2.5 Mohm segment
XRVF3 VF2 VF3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339    ; 2.5 Mohm segment
XRVF4 VF3 VREFF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339  ; 10 Mohm in all
XCVF VREFF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11      ; 20 pF, corner near 800 Hz
XRBF1 VBN VBNF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339   ; 2.5 Mohm
XCBF VBNF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22       ; 40 pF, corner near 1.6 kHz; low impedance at the loops' crossover

* differentiator with pole-zero cancellation
* Rpz*Cd = 5 us matches Rf*Cf.
XCD CSAO X sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11      ; 20 pF, keeps Rd's noise small
* Rpz is res_high_po: the kit's res_xhigh_po body loses resistance at a
* hundred volts or so, and short bodies here gave the channel a second DC
* solution with PZ1 at 76 V. Rpz*Cd = Rf*Cf at tt; the two resistor types
* share the res corner, but their temperature coefficients differ by about
* 3e-3/K. In simulation the tail stays under 1 % of the peak, since ngspice
* holds Rf at 25 C; on silicon it is about 2 to 4 % of the peak at -20 and
* 85 C (README, Limits of the simulation).
XRPZ1 CSAO PZ1 VSS sky130_fd_pr__res_high_po w=1 l=191.3 ; 62.5 kohm
XRPZ2 PZ1 PZ2 VSS sky130_fd_pr__res_high_po w=1 l=191.3  ; 62.5 kohm
XRPZ3 PZ2 PZ3 VSS sky130_fd_pr__res_high_po w=1 l=191.3  ; 62.5 kohm
XRPZ4 PZ3 X VSS sky130_fd_pr__res_high_po w=1 l=191.3    ; 62.5 kohm, 250 kohm in all
XRD X VREFB VSS sky130_fd_pr__res_high_po w=1 l=26.96     ; 9.14 kohm, solved with SK1 for coincident poles

* first Sallen-Key section, gain 3.07
* X is no stiff source: Rd, R1, R2, C1 and C2 were solved as one
* third-order network whose poles coincide at 1/(176 ns), by
* model/shaper_network.py. The amplifiers' gain-bandwidth tracks 1/(R C),
* so their delay is a fixed share of the pulse; tau was re-centred on the
* transistor runs for 0.77 to 1.25 us over the four corners.
XR1 X M1 VSS sky130_fd_pr__res_high_po w=1 l=75.00        ; 24.74 kohm
XR2 M1 P1 VSS sky130_fd_pr__res_high_po w=1 l=10.48       ; 3.78 kohm
XC1 M1 O1 sky130_fd_pr__cap_mim_m3_1 w=27.97 l=27.97 m=7  ; 11.07 pF feedback
XC2 P1 VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55 m=17 ; 30 pF, halves SK1's resistor noise
XRA1 O1 N1 VSS sky130_fd_pr__res_high_po w=1 l=30.63      ; 10.33 kohm, K = 1 + Ra/Rb = 3.07 centres the gain between ss_cold and ff_hot
XRB1 N1 VREFB VSS sky130_fd_pr__res_high_po w=1 l=14.22   ; 5 kohm, low for its noise at the OTA input

* second Sallen-Key section, gain 1.68
* Most gain sits in the first section, so this section's noise counts less.
* Equal resistors, C3/C4 = 0.622 gives Q = 0.5 at K = 1.68.
XR3 O1 M2 VSS sky130_fd_pr__res_high_po w=1 l=21.77       ; 7.45 kohm
XR4 M2 P2 VSS sky130_fd_pr__res_high_po w=1 l=21.77       ; 7.45 kohm
XC3 M2 OUT sky130_fd_pr__cap_mim_m3_1 w=28.97 l=28.97 m=11 ; 18.66 pF feedback
XC4 P2 VSS sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55 m=17 ; 30 pF
XRA2 OUT N2 VSS sky130_fd_pr__res_high_po w=1 l=36.51     ; 12.24 kohm
XRB2 N2 VREFB VSS sky130_fd_pr__res_high_po w=1 l=54.25   ; 18 kohm, little signal current into VREFB

* estimated wire loads
* Plain capacitors until the shaper is drawn: about 0.1 fF/um of metal 2
* over field plus the kit capacitors' and resistors' landing plates.
CWX X VSS 50f        ; X joins Cd, Rpz, Rd and R1, about 300 um of route
CWM1 M1 VSS 20f      ; R1 to R2 and C1, short
CWP1 P1 VSS 20f      ; R2 to C2 and the OTA gate, short
CWO1 O1 VSS 50f      ; SK1 output to C1, RA1 and R3 across the array
CWM2 M2 VSS 20f      ; R3 to R4 and C3, short
CWP2 P2 VSS 20f      ; R4 to C4 and the OTA gate, short
CWOUT OUT VSS 100f   ; SK2 output to C3, RA2 and the pad driver
CWREF VREFB VSS 100f ; VREFB runs to every return in the shaper

* reference buffer snubber
* Damps the buffer's class AB peak near 95 MHz (no crossing left at ss_hot)
* while staying open across the shaper's band.
XRSN VREFB SN VSS sky130_fd_pr__res_high_po w=1 l=8.07     ; 3 kohm
XCSN SN VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47     ; 2 pF

.ends np_shaper_net
