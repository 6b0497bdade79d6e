gm input-referred noise with the bias bank and cco input replicas

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 1u
xbias vdd 0 iref icco1 icco2 igmn idac igmp bias
vcco1 icco1 0 0.6
vcco2 icco2 0 0.6
vdac idac 0 1.0

* differential input about 0.45 v; the 1k source resistors are kept silent so that the figure is the gm's own
vdiff diff 0 dc 0 ac 1
einp inp_src 0 vol='0.45 + v(diff)/2'
einn inn_src 0 vol='0.45 - v(diff)/2'
rinp inp_src inp 1k noisy=0
rinn inn_src inn 1k noisy=0
vcal cal 0 0

xgm vdd 0 igmp igmn inp inn cal out1 out2 gm

* cco input replicas: diode-connected degenerated cascode carrying the mean current
* the cco input mirror is not available yet, so this load is built here
vsense1 out1 load1 0
imean1 vdd load1 3u
xl1c load1 vcas load1_mid 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xl1m load1_mid load1 load1_src 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl1r load1_src 0 0 sky130_fd_pr__res_high_po_0p35 l=40
vsense2 out2 load2 0
imean2 vdd load2 2.5u
xl2c load2 vcas load2_mid 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xl2m load2_mid load2 load2_src 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl2r load2_src 0 0 sky130_fd_pr__res_high_po_0p35 l=40
vcas vcas 0 1.1
cload1 load1 0 50f
cload2 load2 0 50f

* output currents as voltages for .noise
hout1 iout1 0 vsense1 1
hout2 iout2 0 vsense2 1

* lone poly resistor against an ideal resistor of the same value
ipoly 0 poly dc 1u ac 1
xpoly poly 0 0 sky130_fd_pr__res_high_po_0p35 l=99.5
iideal 0 ideal dc 0 ac 1
rideal ideal 0 100k

.control
set num_threads=1
op
let rpoly = v(poly) / 1u
echo "load1_v = $&v(load1)"
echo "load2_v = $&v(load2)"
alter rideal rpoly

noise v(iout1) vdiff dec 20 100 16k
let noise_uvrms = inoise_total * 1e6
print noise_uvrms
destroy all

noise v(iout2) vdiff dec 20 100 16k
let noise_out2_uvrms = inoise_total * 1e6
print noise_out2_uvrms
destroy all

noise v(poly) ipoly dec 10 100 16k
set poly_total = "$&onoise_total"
destroy all
noise v(ideal) iideal dec 10 100 16k
let poly_noise_ratio = ($poly_total / onoise_total)^2
print poly_noise_ratio
.endc
.end
