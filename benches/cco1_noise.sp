* xn is fed by the bias bank and the dac with two units on and its standing current, at code 16.
*   its pair is held off and both source nodes are tied to a mean ramp voltage, so the tie
*   sources carry the core current and .noise gives its in-band density
* xf is held with one drain pulled up and off, which gives the noise current density at an off drain
* the densities go to benches/cco1_jitter.sp, whose transients ratchet.cco_noise compares

vsupply vdd 0 {vdd}

* reference current with its own output resistance
iref 0 iref_pin dc 1u ac 1
rref iref_pin 0 1g
rrefpin iref_pin iref 100

* gm bias pins, held where the gm's diodes would hold them
vgmn igmn 0 0.7
vgmp igmp 0 1.1

* two dac units on, coupling off, bypasses released
ven_hi en_src 0 {vdd}
ren0 en_src en0 1k
ren1 en_src en1 1k
ren2 en2 0 1k
ren3 en3 0 1k
rcpl cpl 0 1k
vbyp byp_src 0 {vdd}
rbyp byp_src byp 1k

* code 16
vtrim_hi t_src 0 {vdd}
rt4 t_src t4 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k

xbias vdd 0 iref icco1 icco2 igmn idac igmp bias
xdac vdd 0 idac en0 en1 en2 en3 cpl byp dac1 dac2 dac
vdac1 dac1 in1 0
vdac2 dac2 0 0.7
xn vdd 0 icco1 in1 t0 t1 t2 t3 t4 byp outn cco1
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

* xf held with drain 2 near vdd and its clamp and pair device off. drain 1 sits at the on
* drain's level from the quiet transient, which biases the cross-coupled pull-up of drain 2 as
* in the oscillator, and source 2 with it, so pair device 2 stays off
.param d_on=1.2
iib_f 0 ibf 1u
rib_f ibf 0 1g
iin_f 0 inf 4u
rin_f inf 0 1g
xf vdd 0 ibf inf t0 t1 t2 t3 t4 byp outf cco1
vf_d1 xf.d1 0 {d_on}
vf_d2 xf.d2 0 {vdd-0.05}
vf_s1 xf.s1 0 0.9
vf_s2 xf.s2 0 {d_on}
hf_off off 0 vf_d2 1

* thermometer: the open-circuit noise of a resistor is 4kTR
rtherm therm 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* plots change with every analysis, so results are kept in variables
op
let icore = -(i(vhold_s1) + i(vhold_s2))
set core = "$&icore"
let dac_out1_ua = 1e6*i(vdac1)
let core_ua = 1e6*icore
print dac_out1_ua core_ua

* core current, 100 Hz to 16 kHz
noise v(sum2) iref dec 20 100 16k
let sn = onoise_total^2/(16k-100)
set core_psd = "$&sn"
* contributions at 3 kHz, where a 1/f density equals its mean over the band
noise v(sum2) iref lin 1 3k 3k 1
set filetype=ascii
write contributions.raw
noise v(therm) iref dec 20 100 16k
let fourkt = onoise_total^2/(16k-100)/1meg
set thermal = "$&fourkt"
let kn_per_v = $core_psd/($thermal*$core)
let fourkt_core = $thermal*$core
print kn_per_v fourkt_core

* drain densities in the white part of the spectrum. the off drain adds the shot noise of its
* pair device at the regeneration threshold, where that device's gm is the pull-up's 1/R and so
* its current n UT/R (n = 1.3); the on drain carries the shot noise of the clamp and of the pair
* device, each at about the core current
noise v(off) iref lin 5 10meg 30meg
let pullup_density = onoise_total^2/20meg
let soff_density = 1.65*pullup_density
let son_density = pullup_density + 2*2*1.602e-19*$core
print pullup_density son_density soff_density
.endc
