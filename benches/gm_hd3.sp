gm dc transfer for the third harmonic, with the cco input replicas at three load levels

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
save i(vsense1) i(vsense2) v(load1) v(load2)

* load nodes where the replicas put them, then at each end of the range
dc vdiff -0.5 0.5 0.01
wrdata gm_hd3.txt i(vsense1) i(vsense2)
destroy all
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
echo "load_low_v = $&v(load1)"
dc vdiff -0.5 0.5 0.01
wrdata gm_hd3_low.txt i(vsense1) i(vsense2)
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
echo "load_high_v = $&v(load1)"
dc vdiff -0.5 0.5 0.01
wrdata gm_hd3_high.txt i(vsense1) i(vsense2)
.endc
.end
