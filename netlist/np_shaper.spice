* Newpeak CR-(RC)^4 shaper

* Three np_ota in a row: an inverting pole-zero differentiator (CR-RC, gain
* G1), a unity-gain Sallen-Key section (RC^2) and an inverting first-order
* stage (RC, gain G3) that restores the polarity. The five poles coincide at
* tau = 215 ns. The gain sits ahead of the noisy sections: every element after
* the first amplifier counts 1/G1 of what it would after a passive CR.
* The passive network is a subcircuit of its own so that the loop bench can
* open each amplifier's loop with a probe while every other element stays as
* in the shaper.
* Supply current at tt, 1.8 V: XA1 59 uA, XA2 59 uA, XA3 89 uA.

* amplifier sizes, shared with the loop bench
.param a1_units=4 a1_cc=38.6 a1_rz=6.5 a1_rzw=1 a1_sink=12
.param a2_units=3 a2_cc=61.5 a2_rz=6.5 a2_rzw=1 a2_sink=12
.param a3_units=6 a3_cc=111.6 a3_rz=1 a3_rzw=1 a3_sink=24

.subckt np_shaper VDD VSS CSAO OUT VREF VBN
XA1 VDD VSS VREFF N1 O1 VBNF np_ota units={a1_units} cc={a1_cc} rz={a1_rz} rzw={a1_rzw} sink={a1_sink}
XA2 VDD VSS P2 O2 O2 VBNF np_ota units={a2_units} cc={a2_cc} rz={a2_rz} rzw={a2_rzw} sink={a2_sink}
XA3 VDD VSS VREFF N3 OUT VBNF np_ota units={a3_units} cc={a3_cc} rz={a3_rz} rzw={a3_rzw} sink={a3_sink}

XNET CSAO O1 O2 OUT VSS N1 P2 N3 VREF VBN VREFF VBNF np_shaper_net
.ends np_shaper

.subckt np_shaper_net CSAO O1 O2 OUT VSS N1 P2 N3 VREF VBN VREFF VBNF

* reference and bias filters
* VREF and VBN carry the bias core's noise. Both lines reach only amplifier
* inputs and gates and draw no DC current, so 10 Mohm in series costs no
* level.
XRVF1 VREF VF1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339   ; 2.5 Mohm segment
XRVF2 VF1 VF2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339    ; 2.5 Mohm segment
XRVF3 VF2 VF3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339    ; 2.5 Mohm segment
XRVF4 VF3 VREFF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339  ; 10 Mohm in all
XCVF VREFF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11      ; 20 pF, corner near 800 Hz
XRBF1 VBN VBNF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=339   ; 2.5 Mohm
XCBF VBNF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22       ; 40 pF, corner near 1.6 kHz

* pole-zero differentiator, gain G1 = 3.0
* Rpz Cd = Rf Cf (5 us) cancels the CSA's decay; Rs || Rpz times Cd and
* Rfb1 Cfb1 are the first two poles. Rs limits the current that CSAO's step
* drives into the virtual ground, so XA1 slews at most G1 dV / tau.
* Rpz is res_high_po: a res_xhigh_po body can give a second DC solution at
* tens of volts.
XCD CSAO S1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22         ; 40 pF: Rfb1's noise goes as 1/sqrt(Cd G1)
XRPZ1 CSAO PZ1 VSS sky130_fd_pr__res_high_po w=1 l=95.04      ; 31.25 kohm
XRPZ2 PZ1 PZ2 VSS sky130_fd_pr__res_high_po w=1 l=95.04       ; 31.25 kohm
XRPZ3 PZ2 PZ3 VSS sky130_fd_pr__res_high_po w=1 l=95.04       ; 31.25 kohm
XRPZ4 PZ3 S1 VSS sky130_fd_pr__res_high_po w=1 l=95.04        ; 125 kohm in all
XRS S1 N1 VSS sky130_fd_pr__res_high_po w=1 l=13.62           ; 4.80 kohm, (Rs || Rpz) Cd = tau
XRFB1 O1 N1 VSS sky130_fd_pr__res_high_po w=1 l=43.19         ; 14.41 kohm
XCFB1 O1 N1 sky130_fd_pr__cap_mim_m3_1 w=30.13 l=30.13 m=7     ; 12.84 pF, Rfb1 Cfb1 = tau

* unity-gain Sallen-Key section
* Equal R and equal C give Q = 0.5: two poles at 1/(R C). Its amplifier's
* noise counts 1.5 times in band at most, with no divider.
XR1 O1 M2 VSS sky130_fd_pr__res_high_po w=1 l=27.31           ; 9.25 kohm
XR2 M2 P2 VSS sky130_fd_pr__res_high_po w=1 l=27.31           ; 9.25 kohm
XC1 M2 O2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11            ; 20 pF feedback
XC2 P2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11           ; 20 pF

* inverting output stage, gain G3 = 1.707
XRIN3 O2 N3 VSS sky130_fd_pr__res_high_po w=1 l=15.29         ; 5.35 kohm, sets the channel's gain
XRFB3 OUT N3 VSS sky130_fd_pr__res_high_po w=1 l=27.31         ; 9.25 kohm
XCFB3 OUT N3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11          ; 20 pF, Rfb3 Cfb3 = tau

* estimated wire loads
* Plain capacitors until the shaper is drawn: about 0.1 fF/um of metal 2
* over field plus the kit capacitors' and resistors' landing plates.
CWS1 S1 VSS 50f      ; S1 joins Cd, Rpz and Rs across the Cd array
CWN1 N1 VSS 30f      ; virtual ground: Rs, Rfb1, Cfb1, the OTA gate
CWO1 O1 VSS 50f      ; XA1 output to Rfb1, Cfb1 and R1
CWM2 M2 VSS 20f      ; R1 to R2 and C1, short
CWP2 P2 VSS 20f      ; R2 to C2 and the OTA gate, short
CWO2 O2 VSS 50f      ; XA2 output to C1 and Rin3 across the array
CWN3 N3 VSS 30f      ; virtual ground: Rin3, Rfb3, Cfb3, the OTA gate
CWOUT OUT VSS 100f    ; XA3 output to Cfb3, Rfb3 and the pad driver
XCOUT OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
.ends np_shaper_net
