ratchet-phase cco1 core-current noise and schmitt threshold noise, estimated from .noise

* three copies of cco1 at code 16:
* xn is fed by the bias block and two dac units, held still with its pair off and both
*   source nodes tied to their mean voltage, so the tie sources carry the core current
* xj is held at its switching point for the threshold noise
* xt runs free and gives the ramp slope
* ngspice devices are silent in a transient, so both figures are .noise estimates

.param fclk=4.096meg

vsupply vdd 0 {vdd}

* reference current with its own output resistance
iref 0 iref_pin dc 1u ac 1
rref iref_pin 0 1g
rrefpin iref_pin iref 100

* unused bias outputs and the cco2 side of the dac, held at their loop voltages
vgmn igmn 0 0.7
vgmp igmp 0 1.1
vicco2 icco2 0 0.7
itrk trk 0 1u
vout2 in2 0 0.7

* two dac units on, the mean cco1 input
ven_hi en_src 0 {vdd}
ren0 en_src en0 1k
ren1 en_src en1 1k
ren2 en2 0 1k
ren3 en3 0 1k
rcpl cpl 0 1k

* code 16
vtrim_hi t_src 0 {vdd}
rt4 t_src t4 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k

xbias vdd 0 iref icco1 icco2 igmn idac igmp bias
xdac vdd 0 idac trk en0 en1 en2 en3 cpl vdd dac1 in2 dac
vdac1 dac1 in1 0
xn vdd 0 icco1 in1 t0 t1 t2 t3 t4 vdd outn cco1
cw_in1 in1 0 25f
cw_icco1 icco1 0 15f
cw_idac idac 0 15f

* xn held: pair gates at the source voltage, sources tied through ammeters
vhold_s1 xn.s1 0 0.9
vhold_s2 xn.s2 0 0.9
vhold_d1 xn.d1 0 0.9
vhold_d2 xn.d2 0 0.9
hsum1 sum1 0 vhold_s1 1
hsum2 sum2 sum1 vhold_s2 1

* xj and xt from bench sources at the same currents
iib_j 0 ibj 1u
iin_j 0 inj 3u
xj vdd 0 ibj inj t0 t1 t2 t3 t4 vdd outj cco1
* the timing capacitor's current during a ramp, taken from the on side
icap_j xj.s1 0 10u
vsw xj.s2 0 dc 0.5 ac 1

iib_t 0 ibt 1u
iin_t 0 in_t 3u
xt vdd 0 ibt in_t t0 t1 t2 t3 t4 vdd outt cco1
xloadt outt 0 0 vdd vdd buft sky130_fd_sc_hd__clkbuf_1
cw_outt outt 0 10f

* start the free copy off balance
.ic v(xt.d1)=1.0

* thermometer: the open-circuit noise of an ideal resistor is 4kTR
rtherm therm 0 1meg

.csparam vsup={vdd}

.control
set num_threads=1
* plots change with every analysis, so results are kept in variables
op
let icore = -(i(vhold_s1) + i(vhold_s2))
set core = "$&icore"
let dac_out1_ua = 1e6*i(vdac1)
let dac_out2_ua = 1e6*i(vout2)
print dac_out1_ua dac_out2_ua

noise v(sum2) iref dec 20 100 16k
let sn = onoise_total^2/(16k-100)
set core_psd = "$&sn"
noise v(therm) iref dec 20 100 16k
let fourkt = onoise_total^2/(16k-100)/1meg
set thermal = "$&fourkt"
let kn_per_v = $core_psd/($thermal*$core)
let core_ua = 1e6*$core
print kn_per_v core_ua

* switching point: the off side conducts 30 mV over its drain resistor
dc vsw 1.3 0.2 -0.005
let level = vsup - 0.03
meas dc vth when v(xj.d2)=$&level fall=1
let above = vth + 1m
let below = vth - 1m
meas dc dhi find v(xj.d2) at=$&above
meas dc dlo find v(xj.d2) at=$&below
let gain2 = ((dhi-dlo)/2m)^2
set gain_sq = "$&gain2"
set switch = "$&vth"
alter vsw dc = $switch
op
noise v(xj.d2) vsw dec 10 1k 10g
let vthr = sqrt(onoise_total^2/$gain_sq)
set threshold = "$&vthr"

* ramp slope of the free copy
tran 0.5n 6u 0.5u
let half = vsup/2
meas tran ta when v(outt)=$&half rise=5
meas tran tb when v(outt)=$&half rise=45
meas tran smax max v(xt.s1) from=1u to=6u
meas tran smin min v(xt.s1) from=1u to=6u
let period = (tb-ta)/40
let slope = (smax-smin)/(period/2)
let jitter_ps = 1e12*sqrt(2)*$threshold/slope
print jitter_ps
.endc

.end
