* A small channel of known device area, for tests/test_area.py
* amp: one nfet, one pfet capacitor (drain, source, body tied), a MIM
* and a poly resistor, sized by its parameters; top: two amps and its own
* passives, with a wire load and a probe that hold no device area.

.param big=4

.subckt amp VDD VSS IN OUT units=1 cc=10
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m={units} ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC VDD IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=5 $ MOS capacitor
XCC IN OUT sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc}
XR OUT VSS VSS sky130_fd_pr__res_high_po w=1 l=20
.ends amp

.subckt core VDD VSS IN OUT
XA IN VSS VDD MID amp
XB MID VSS VDD OUT amp units={big} cc=20
XRX IN OUT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100 m=2
XRN OUT VSS VSS sky130_fd_pr__res_generic_nd w=1 l=10
XCO OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
CW OUT VSS 100f
VP OUT OUTP 0
.ends core

.subckt bias VDD VSS B
XMB B B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=2
.ends bias

.subckt top VDD VSS IN OUT
XBIAS VDD VSS B bias
XCORE VDD VSS IN OUT core
.ends top
