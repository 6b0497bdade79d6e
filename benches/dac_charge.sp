ratchet-phase dac: each unit's charge error per on/off pair into the cco inputs

.param fclk=4.096meg
.param period={1/fclk}
.param trise=0.5n
.param unit_clocks=16
.param t_stop={4*unit_clocks*period}

vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5
iref 0 iref_pin 1u
rref iref_pin 0 1g
rrefpin iref_pin iref 100

* gm on its common mode and both ccos at code 16, as in the loop
vinp inp_src 0 0.45
rinp inp_src inp 1k
rinn inp_src inn 1k
rcal cal 0 1k
rt_high vdd t_high 1k
rt_low t_low 0 1k
rbypass vdd bypass_n 1k
rcpl cpl 0 1k

* unit k turns on and off three times, two clocks each, in its own sixteen clocks
ven0 en0_src 0 pulse(0 {vdd} {4*period} {trise} {trise} {2*period-trise} {4*period} 3)
ven1 en1_src 0 pulse(0 {vdd} {(unit_clocks+4)*period} {trise} {trise} {2*period-trise} {4*period} 3)
ven2 en2_src 0 pulse(0 {vdd} {(2*unit_clocks+4)*period} {trise} {trise} {2*period-trise} {4*period} 3)
ven3 en3_src 0 pulse(0 {vdd} {(3*unit_clocks+4)*period} {trise} {trise} {2*period-trise} {4*period} 3)
ren0 en0_src en0 1k
ren1 en1_src en1 1k
ren2 en2_src en2 1k
ren3 en3_src en3 1k
cen0 en0 0 5f
cen1 en1 0 5f
cen2 en2 0 5f
cen3 en3 0 5f

xbias vdd 0 iref icco1 icco2 igmn idac igmp bias
xgm vdd 0 igmp igmn inp inn cal cco1_in cco2_in gm
xdac vdd 0 idac en0 en1 en2 en3 cpl bypass_n dac1 dac2 dac
vmeter1 dac1 cco1_in 0
vmeter2 dac2 cco2_in 0
xcco1 vdd 0 icco1 cco1_in t_low t_low t_low t_low t_high bypass_n cco1_out cco1
xcco2 vdd 0 icco2 cco2_in t_low t_low t_low t_low t_high bypass_n cco2_out cco2
cw_cco1_in cco1_in 0 25f
cw_cco1_out cco1_out 0 30f
cw_cco2_out cco2_out 0 35f
cw_cco2_in cco2_in 0 25f
cw_idac idac 0 15f

* each schmitt pair starts off balance, or the operating point may hold it still
.ic v(xcco1.d1)=1.0 v(xcco2.d1)=1.0

.options klu
.tran 0.5n {t_stop} 0 0.5n

.control
save i(vmeter1) i(vmeter2)
run
let period = 1/4.096e6
let fc = 1e15
let worst1 = 0
let worst2 = 0
let units1 = vector(4)
let k = 0
while k < 4
  let t0 = k*16*period
  let ta = t0 + 2.5*period
  let tb = t0 + 3.5*period
  let tc = t0 + 5*period
  let td = t0 + 5.9*period
  let te = t0 + 15.5*period
  meas tran base1 avg i(vmeter1) from=$&ta to=$&tb
  meas tran on1 avg i(vmeter1) from=$&tc to=$&td
  meas tran total1 integ i(vmeter1) from=$&tb to=$&te
  meas tran base2 avg i(vmeter2) from=$&ta to=$&tb
  meas tran on2 avg i(vmeter2) from=$&tc to=$&td
  meas tran total2 integ i(vmeter2) from=$&tb to=$&te
  let unit1_ua = 1e6*(on1 - base1)
  let unit2_ua = 1e6*(on2 - base2)
  let units1[k] = unit1_ua
  let dq1_fc = fc*(total1 - base1*(te - tb) - (on1 - base1)*6*period)/3
  let dq2_fc = fc*(total2 - base2*(te - tb) - (on2 - base2)*6*period)/3
  echo "unit $&k: out1 $&unit1_ua uA, $&dq1_fc fC a pair; out2 $&unit2_ua uA, $&dq2_fc fC a pair"
  if abs(dq1_fc) > abs(worst1)
    let worst1 = dq1_fc
  end
  if abs(dq2_fc) > abs(worst2)
    let worst2 = dq2_fc
  end
  let k = k + 1
end
let charge1_fc = worst1
let charge2_fc = worst2
let charge1_ppm = 1e6*worst1/(fc*1.5u*period)
let unit_spread_pct = 100*vecmax(abs(units1 - mean(units1)))/mean(units1)
print charge1_fc charge2_fc charge1_ppm unit_spread_pct
.endc
.end
