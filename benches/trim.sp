ratchet-phase trim curves of cco1 and cco2 under calibration conditions

* both trims step together through the 32 codes, one transient a code
* the in currents are the calibration means of the dac (two units on, coupling at half duty),
* which come from the reference bank and do not follow either trim

vsupply vdd 0 {vdd}

* reference current with its own output resistance
iref 0 iref_pin 1u
rref iref_pin 0 1g
rrefpin iref_pin iref 100

* gm and dac bias pins, held where their own diodes would hold them
vgmn igmn 0 0.7
vgmp igmp 0 1.1
vidac idac 0 1.0

* calibration inputs, with the output resistance of the dac cascodes
iin1 0 in1 4u
rin1 in1 0 1g
iin2 0 in2 4.5u
rin2 in2 0 1g

* trim bits, both ccos on the same code, altered from the control block
vt0 tb0 0 0
vt1 tb1 0 0
vt2 tb2 0 0
vt3 tb3 0 0
vt4 tb4 0 0
rt0 tb0 t0 1k
rt1 tb1 t1 1k
rt2 tb2 t2 1k
rt3 tb3 t3 1k
rt4 tb4 t4 1k

* power-up bypass released
vbyp byp_src 0 {vdd}
rbyp byp_src byp 1k

xbias vdd 0 iref icco1 icco2 igmn idac igmp bias
xcco1 vdd 0 icco1 in1 t0 t1 t2 t3 t4 byp out1 cco1
xcco2 vdd 0 icco2 in2 t0 t1 t2 t3 t4 byp out2 cco2

* wires of adc_core, each cco output with the logic's clock pins and route
cw_in1 in1 0 25f
cw_in2 in2 0 25f
cw_icco1 icco1 0 15f
cw_icco2 icco2 0 15f
cw_out1 out1 0 30f
cw_out2 out2 0 35f

* the operating point leaves both pairs balanced
.ic v(xcco1.d1)=1.0 v(xcco2.d1)=1.0
.csparam vsup={vdd}
.options klu

.control
set num_threads=1
save v(xcco1.s1) v(xcco1.s2) v(xcco2.s1) v(xcco2.s2)
let f1 = vector(32)
let f2 = vector(32)
let failed = 0
let span = 4u
let code = 0
while code < 32
  let v0 = (code % 2)*vsup
  let v1 = (floor(code/2) % 2)*vsup
  let v2 = (floor(code/4) % 2)*vsup
  let v3 = (floor(code/8) % 2)*vsup
  let v4 = (floor(code/16) % 2)*vsup
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4
  tran 1n $&span
  * a failed measure keeps its old value, so each one is cleared first
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  * periods from the timing capacitor's voltage, whose slow crossing the 1 ns steps resolve
  let ramp1 = v(xcco1.s1)-v(xcco1.s2)
  let ramp2 = v(xcco2.s1)-v(xcco2.s2)
  meas tran ta when ramp1=0 rise=3
  meas tran tb when ramp1=0 rise=13
  meas tran tc when ramp2=0 rise=3
  meas tran td when ramp2=0 rise=13
  if ta < 0 or tb < 0 or tc < 0 or td < 0
    echo "trim: fewer than 13 periods at code $&code"
    let failed = 1
  else
    let fa = 10/(tb-ta)
    let fb = 10/(td-tc)
    let f1[code] = fa
    let f2[code] = fb
    echo "code $&code cco1 $&fa Hz cco2 $&fb Hz"
    * the next code is faster, so 15 cycles of the slower one set its span
    let slow = f1[code]
    if f2[code] < slow
      let slow = f2[code]
    end
    let span = 0.3u + 15/slow
  end
  let code = code + 1
end

if failed = 0
  let down1 = (f1[16]-f1[0])/f1[16]
  let up1 = (f1[31]-f1[16])/f1[16]
  let down2 = (f2[16]-f2[0])/f2[16]
  let up2 = (f2[31]-f2[16])/f2[16]
  let range = down1
  if up1 < range
    let range = up1
  end
  if down2 < range
    let range = down2
  end
  if up2 < range
    let range = up2
  end
  let step = 0
  let k = 0
  while k < 31
    let s1 = abs(f1[k+1]-f1[k])/f1[16]
    let s2 = abs(f2[k+1]-f2[k])/f2[16]
    if s1 > step
      let step = s1
    end
    if s2 > step
      let step = s2
    end
    let k = k + 1
  end
  let range_pct = 100*range
  let step_pct = 100*step
  let cco1_f0_mhz = f1[0]/1e6
  let cco1_f16_mhz = f1[16]/1e6
  let cco1_f31_mhz = f1[31]/1e6
  let cco2_f0_mhz = f2[0]/1e6
  let cco2_f16_mhz = f2[16]/1e6
  let cco2_f31_mhz = f2[31]/1e6
  * how far past 16.384 MHz each end of the slower trim reaches, the smaller of the two
  let reach = f1[31]/16.384e6 - 1
  if f2[31]/16.384e6 - 1 < reach
    let reach = f2[31]/16.384e6 - 1
  end
  if 1 - f1[0]/16.384e6 < reach
    let reach = 1 - f1[0]/16.384e6
  end
  if 1 - f2[0]/16.384e6 < reach
    let reach = 1 - f2[0]/16.384e6
  end
  let reach_pct = 100*reach
  print range_pct step_pct reach_pct
  print cco1_f0_mhz cco1_f16_mhz cco1_f31_mhz cco2_f0_mhz cco2_f16_mhz cco2_f31_mhz
end
.endc

.end
