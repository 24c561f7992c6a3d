* np_ota two-stage Miller OTA

* The pair runs in weak inversion on a tail copied from VBN, whose tracking
* current goes as T/R, and the Miller capacitor is MIM, so the
* gain-bandwidth follows the shaper's R*C. Nothing is stacked on the pair:
* an nfet_01v8_lvt pair on a tail of low density (Vdsat 0.09 to 0.13 V)
* under a pfet_01v8_lvt mirror of low Vsg (0.43 to 0.73 V) keeps every
* device in saturation on 1.7 V from the inputs' lowest level (OUT after
* 50 fC, 0.63 V at ss_hot) to their highest (VREF, 1.29 V at ss_cold).
* Each instance sets its own bias units (the tail, 10 uA each), Miller
* capacitor, nulling resistor, sink fingers (2 uA each at rest), the output
* source's width a finger and the pair's width for its load.
* Supply current at tt, 1.8 V: 10 uA a unit, 2 uA a sink finger and 4 uA of
* local bias; np_shaper's three draw 217 uA together (its header).

.subckt np_ota VDD VSS INP INN OUT VBN units=4 cc=59 rz=15 rzw=1 sink=8 pair=32 srcw=2

* local bias
* VBN's unit (W=2 L=1, 10 uA) is four times denser than the tail, so the
* tail and the sink take their gate from a diode of their own finger.
XMNB PB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=7.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fifth of VBN's unit, 2 uA (1.7 to 2.3 uA over the corners)
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the copy below
XMPT BT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA into the finger diode
XMTD BT BT VSS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=1 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ one tail and sink finger as diode, 1.25 uA a square

* tail
* The chain's noise moves the tail's current, which the mirror no longer
* cancels above a few MHz, so the tail's gates take BT through a filter.
XRBT BT BTF VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 0.93 Mohm, the same body as XRSG
XCBT VSS BTF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.7 pF at 6.8 fF/um2 and 0.63 to 0.71 V, with the tail's gates a corner near 40 kHz
XMT TAIL BTF VSS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=1 m={5*units} ad=0.46 as=0.46 pd=3.78 ps=3.78 $ five fingers a unit, W/L 8: Vdsat 0.09 to 0.13 V leaves room under the pair when OUT falls

* input pair
XM1 X INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m={pair} ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weak inversion (gm/Id near 24) for gm and noise; wider lowers Vgs where the inputs follow OUT down
XM2 D INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m={pair} ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XM1

* mirror load
XM3 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2 m={4*units} ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 uA a square: Vsg 0.43 to 0.73 V leaves the pair 0.25 V or more at VREF; strong enough inversion that its noise stays under the pair's
XM4 X D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2 m={4*units} ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XM3

* output source
XM6 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt W={srcw} L=1 m={sink} ad={0.29*srcw} as={0.29*srcw} pd={2*srcw+0.58} ps={2*srcw+0.58} $ srcw 2 (W/L 2 a finger, twice the load's density) puts X below D, so it can rise to turn XM7 on; srcw 4 puts X near D, so it can fall to source

* output sink
* XM7 is a current source at DC and follows X through XCAC above the bias
* corner, so the output pushes and pulls with no low-current mirror in the
* signal path.
XRSG BT SG VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 0.93 Mohm with XCAC: corner near 85 kHz
XCAC X SG sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, X's swing reaches SG undivided
XM7 OUT SG VSS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=1 m={sink} ad=0.46 as=0.46 pd=3.78 ps=3.78 $ copies of XMTD, 2 uA each at rest, far more when X rises

* compensation
XRZ X CZ VSS sky130_fd_pr__res_high_po w={rzw} l={rz} $ above 1/gm of the output stage: a left-half-plane zero near the loaded output pole
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc} $ sets the gain-bandwidth with the pair; its C dV/dt of OUT must stay well inside the tail current
* estimated wire loads
CWX X VSS 10f $ Miller node: XM4, XM6, XCAC and the compensation
CWD D VSS 10f $ mirror gates across the pair
CWT TAIL VSS 10f $ common source of the pair's fingers
CWB BTF VSS 5f $ XRBT to the tail's fingers
CWSG SG VSS 5f $ XRSG and XCAC to XM7's fingers
CWO OUT VSS 20f $ output to the section's network
.ends np_ota
