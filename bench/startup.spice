np_bias start-up from supply ramps

* fast ramp copy
vsupf supf 0 pwl(0 0 1u {vdd})
rsupf supf vddf 1
vddf_meter vddf vddf_in 0
xf vddf_in 0 vbpf vbpcf vbnf vbncf vreff np_bias
cbnf vbnf 0 2p
cbpf vbpf 0 1p
cbncf vbncf 0 1p
cbpcf vbpcf 0 1p
creff vreff 0 0.2p

* slow ramp copy
vsups sups 0 pwl(0 0 1m {vdd})
rsups sups vdds 1
vdds_meter vdds vdds_in 0
xs vdds_in 0 vbps vbpcs vbns vbncs vrefs np_bias
cbns vbns 0 2p
cbps vbps 0 1p
cbncs vbncs 0 1p
cbpcs vbpcs 0 1p
crefs vrefs 0 0.2p

* reference replicas
* Copy the VBN diode with its drain held at VBN, so its current is the reference.
erepf repf 0 vbnf 0 1
vrepf_meter repf repf_d 0
xrepf repf_d vbnf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ereps reps 0 vbns 0 1
vreps_meter reps reps_d 0
xreps reps_d vbns 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up path replicas
* Copy xs1 and xs3 of the slow copy at their own terminal voltages.
esus1 sus1 0 vdds_in 0 1
vsus1_meter sus1 sus1_s 0
esud1 sud1 0 xs.su 0 1
xsus1 sud1 vbncs sus1_s sus1_s sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
esud3 sud3 0 vbps 0 1
vsus3_meter sud3 sud3_d 0
esus3 sus3 0 vbns 0 1
xsus3 sud3_d xs.su sus3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
* fill every figure with a mark that a failed measure leaves in place
let mark = -1e30
let iref_fast = mark
let iref_slow = mark
let vref_slow = mark
let vbn_slow = mark
let vbp_slow = mark
let vbnc_slow = mark
let vbpc_slow = mark
let idd_slow = mark
let leak1 = mark
let leak3 = mark
let vref_fast = mark
let t_fast = mark
let t_slow = mark

* run both ramps
tran 20n 1.2m 0 1u

* measure each ramp once settled
meas tran iref_fast avg i(vrepf_meter) from=180u to=200u
meas tran vref_fast avg v(vreff) from=180u to=200u
meas tran iref_slow avg i(vreps_meter) from=1.18m to=1.2m
meas tran vref_slow avg v(vrefs) from=1.18m to=1.2m
meas tran vbn_slow avg v(vbns) from=1.18m to=1.2m
meas tran vbp_slow avg v(vbps) from=1.18m to=1.2m
meas tran vbnc_slow avg v(vbncs) from=1.18m to=1.2m
meas tran vbpc_slow avg v(vbpcs) from=1.18m to=1.2m
meas tran idd_slow avg i(vdds_meter) from=1.18m to=1.2m
meas tran leak1 avg i(vsus1_meter) from=1.18m to=1.2m
meas tran leak3 avg i(vsus3_meter) from=1.18m to=1.2m
meas tran t_fast when i(vrepf_meter)=5u rise=1
meas tran t_slow when i(vreps_meter)=5u rise=1

* print each figure that was measured
let failed = 0
if iref_fast = mark
  echo "error: iref after the 1 us ramp was not measured"
  let failed = failed + 1
else
  let iref_fast_ua = iref_fast * 1e6
  echo "iref_ua = $&iref_fast_ua"
end
if iref_slow = mark
  echo "error: iref after the 1 ms ramp was not measured"
  let failed = failed + 1
else
  let iref_slow_ua = iref_slow * 1e6
  echo "iref_ua = $&iref_slow_ua"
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
if leak1 = mark
  echo "error: start-up pull-up current was not measured"
  let failed = failed + 1
else
  if leak3 = mark
    echo "error: start-up kick current was not measured"
    let failed = failed + 1
  else
    let leak_ua = (leak1 + leak3) * 1e6
    echo "startup_leak_ua = $&leak_ua"
  end
end
if t_fast = mark
  echo "error: no start after the 1 us ramp"
  let failed = failed + 1
else
  let start_fast_us = t_fast * 1e6
  echo "start_fast_us = $&start_fast_us"
end
if t_slow = mark
  echo "error: no start after the 1 ms ramp"
  let failed = failed + 1
else
  let start_slow_us = t_slow * 1e6
  echo "start_slow_us = $&start_slow_us"
end
echo "measures failed: $&failed"
.endc

.end
