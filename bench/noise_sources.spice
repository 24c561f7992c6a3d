* Noise-only sources for the ENC bench

* The kit's res_xhigh_po body is behavioural and silent in .noise, and a
* DC current source makes no shot noise. Each source below is a resistor
* shorted by a 0 V source: no DC or signal flows, and its noise current
* is copied between A and B by a CCCS.

* thermal noise 4kT/R of a resistor body, R following the kit's tempco
.subckt np_noise_thermal A B r=1meg tc1=0 tc2=0
.model rbodynoise r tc1={tc1} tc2={tc2} tnom=25
RNOISE N 0 rbodynoise r={r}
VSENSE N 0 0
FCOPY A B VSENSE 1
.ends np_noise_thermal

* shot noise 2qI of a DC current
* R = 2kT/(qI) at 25 C, scaled with absolute temperature, makes 4kT/R = 2qI
* at every temperature.
.subckt np_noise_shot A B current=1n
.model rshotnoise r tc1={1/298.15} tnom=25
RNOISE N 0 rshotnoise r={2*1.380649e-23*298.15/(1.602176634e-19*current)}
VSENSE N 0 0
FCOPY A B VSENSE 1
.ends np_noise_shot

* noise twin of a res_xhigh_po body: the kit's own sheet resistance,
* effective width and temperature coefficients for these w and l
.subckt np_noise_xhigh A B w=0.35 l=1
.param rs = {sw_sky130_fd_pr__res_xhigh_po_rs}
.param rbody = {rs*(l-0.0592)/(w-0.056+2*sw_polycd-0.0672*max(0.69-w,0))}
XTHERMAL A B np_noise_thermal r={rbody} tc1={-1.47e-3-5e-7*rs} tc2=2.7e-6
.ends np_noise_xhigh
