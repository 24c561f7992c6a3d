* Newpeak CR-(RC)^4 shaper

* Three np_ota around one passive network. The network is a subcircuit of
* its own so that the loop bench can open each amplifier's loop with a
* probe while every other element stays as in the shaper.
.subckt np_shaper VDD VSS CSAO OUT VREF VBN
XBUF VDD VSS VREF VREFB VREFB VBN np_ota
XA1 VDD VSS P1 N1 O1 VBN np_ota
XA2 VDD VSS P2 N2 OUT VBN np_ota
XNET CSAO O1 OUT VREFB VSS P1 N1 P2 N2 np_shaper_net
.ends np_shaper

.subckt np_shaper_net CSAO O1 OUT VREFB VSS P1 N1 P2 N2

* differentiator with pole-zero cancellation
* Rpz*Cd = 5 us matches Rf*Cf, and both are res_xhigh_po over MIM so the
* cancellation tracks over corners.
XCD CSAO X sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11      ; 20 pF, keeps Rd and SK1 noise small
XRPZ CSAO X VSS sky130_fd_pr__res_xhigh_po w=0.35 l=33.95 ; 250 kohm, Rpz*Cd = Rf*Cf
XRD X VREFB VSS sky130_fd_pr__res_high_po w=1 l=39.35     ; 13.16 kohm, solved with SK1 for coincident poles

* first Sallen-Key section, gain 2.26
* X is no stiff source: Rd, R1, R2, C1 and C2 were solved as one
* third-order network whose poles coincide at 1/(250 ns).
XR1 X M1 VSS sky130_fd_pr__res_high_po w=1 l=111.12       ; 36.47 kohm
XR2 M1 P1 VSS sky130_fd_pr__res_high_po w=1 l=24.14       ; 8.22 kohm
XC1 M1 O1 sky130_fd_pr__cap_mim_m3_1 w=29.33 l=29.33 m=6  ; 10.43 pF feedback
XC2 P1 VREFB sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11    ; 20 pF
XRA1 O1 N1 VSS sky130_fd_pr__res_high_po w=1 l=76.42      ; 25.2 kohm, K = 1 + Ra/Rb
XRB1 N1 VREFB VSS sky130_fd_pr__res_high_po w=1 l=60.41   ; 20 kohm

* second Sallen-Key section, gain 2.26
* Equal resistors, C3/C4 = 0.4835 gives Q = 0.5 at K = 2.26.
XR3 O1 M2 VSS sky130_fd_pr__res_high_po w=1 l=54.17       ; 17.98 kohm
XR4 M2 P2 VSS sky130_fd_pr__res_high_po w=1 l=54.17       ; 17.98 kohm
XC3 M2 OUT sky130_fd_pr__cap_mim_m3_1 w=28.24 l=28.24 m=6 ; 9.67 pF feedback
XC4 P2 VREFB sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11    ; 20 pF
XRA2 OUT N2 VSS sky130_fd_pr__res_high_po w=1 l=76.42     ; 25.2 kohm
XRB2 N2 VREFB VSS sky130_fd_pr__res_high_po w=1 l=60.41   ; 20 kohm

* estimated wire loads
CWX X VSS 50f
CWM1 M1 VSS 20f
CWP1 P1 VSS 20f
CWO1 O1 VSS 50f
CWM2 M2 VSS 20f
CWP2 P2 VSS 20f
CWOUT OUT VSS 100f
CWREF VREFB VSS 100f

.ends np_shaper_net
