np_bias start-up from supply ramps

* fast ramp copy
vsupf supf 0 pwl(0 0 1u {vdd})
rsupf supf vddf 1
vddf_meter vddf vddf_in 0
xf vddf_in 0 vbpf vbpcf vbnf vbncf vreff np_bias

* slow ramp copy
vsups sups 0 pwl(0 0 1m {vdd})
rsups sups vdds 1
vdds_meter vdds vdds_in 0
xs vdds_in 0 vbps vbpcs vbns vbncs vrefs np_bias

* next stages of the fast copy
* Loads of the size that np_shaper and np_csa hang on the lines, so that the
* reference starts into a real load quickly; the power-up bench starts the
* whole channel from the same ramps.
* VREF and VBN reach the shaper through its filters; VBP drives the CSA's
* three mirrors (sink reference, high-impedance sink reference, pull-up).
xlrf1 vreff lrf1 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xlrf2 lrf1 lrf2 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xlrf3 lrf2 lrf3 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xlrf4 lrf3 lreff 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xlcrf 0 lreff 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 m=27 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlbf1 vbnf lbnf 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xlcbf 0 lbnf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 m=56 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlpf1 lpf1 vbpf vddf_in vddf_in sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpf2 lpf2 vbpf vddf_in vddf_in sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpf3 lpf3 vbpf vddf_in vddf_in sky130_fd_pr__pfet_01v8 w=6 l=2 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlnf1 lpf1 lpf1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlnf2 lpf2 lpf2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlnf3 lpf3 lpf3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* next stages of the slow copy
xlrs1 vrefs lrs1 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xlrs2 lrs1 lrs2 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xlrs3 lrs2 lrs3 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xlrs4 lrs3 lrefs 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xlcrs 0 lrefs 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 m=27 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlbs1 vbns lbns 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
xlcbs 0 lbns 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 m=56 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlps1 lps1 vbps vdds_in vdds_in sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlps2 lps2 vbps vdds_in vdds_in sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlps3 lps3 vbps vdds_in vdds_in sky130_fd_pr__pfet_01v8 w=6 l=2 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlns1 lps1 lps1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlns2 lps2 lps2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlns3 lps3 lps3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference replicas
* Copy each output diode with its drain held at the diode's own voltage, so
* its current is that reference's unit: VBN for the tracking reference, VBP
* for the CSA's.
erepf repf 0 vbnf 0 1
vrepf_meter repf repf_d 0
xrepf repf_d vbnf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ereps reps 0 vbns 0 1
vreps_meter reps reps_d 0
xreps reps_d vbns 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ecrepf crepf 0 vbpf 0 1
vcrepf_meter crepf_d crepf 0
xcrepf crepf_d vbpf vddf_in vddf_in sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ecreps creps 0 vbps 0 1
vcreps_meter creps_d creps 0
xcreps creps_d vbps vdds_in vdds_in sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* each reference's own current
* The diode of each reference's core mirror carries that reference's current:
* xcp2 (cp) Rc's for the CSA reference, xtp2 (tp) Rt's for the tracking
* reference. The deck reads it from the device itself (save below), so no
* size is copied here. VBN's replica above mixes the two references (two
* thirds tracking, a third CSA) and reads half its current with the tracking
* core dead; these two tell each reference apart.

* step marks
* Pulse trains on a dummy node over each ramp's last 20 us: their edges hold
* the step to 2 ns there, so an oscillation of tens of MHz shows in the
* ripple read from those windows.
vmarkf markf 0 pulse(0 1 180u 2n 2n 2n 8n 2500)
rmarkf markf 0 1k
vmarks marks 0 pulse(0 1 1.18m 2n 2n 2n 8n 2500)
rmarks marks 0 1k

* start-up kick replicas
* Copy each kick device of the slow copy at its own terminal voltages.
ecsd csd 0 xs.xnet.cp 0 1
vcs_meter csd csd_d 0
ecss css 0 xs.cg 0 1
xcsk csd_d xs.xnet.csu css 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
etsd tsd 0 xs.xnet.tp 0 1
vts_meter tsd tsd_d 0
etss tss 0 xs.ta 0 1
xtsk tsd_d xs.xnet.tsu tss 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1

* fill every figure with a mark that a failed measure leaves in place
let mark = -1e30
let iref_fast = mark
let iref_slow = mark
let icsa_fast = mark
let icsa_slow = mark
let vref_slow = mark
let vbn_slow = mark
let vbp_slow = mark
let vbnc_slow = mark
let vbpc_slow = mark
let idd_slow = mark
let leakc = mark
let leakt = mark
let vref_fast = mark
let t_fast = mark
let t_slow = mark
let tc_fast = mark
let tc_slow = mark

* run both ramps, with each core diode's current
save all @m.xf.xnet.xcp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xs.xnet.xcp2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xf.xnet.xtp2.msky130_fd_pr__pfet_01v8[id] @m.xs.xnet.xtp2.msky130_fd_pr__pfet_01v8[id]
tran 20n 1.2m 0 1u
let core_csa_fast = @m.xf.xnet.xcp2.msky130_fd_pr__pfet_01v8_lvt[id]
let core_csa_slow = @m.xs.xnet.xcp2.msky130_fd_pr__pfet_01v8_lvt[id]
let core_track_fast = @m.xf.xnet.xtp2.msky130_fd_pr__pfet_01v8[id]
let core_track_slow = @m.xs.xnet.xtp2.msky130_fd_pr__pfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata startup_ripple.dat i(vrepf_meter) i(vcrepf_meter) i(vreps_meter) i(vcreps_meter) core_csa_fast core_csa_slow core_track_fast core_track_slow

* measure each ramp once settled
meas tran iref_fast avg i(vrepf_meter) from=180u to=200u
meas tran icsa_fast avg i(vcrepf_meter) from=180u to=200u
meas tran vref_fast avg v(vreff) from=180u to=200u
meas tran iref_slow avg i(vreps_meter) from=1.18m to=1.2m
meas tran icsa_slow avg i(vcreps_meter) from=1.18m to=1.2m
meas tran vref_slow avg v(vrefs) from=1.18m to=1.2m
meas tran vbn_slow avg v(vbns) from=1.18m to=1.2m
meas tran vbp_slow avg v(vbps) from=1.18m to=1.2m
meas tran vbnc_slow avg v(vbncs) from=1.18m to=1.2m
meas tran vbpc_slow avg v(vbpcs) from=1.18m to=1.2m
meas tran idd_slow avg i(vdds_meter) from=1.18m to=1.2m
meas tran leakc avg i(vcs_meter) from=1.18m to=1.2m
meas tran leakt avg i(vts_meter) from=1.18m to=1.2m
meas tran t_fast when i(vrepf_meter)=5u rise=1
meas tran t_slow when i(vreps_meter)=5u rise=1
meas tran tc_fast when i(vcrepf_meter)=5u rise=1
meas tran tc_slow when i(vcreps_meter)=5u rise=1

* print each figure that was measured
let failed = 0
if iref_fast = mark
  echo "error: tracking iref after the 1 us ramp was not measured"
  let failed = failed + 1
else
  let iref_fast_ua = iref_fast * 1e6
  echo "iref_ua = $&iref_fast_ua"
end
if iref_slow = mark
  echo "error: tracking iref after the 1 ms ramp was not measured"
  let failed = failed + 1
else
  let iref_slow_ua = iref_slow * 1e6
  echo "iref_ua = $&iref_slow_ua"
end
if icsa_fast = mark
  echo "error: CSA iref after the 1 us ramp was not measured"
  let failed = failed + 1
else
  let icsa_fast_ua = icsa_fast * 1e6
  echo "iref_ua = $&icsa_fast_ua"
end
if icsa_slow = mark
  echo "error: CSA iref after the 1 ms ramp was not measured"
  let failed = failed + 1
else
  let icsa_slow_ua = icsa_slow * 1e6
  echo "iref_ua = $&icsa_slow_ua"
end
if vref_slow = mark
  echo "error: vref was not measured"
  let failed = failed + 1
else
  echo "vref_v = $&vref_slow"
end
if vbn_slow = mark
  echo "error: vbn was not measured"
  let failed = failed + 1
else
  echo "vbn_v = $&vbn_slow"
end
if vbp_slow = mark
  echo "error: vbp was not measured"
  let failed = failed + 1
else
  echo "vbp_v = $&vbp_slow"
end
if vbnc_slow = mark
  echo "error: vbnc was not measured"
  let failed = failed + 1
else
  echo "vbnc_v = $&vbnc_slow"
end
if vbpc_slow = mark
  echo "error: vbpc was not measured"
  let failed = failed + 1
else
  echo "vbpc_v = $&vbpc_slow"
end
if vref_fast = mark
  echo "error: vref after the 1 us ramp was not measured"
  let failed = failed + 1
else
  echo "vref_fast_v = $&vref_fast"
end
if idd_slow = mark
  echo "error: supply current was not measured"
  let failed = failed + 1
else
  let idd_ua = idd_slow * 1e6
  echo "idd_ua = $&idd_ua"
end
if leakc = mark
  echo "error: CSA reference kick current was not measured"
  let failed = failed + 1
else
  if leakt = mark
    echo "error: tracking reference kick current was not measured"
    let failed = failed + 1
  else
    let leak_ua = (abs(leakc) + abs(leakt)) * 1e6
    echo "startup_leak_ua = $&leak_ua"
  end
end
if t_fast = mark
  echo "error: tracking reference did not start after the 1 us ramp"
  let failed = failed + 1
else
  let start_fast_us = t_fast * 1e6
  echo "start_fast_us = $&start_fast_us"
end
if t_slow = mark
  echo "error: tracking reference did not start after the 1 ms ramp"
  let failed = failed + 1
else
  let start_slow_us = t_slow * 1e6
  echo "start_slow_us = $&start_slow_us"
end
if tc_fast = mark
  echo "error: CSA reference did not start after the 1 us ramp"
  let failed = failed + 1
else
  let start_csa_fast_us = tc_fast * 1e6
  echo "start_csa_fast_us = $&start_csa_fast_us"
end
if tc_slow = mark
  echo "error: CSA reference did not start after the 1 ms ramp"
  let failed = failed + 1
else
  let start_csa_slow_us = tc_slow * 1e6
  echo "start_csa_slow_us = $&start_csa_slow_us"
end
echo "measures failed: $&failed"
.endc

.end
