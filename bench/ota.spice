np_ota bench: gain, loops, noise, drive

* supplies, one per amplifier
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDC vddc 0 {vdd}
VREF ref 0 1.1

* bias stand-in, one 10 uA diode unit
IBN 0 vbn 10u
XMBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gain 2.26 with its load, loop broken at INN
VINA inpa 0 1.1
XA vdda 0 inpa inna outa vbn np_ota
RAA outa ma 25.2k
RBA ma ref 20k
CSKA outa ska 10p
RSKA ska ref 6k
CLA outa 0 2p
LBRA ma inna 1e6
CBRA inna inja 1
VACA inja 0 dc 0 ac 1

* follower with its load, loop broken at INN
VINB inpb 0 1.1
XB vddb 0 inpb innb outb vbn np_ota
RLB outb lb 6k
CLB lb 0 20p
CDB outb 0 10p
LBRB outb innb 1e6
CBRB innb injb 1
VACB injb 0 dc 0 ac 1

* closed follower for noise, current and drive
VINC inpc 0 dc 1.1 ac 1
XC vddc 0 inpc outc outc vbn np_ota
RLC outc lc 6k
CLC lc 0 20p
CDC outc 0 10p
ILD 0 outc dc 0

.control
set num_threads=1

* quiescent current
op
let idd_ua = -i(vddc)*1e6
echo "idd_ua = $&idd_ua"

* open loop at 1.1 V, both loops
ac dec 40 1 1e9
let aa = -v(outa)/v(inna)
let aadb = db(aa)
let aamag = mag(aa)
let ta = -v(ma)/v(inna)
let tadb = db(ta)
let taph = 180/pi*cph(ta)
let tb = -v(outb)/v(innb)
let tbdb = db(tb)
let tbph = 180/pi*cph(tb)
meas ac a0 find aadb at=1
meas ac gbw find aamag at=1e6
meas ac fca when tadb=0
meas ac pha find taph at=fca
meas ac fcb when tbdb=0
meas ac phb find tbph at=fcb
let a0_db = a0
let gbw_mhz = gbw
let pm_gain_deg = 180+pha
let pm_follower_deg = 180+phb
let a0_follower_db = tbdb[0]
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_gain_deg = $&pm_gain_deg"
echo "pm_follower_deg = $&pm_follower_deg"
echo "a0_follower_db = $&a0_follower_db"

* gain over the input and output ranges
alter vina dc=0.8
alter vinb dc=1.25
ac dec 10 1 10
let aa = db(-v(outa)/v(inna))
let tb = db(-v(outb)/v(innb))
let a0_low_db = aa[0]
let a0_cm_high_db = tb[0]
echo "a0_low_db = $&a0_low_db"
echo "a0_cm_high_db = $&a0_cm_high_db"

alter vina dc=0.746
alter vinb dc=0.75
ac dec 10 1 10
let aa = db(-v(outa)/v(inna))
let tb = db(-v(outb)/v(innb))
let a0_out_low_db = aa[0]
let a0_cm_low_db = tb[0]
echo "a0_out_low_db = $&a0_out_low_db"
echo "a0_cm_low_db = $&a0_cm_low_db"
op
let vout_min = v(outa)
echo "vout_min = $&vout_min"

alter vina dc=1.2327
alter vinb dc=1.1
ac dec 10 1 10
let aa = db(-v(outa)/v(inna))
let a0_out_high_db = aa[0]
echo "a0_out_high_db = $&a0_out_high_db"
op
let vout_max = v(outa)
echo "vout_max = $&vout_max"
alter vina dc=1.1

* input noise at 100 kHz, follower
noise v(outc) vinc lin 1 100k 100k
let noise_nv = inoise_spectrum*1e9
echo "noise_nv = $&noise_nv"

* drive: follower output moved 20 mV by a load current
dc ild -1.5m 250u 5u
let dv = v(outc) - v(outc)[300]
meas dc isink when dv=0.02
meas dc isrc when dv=-0.02
let sink_ua = isink*1e6
let source_ua = -isrc*1e6
echo "sink_ua = $&sink_ua"
echo "source_ua = $&source_ua"

quit
.endc
.end
