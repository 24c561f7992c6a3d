* np_bias tracking core held off at power-on with the CSA reference running
* Included after a .lib line by `make bias-dead-start`. The initial state is
* the dead one on purpose (core off, VBN held by the CSA reference's third):
* the run passes when the start-up brings the core up from it.
.include netlist/np_bias.spice

VDD VDD 0 1.8
XB VDD 0 VBP VBPC VBN VBNC VREF np_bias
CVREF VREF 0 20p
CVBN VBN 0 2p

* CSA reference at its operating point, tracking core and its sense off
.ic v(xb.cg)=0.992 v(xb.xnet.cp)=1.194 v(xb.xnet.cs)=0.432 v(xb.xnet.csu)=0.006 v(vbp)=0.540 v(vbpc)=0.968
.ic v(xb.ta)=0 v(xb.xnet.tp)=1.8 v(xb.xnet.ts)=0 v(xb.xnet.tsn)=0 v(vbn)=0.6 v(vbnc)=0 v(xb.xnet.tsu)=0 v(vref)=0

.control
set num_threads=1
tran 0.1u 200u uic
let t_on = -1
meas tran t_on when v(xb.ta)=0.3 rise=1
meas tran vref_end avg v(vref) from=180u to=200u
if t_on < 0
  echo "dead_start: the tracking core never started"
  quit 1
end
let t_on_us = t_on * 1e6
echo "dead_start_t_on_us = $&t_on_us"
echo "dead_start_vref_v = $&vref_end"
quit 0
.endc
.end
