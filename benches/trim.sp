ratchet-phase trim curves of cco1 and cco2 under calibration conditions

* both trims step together through the 32 codes, one transient a code
* the inputs are the calibration means: 3 uA into cco1, and 2.48 times icopy into cco2,
* which is what two dac units and the coupling leg at half duty give, so cco2's input
* follows its own trim as it does in the loop

vsupply vdd 0 {vdd}

* reference current with its own output resistance
iref 0 iref_pin 1u
rref iref_pin 0 1g
rrefpin iref_pin iref 100

* gm bias pins, held where the gm's diodes would hold them
vgmn igmn 0 0.7
vgmp igmp 0 1.1

* input currents, with the output resistance of the dac's cascodes
iin1 0 in1 3u
rin1 in1 0 1g
vtrk trk_src 0 0.9
vicopy trk_src trk 0
fin2 0 in2 vicopy 2.48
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

xbias vdd 0 iref icco1 icco2 igmn idac igmp bias
vidac idac 0 1.0
xcco1 vdd 0 icco1 in1 t0 t1 t2 t3 t4 vdd out1 cco1
xcco2 vdd 0 icco2 in2 t0 t1 t2 t3 t4 vdd trk out2 cco2

* loads as in the loop: the phase blocks' clock buffers and the top-level wires
xload1 out1 0 0 vdd vdd buf1 sky130_fd_sc_hd__clkbuf_1
xload2 out2 0 0 vdd vdd buf2 sky130_fd_sc_hd__clkbuf_2
cw_in1 in1 0 25f
cw_in2 in2 0 25f
cw_trk trk 0 10f
cw_icco1 icco1 0 15f
cw_icco2 icco2 0 15f
cw_out1 out1 0 10f
cw_out2 out2 0 15f

* the operating point starts both oscillators off balance
.ic v(xcco1.d1)=1.0 v(xcco2.d1)=1.0
.csparam vsup={vdd}

* klu for shorter runs (253 s at tt against 400 to 520 s before, under other loads), with
* the same figures within the spread of the mismatch samples
.options klu

.control
set num_threads=1
save v(out1) v(out2)
let f1 = vector(32)
let f2 = vector(32)
let failed = 0
let span = 3u
let code = 0
let half = vsup/2
while code < 32
  let b0 = code % 2
  let b1 = floor(code/2) % 2
  let b2 = floor(code/4) % 2
  let b3 = floor(code/8) % 2
  let b4 = floor(code/16) % 2
  let v0 = b0*vsup
  let v1 = b1*vsup
  let v2 = b2*vsup
  let v3 = b3*vsup
  let v4 = b4*vsup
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
  meas tran ta when v(out1)=$&half rise=5
  meas tran tb when v(out1)=$&half rise=17
  meas tran tc when v(out2)=$&half rise=5
  meas tran td when v(out2)=$&half rise=17
  if ta < 0 or tb < 0 or tc < 0 or td < 0
    echo "trim: fewer than 17 rising edges at code $&code"
    let failed = 1
  else
    let fa = 12/(tb-ta)
    let fb = 12/(td-tc)
    let f1[code] = fa
    let f2[code] = fb
    echo "code $&code cco1 $&fa Hz cco2 $&fb Hz"
    * the next code is faster, so 20 cycles of the slower one set its span
    let slow = f1[code]
    if f2[code] < slow
      let slow = f2[code]
    end
    let span = 0.5u + 20/slow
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
  let near1 = 0
  let near2 = 0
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
  let k = 1
  while k < 32
    if abs(f1[k]-16.384e6) < abs(f1[near1]-16.384e6)
      let near1 = k
    end
    if abs(f2[k]-16.384e6) < abs(f2[near2]-16.384e6)
      let near2 = k
    end
    let k = k + 1
  end
  let range_pct = 100*range
  let step_pct = 100*step
  let cco1_f16_mhz = f1[16]/1e6
  let cco2_f16_mhz = f2[16]/1e6
  let cco1_code = near1
  let cco2_code = near2
  print range_pct step_pct cco1_f16_mhz cco2_f16_mhz cco1_code cco2_code
end
.endc

.end
