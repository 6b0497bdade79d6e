gm dc transfer for the third harmonic

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 1u
xbias vdd 0 iref icco1 icco2 igmn idac igmp bias
vcco1 icco1 0 0.6
vcco2 icco2 0 0.6
vdac idac 0 1.0

* differential input about 0.45 v through 1k source resistors
vdiff diff 0 0
einp inp_src 0 vol='0.45 + v(diff)/2'
einn inn_src 0 vol='0.45 - v(diff)/2'
rinp inp_src inp 1k
rinn inn_src inn 1k
vcal cal 0 0

xgm vdd 0 igmp igmn inp inn cal out1 out2 gm

* cco input replicas at their mean currents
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

.control
set num_threads=1
save i(vsense1) i(vsense2)
dc vdiff -0.5 0.5 0.005
wrdata gm_hd3.txt i(vsense1) i(vsense2)
.endc
.end
