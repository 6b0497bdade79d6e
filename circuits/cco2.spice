.subckt cco2 vdd vss ib in t0 t1 t2 t3 t4 bypass_n out

* centre reference
xref ib ib rref vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40  $ 12.5 nA a unit; every centre leg is built of this unit
xrref rref vss vss sky130_fd_pr__res_high_po_0p35 l=340.8  $ 0.17 V across it, as much as the sinks can spare at ss_cold

* gate filter
* back-to-back diodes put the pole far below 100 Hz, so ib noise stays out of the core.
* their well sits on ib so the filtered node sees no junction leak.
xfa ng ng ib ib sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb ib ib ng ib sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* power-up bypass, on while bypass_n is low
xfbyp ng bypass_n ib ib sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt and wide: at ss_cold it sees only about 0.75 V of gate drive

* signal mirror input
xmin in in rmin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=59  $ 59 units against 80 at code 16: the 1.36 gain makes up for the core's frequency offset
xrmin rmin vss vss sky130_fd_pr__res_high_po_0p35 l=43.7  $ 0.2 V at 4.5 uA keeps in below 0.95 V at 8 uA

* cascodes
* gates on the filtered node, because on ib they coupled the bias bank's noise into ng
* through the sinks' gate-drain capacitance
xka s1 ng k1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ keeps the centre arrays' junction capacitance off the timing nodes
xkb s2 ng k2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* fixed part
* each array shares one degeneration resistor between its two sides
xcfa k1 ng cf vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24  $ 24 units a side
xcfb k2 ng cf vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
xrcf cf vss vss sky130_fd_pr__res_high_po_0p35 l=283.8
xgfa s1 in mf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24  $ 24 units a side, straight onto the timing node, so its 0.2 V leaves room at ss_cold
xgfb s2 in mf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
xrmf mf vss vss sky130_fd_pr__res_high_po_0p35 l=53.9

* trim bit 0
xc0a k1 ng c0 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc0b k2 ng c0 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc0 c0 w0 vss sky130_fd_pr__res_high_po_0p35 l=6833.9
xg0a s1 in m0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg0b s2 in m0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm0 m0 w0 vss sky130_fd_pr__res_high_po_0p35 l=1316.9
xw0 w0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ at the foot of the resistors, so an open bit keeps its junctions on the timing node and the capacitance does not follow the code

* trim bit 1
xc1a k1 ng c1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xc1b k2 ng c1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xrc1 c1 w1 vss sky130_fd_pr__res_high_po_0p35 l=3416.4
xg1a s1 in m1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xg1b s2 in m1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xrm1 m1 w1 vss sky130_fd_pr__res_high_po_0p35 l=657.9
xw1 w1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2

* trim bit 2
xc2a k1 ng c2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xc2b k2 ng c2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xrc2 c2 w2 vss sky130_fd_pr__res_high_po_0p35 l=1707.7
xg2a s1 in m2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xg2b s2 in m2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xrm2 m2 w2 vss sky130_fd_pr__res_high_po_0p35 l=328.5
xw2 w2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4

* trim bit 3
xc3a k1 ng c3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xc3b k2 ng c3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xrc3 c3 w3 vss sky130_fd_pr__res_high_po_0p35 l=853.4
xg3a s1 in m3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xg3b s2 in m3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xrm3 m3 w3 vss sky130_fd_pr__res_high_po_0p35 l=163.7
xw3 w3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8

* trim bit 4
xc4a k1 ng c4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xc4b k2 ng c4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xrc4 c4 w4 vss sky130_fd_pr__res_high_po_0p35 l=426.2
xg4a s1 in m4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xg4b s2 in m4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xrm4 m4 w4 vss sky130_fd_pr__res_high_po_0p35 l=81.4
xw4 w4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16

* schmitt pair and timing capacitor
xpa d1 d2 s1 s1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ body on its own source in an isolated p-well: no body effect on the threshold at 0.5 to 1.3 V
xpc d1 d2 s1 s1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb d2 d1 s2 s2 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpd d2 d1 s2 s2 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcap1 s1 s2 sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0  $ two halves, bottom plates on opposite sides
xcap2 s2 s1 sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0

* clamps
xca1 vdd vdd d1 d1 sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ body on d1 in an isolated p-well; a narrower clamp widens the swing and costs headroom at ss_cold
xcc1 vdd vdd d1 d1 sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
xca2 vdd vdd d2 d2 sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcc2 vdd vdd d2 d2 sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
xr1 d1 vdd vss sky130_fd_pr__res_high_po_0p35 l=238  $ pulls the off drain to vdd; lower values take current from the clamp at the low codes of ff_hot
xr2 d2 vdd vss sky130_fd_pr__res_high_po_0p35 l=238

* output comparator
xqt qt ib rqt vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40  $ on ib, not ng: its drain swings with the comparator and would kick the filtered gate
xrqt rqt vss vss sky130_fd_pr__res_high_po_0p35 l=340.8
xq1 qa d1 qt vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2 qb d2 qt vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq3 qa qa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4 qb qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq5 co qa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq6 qm qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq7 qm qm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq8 co qm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer
xi1n o1 co vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, to limit crowbar current on the slow comparator edge
xi1p o1 co vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n out o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2p out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* wire loads
cw1 s1 vss 3f
cw2 s2 vss 3f
cw3 d1 vss 3f
cw4 d2 vss 3f
cw5 co vss 2f
cw6 in vss 5f
cw7 ng vss 5f

.ends cco2
