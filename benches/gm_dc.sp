gm headroom, transconductance and supply current with the bias bank and cco input replicas

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 1u
xbias vdd 0 iref icco1 icco2 igmn idac igmp bias
vcco1 icco1 0 0.6
vcco2 icco2 0 0.6
vdac idac 0 1.0

* inputs through 1k source resistors
vinp inp_set 0 0.45
vinn inn_set 0 0.45
vcm cm_set 0 0
vdiff diff 0 0
einp inp_src 0 vol='v(inp_set) + v(cm_set) + v(diff)/2'
einn inn_src 0 vol='v(inn_set) + v(cm_set) - v(diff)/2'
rinp inp_src inp 1k
rinn inn_src inn 1k
vcal cal 0 0

vddgm vddgm 0 {vdd}
xgm vddgm 0 igmp igmn inp inn cal out1 out2 gm

* cco input replicas
* each is the diode-connected, degenerated input of its cco, carrying the mean of its dac
* legs and standing current (4 ua into cco1, 4.5 ua into cco2) from long pmos copies of a
* bench reference; vshift1 and vshift2 move the load nodes across their range
iload load_ref 0 0.5u
xlref load_ref load_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlmean1 load1 load_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
xlmean2 load2 load_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9
vsense1 out1 load1 0
xl1a load1 load1 l1a 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl1b load1 load1 l1b 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1a l1a shift1 0 sky130_fd_pr__res_high_po_0p35 l=27
xr1b l1b shift1 0 sky130_fd_pr__res_high_po_0p35 l=27
vshift1 shift1 0 0
vsense2 out2 load2 0
xl2a load2 load2 l2a 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl2b load2 load2 l2b 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr2a l2a shift2 0 sky130_fd_pr__res_high_po_0p35 l=36
xr2b l2b shift2 0 sky130_fd_pr__res_high_po_0p35 l=36
vshift2 shift2 0 0
cload1 load1 0 50f
cload2 load2 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense1) i(vsense2) i(vddgm) v(load1) v(load2) @m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xlp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xlp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xln.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xln.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xcp.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcp.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xcn.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcn.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xap.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgm.xap.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xgm.xan.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgm.xan.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* natural load levels, supply and transconductances at zero input
op
echo "load1_v = $&v(load1)"
echo "load2_v = $&v(load2)"
let supply_ua = -i(vddgm) * 1e6
print supply_ua
dc vdiff -0.01 0.01 0.01
let gm1_us = (i(vsense1)[2] - i(vsense1)[0]) / 0.02 * 1e6
let gm2_us = (i(vsense2)[2] - i(vsense2)[0]) / 0.02 * 1e6
print gm1_us gm2_us
destroy all

* each input alone, both together, then full-scale differential
dc vinp 0.2 0.7 0.01
wrdata gm_dc_inp.txt @m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xlp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xlp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xln.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xln.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xcp.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcp.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xcn.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcn.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xap.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgm.xap.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xgm.xan.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgm.xan.msky130_fd_pr__nfet_01v8_lvt[vdsat]
destroy all
dc vinn 0.2 0.7 0.01
wrdata gm_dc_inn.txt @m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xlp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xlp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xln.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xln.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xcp.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcp.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xcn.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcn.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xap.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgm.xap.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xgm.xan.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgm.xan.msky130_fd_pr__nfet_01v8_lvt[vdsat]
destroy all
alter vinp dc = 0
alter vinn dc = 0
dc vcm 0.2 0.7 0.01
wrdata gm_dc_cm.txt @m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xlp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xlp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xln.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xln.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xcp.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcp.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xcn.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcn.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xap.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgm.xap.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xgm.xan.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgm.xan.msky130_fd_pr__nfet_01v8_lvt[vdsat]
destroy all
alter vinp dc = 0.45
alter vinn dc = 0.45
dc vdiff -0.5 0.5 0.02
wrdata gm_dc_diff.txt @m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xlp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xlp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xln.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xln.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xcp.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcp.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xcn.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcn.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xap.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgm.xap.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xgm.xan.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgm.xan.msky130_fd_pr__nfet_01v8_lvt[vdsat]
destroy all

* full-scale differential with the load nodes at each end of their range
* four passes, because the out currents move a little with the node
alter vshift1 dc = 0
alter vshift2 dc = 0
set shift1 = 0
set shift2 = 0
repeat 4
  op
  let next1 = $shift1 + 0.45 - v(load1)
  let next2 = $shift2 + 0.45 - v(load2)
  set shift1 = $&next1
  set shift2 = $&next2
  alter vshift1 dc = $shift1
  alter vshift2 dc = $shift2
end
op
dc vdiff -0.5 0.5 0.02
wrdata gm_dc_low.txt @m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xlp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xlp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xln.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xln.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xcp.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcp.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xcn.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcn.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xap.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgm.xap.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xgm.xan.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgm.xan.msky130_fd_pr__nfet_01v8_lvt[vdsat]
destroy all
alter vshift1 dc = 0
alter vshift2 dc = 0
set shift1 = 0
set shift2 = 0
repeat 4
  op
  let next1 = $shift1 + 1.0 - v(load1)
  let next2 = $shift2 + 1.0 - v(load2)
  set shift1 = $&next1
  set shift2 = $&next2
  alter vshift1 dc = $shift1
  alter vshift2 dc = $shift2
end
op
dc vdiff -0.5 0.5 0.02
wrdata gm_dc_high.txt @m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xlp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xlp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xln.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xln.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xcp.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcp.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xcn.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcn.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xap.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgm.xap.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xgm.xan.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgm.xan.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.endc
.end
