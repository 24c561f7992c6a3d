np_ota bench: gain, loops, noise, drive

* supplies, one per amplifier
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDC vddc 0 {vdd}
VDDD vddd 0 {vdd}
VREF ref 0 1.1

* bias stand-in, one 10 uA diode unit
IBN 0 vbn 10u
XMBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first Sallen-Key amplifier, gain 3.0, loop broken at INN
* RSKA stands for R1 and R2 behind C1, C2 being a short at crossover.
VINA inpa 0 1.1
XA vdda 0 inpa inna outa vbn np_ota
RAA outa ma 10k
RBA ma ref 5k
CSKA outa ska 11.4p
RSKA ska ref 3.9k
CLA outa 0 0.1p
LBRA ma inna 1e6
CBRA inna inja 1
VACA inja 0 dc 0 ac 1

* second Sallen-Key amplifier, gain 1.68, pad at its output
VIND inpd 0 1.1
XD vddd 0 inpd innd outd vbn np_ota
RAD outd md 4.08k
RBD md ref 6k
CSKD outd skd 18.7p
RSKD skd ref 4.44k
CLD outd 0 20.6p
LBRD md innd 1e6
CBRD innd injd 1
VACD injd 0 dc 0 ac 1

* reference follower, loop broken at INN
* Rd reaches CSAO through Cd; Rb1 and Rb2 reach nodes that follow VREFB in DC
* and sit near AC ground through C2 and C4. Only Rpz draws DC current.
VINB inpb 0 1.1
XB vddb 0 inpb innb outb vbn np_ota
RDB outb db 11k
CDB db ref 20p
RB1B outb b1b 15k
CB1B b1b ref 30p
RB2B outb b2b 10k
CB2B b2b ref 30p
RPZB outb ref 261k
CWB outb 0 0.1p
LBRB outb innb 1e6
CBRB innb injb 1
VACB injb 0 dc 0 ac 1

* closed follower for noise, current and drive
VINC inpc 0 dc 1.1 ac 1
XC vddc 0 inpc outc outc vbn np_ota
RDC outc dc 11k
CDC dc ref 20p
RB1C outc b1c 15k
CB1C b1c ref 30p
RB2C outc b2c 10k
CB2C b2c ref 30p
RPZC outc ref 261k
CWC outc 0 0.1p
ILD 0 outc dc 0

.control
set num_threads=1

* quiescent current and operating point
op
let idd_ua = -i(vddc)*1e6
echo "idd_ua = $&idd_ua"
let op_tail_v = v(xc.tail)
let op_cg_v = v(xc.cg)
let op_d_v = v(xc.d)
let op_x_v = v(xc.x)
let op_p_v = v(xc.p)
let op_sg_v = v(xc.sg)
echo "op_tail_v = $&op_tail_v"
echo "op_cg_v = $&op_cg_v"
echo "op_d_v = $&op_d_v"
echo "op_x_v = $&op_x_v"
echo "op_p_v = $&op_p_v"
echo "op_sg_v = $&op_sg_v"

* open loop at 1.1 V, three loops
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
let ad = -v(outd)/v(innd)
let addb = db(ad)
let td = -v(md)/v(innd)
let tddb = db(td)
let tdph = 180/pi*cph(td)
meas ac a0 find aadb at=1
meas ac gbw find aamag at=1e6
meas ac fca when tadb=0
meas ac pha find taph at=fca
meas ac fcb when tbdb=0
meas ac phb find tbph at=fcb
meas ac a0d find addb at=1
meas ac fcd when tddb=0
meas ac phd find tdph at=fcd
let a0_db = a0
let gbw_mhz = gbw
let pm_gain_deg = 180+pha
let pm_follower_deg = 180+phb
let a0_follower_db = tbdb[0]
let a0_pad_db = a0d
let pm_pad_deg = 180+phd
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_gain_deg = $&pm_gain_deg"
echo "pm_follower_deg = $&pm_follower_deg"
echo "a0_follower_db = $&a0_follower_db"
echo "a0_pad_db = $&a0_pad_db"
echo "pm_pad_deg = $&pm_pad_deg"

* gain over the input and output ranges
* Inputs at VREF - 0.3 V put the second section's output near 0.6 V.
alter vind dc=0.8
alter vinb dc=1.25
ac dec 10 1 10
let ad = db(-v(outd)/v(innd))
let tb = db(-v(outb)/v(innb))
let a0_low_db = ad[0]
let a0_cm_high_db = tb[0]
echo "a0_low_db = $&a0_low_db"
echo "a0_cm_high_db = $&a0_cm_high_db"

alter vina dc=0.8333
alter vinb dc=0.8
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

alter vina dc=1.2
alter vinb dc=1.1
ac dec 10 1 10
let aa = db(-v(outa)/v(inna))
let a0_out_high_db = aa[0]
echo "a0_out_high_db = $&a0_out_high_db"
op
let vout_max = v(outa)
echo "vout_max = $&vout_max"
alter vina dc=1.1
alter vind dc=1.1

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
