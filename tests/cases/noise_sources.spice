* Noise-only sources against the kit's own resistor and 4kT/R, 2qI
.lib LIBRARY tt
.include ../../bench/noise_sources.spice
.temp TEMPERATURE

* kit segment of Rf, measured at DC
XRKIT K 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=339
VKIT K 0 1

* its noise twin, read as a short-circuit current
IPROBE 0 A dc 0 ac 1
RSENSE A 0 1 noisy=0
XTWIN A 0 np_noise_xhigh w=0.35 l=339

* shot noise of 1 nA
IPROBE2 0 B dc 0 ac 1
RSENSE2 B 0 1 noisy=0
XSHOT B 0 np_noise_shot current=1n

.control
set num_threads=1
op
echo "rkit = $&i(VKIT)"
noise v(A) IPROBE lin 1 10k 10k
setplot noise1
echo "twin = $&inoise_spectrum"
noise v(B) IPROBE2 lin 1 10k 10k
setplot noise2
echo "shot = $&inoise_spectrum"
.endc
.end
