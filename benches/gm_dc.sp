gm headroom and transconductance with the bias bank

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
einp inp_src 0 vol='v(inp_set) + v(cm_set)'
einn inn_src 0 vol='v(inn_set) + v(cm_set)'
rinp inp_src inp 1k
rinn inn_src inn 1k
vcal cal 0 0

vddgm vddgm 0 {vdd}
xgm vddgm 0 igmp igmn inp inn cal out1 out2 gm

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
save i(vsense1) i(vsense2) i(vddgm) @m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xcp.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcp.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xcn.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xcn.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vdsat]
let worst = 10
set worst_device = none

* each input alone, then both together
dc vinp 0.2 0.7 0.01
let margin = abs(@m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xpdiode
end
let margin = abs(@m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xndiode
end
let margin = abs(@m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xtp
end
let margin = abs(@m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xip
end
let margin = abs(@m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xtn
end
let margin = abs(@m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xin
end
let margin = abs(@m.xgm.xkp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xkp.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xkp
end
let margin = abs(@m.xgm.xcp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xcp.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xcp
end
let margin = abs(@m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xdp
end
let margin = abs(@m.xgm.xkn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xkn.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xkn
end
let margin = abs(@m.xgm.xcn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xcn.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xcn
end
let margin = abs(@m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xdn
end
let margin = abs(@m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xa1o
end
let margin = abs(@m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xb1o
end
let margin = abs(@m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xa1f
end
let margin = abs(@m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xb1f
end
let margin = abs(@m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xa2o
end
let margin = abs(@m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xb2o
end
let margin = abs(@m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xa2f
end
let margin = abs(@m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xb2f
end
let margin = abs(@m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xn1a
end
let margin = abs(@m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xn1b
end
let margin = abs(@m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xn2a
end
let margin = abs(@m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xn2b
end
destroy all
dc vinn 0.2 0.7 0.01
let margin = abs(@m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xpdiode
end
let margin = abs(@m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xndiode
end
let margin = abs(@m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xtp
end
let margin = abs(@m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xip
end
let margin = abs(@m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xtn
end
let margin = abs(@m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xin
end
let margin = abs(@m.xgm.xkp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xkp.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xkp
end
let margin = abs(@m.xgm.xcp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xcp.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xcp
end
let margin = abs(@m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xdp
end
let margin = abs(@m.xgm.xkn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xkn.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xkn
end
let margin = abs(@m.xgm.xcn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xcn.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xcn
end
let margin = abs(@m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xdn
end
let margin = abs(@m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xa1o
end
let margin = abs(@m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xb1o
end
let margin = abs(@m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xa1f
end
let margin = abs(@m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xb1f
end
let margin = abs(@m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xa2o
end
let margin = abs(@m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xb2o
end
let margin = abs(@m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xa2f
end
let margin = abs(@m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xb2f
end
let margin = abs(@m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xn1a
end
let margin = abs(@m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xn1b
end
let margin = abs(@m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xn2a
end
let margin = abs(@m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xn2b
end
destroy all
alter vinp dc = 0
alter vinn dc = 0
dc vcm 0.2 0.7 0.01
let margin = abs(@m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xpdiode
end
let margin = abs(@m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xndiode.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xndiode
end
let margin = abs(@m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xtp
end
let margin = abs(@m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xip.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xip
end
let margin = abs(@m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xtn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xtn
end
let margin = abs(@m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xin
end
let margin = abs(@m.xgm.xkp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xkp.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xkp
end
let margin = abs(@m.xgm.xcp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xcp.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xcp
end
let margin = abs(@m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xdp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xdp
end
let margin = abs(@m.xgm.xkn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xkn.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xkn
end
let margin = abs(@m.xgm.xcn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xcn.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xcn
end
let margin = abs(@m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xdn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xdn
end
let margin = abs(@m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xa1o.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xa1o
end
let margin = abs(@m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xb1o.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xb1o
end
let margin = abs(@m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xa1f.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xa1f
end
let margin = abs(@m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xb1f.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xb1f
end
let margin = abs(@m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xa2o.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xa2o
end
let margin = abs(@m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xb2o.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xb2o
end
let margin = abs(@m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xa2f.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xa2f
end
let margin = abs(@m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xb2f.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xb2f
end
let margin = abs(@m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xn1a.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xn1a
end
let margin = abs(@m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xn1b.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xn1b
end
let margin = abs(@m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xn2a.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xn2a
end
let margin = abs(@m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xn2b.msky130_fd_pr__nfet_01v8[vdsat])
if vecmin(margin) < worst
  let worst = vecmin(margin)
  set worst_device = xn2b
end
destroy all
alter vinp dc = 0.45
alter vinn dc = 0.45

let margin_mv = worst * 1000
print margin_mv
echo "worst device $worst_device"

* transconductances at zero input
dc vinp 0.44 0.46 0.01
let gm1_us = (i(vsense1)[2] - i(vsense1)[0]) / 0.02 * 1e6
let gm2_us = (i(vsense2)[2] - i(vsense2)[0]) / 0.02 * 1e6
let supply_ua = -i(vddgm)[1] * 1e6
print gm1_us gm2_us supply_ua
.endc
.end
