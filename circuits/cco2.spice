.subckt cco2 vdd vss ib in t0 t1 t2 t3 t4 bypass_n out

* centre reference
xrsh ib ir vss sky130_fd_pr__res_high_po_0p35 l=139.5  $ cascode gates on ib sit 70 mV above the diode
xref ir ir vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=19 nf=33 ad=4.785 as=4.785 pd=52.14 ps=52.14  $ 33 units of 15 nA; undegenerated, deep in weak inversion

* gate filter
* back-to-back diodes put the pole far below 100 Hz, so ib noise stays out of the core.
* their well sits on ir so the filtered node sees no junction leak.
xfa ng ng ir ir sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb ir ir ng ir sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* power-up bypass, on while bypass_n is low
xfbyp ng bypass_n ir ir sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* signal mirror input
xmin in in rmin vss sky130_fd_pr__nfet_01v8 w=63 l=4 nf=63 ad=18.27 as=18.27 pd=162.5 ps=162.5  $ 63 fingers against 76 at code 16, gain 1.21
xrmin rmin vss vss sky130_fd_pr__res_high_po_0p69 l=46.8  $ 0.1 V at the 4.5 uA calibration mean

* cascodes
xka s1 ib k1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ on ib, not ng, so neither the core's swing nor a trim step kicks the filtered gate
xkb s2 ib k2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fixed part
xcfa k1 ng vss vss sky130_fd_pr__nfet_01v8 w=11 l=19 nf=22 ad=3.19 as=3.19 pd=34.76 ps=34.76  $ 22 units a side: the corner spread of cco2 (2.0 between ss_cold and ff_hot) needs the wider reach
xcfb k2 ng vss vss sky130_fd_pr__nfet_01v8 w=11 l=19 nf=22 ad=3.19 as=3.19 pd=34.76 ps=34.76
xgfa s1 in mf vss sky130_fd_pr__nfet_01v8 w=22 l=4 nf=22 ad=6.38 as=6.38 pd=56.76 ps=56.76
xgfb s2 in mf vss sky130_fd_pr__nfet_01v8 w=22 l=4 nf=22 ad=6.38 as=6.38 pd=56.76 ps=56.76
xrmf mf vss vss sky130_fd_pr__res_high_po_0p69 l=67.6

* trim bit 0
xc0a k1 ng w0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=19 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc0b k2 ng w0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=19 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg0a s1 in m0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg0b s2 in m0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrm0 m0 w0 vss sky130_fd_pr__res_high_po_0p35 l=714.2  $ every bit's resistors sized with the kit model's effective width, or the narrow ones run weak
xw0 w0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ at the foot of the resistors, so an open bit keeps its junctions on the timing node

* trim bit 1
xc1a k1 ng w1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
xc1b k2 ng w1 vss sky130_fd_pr__nfet_01v8 w=1 l=19 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
xg1a s1 in m1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xg1b s2 in m1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrm1 m1 w1 vss sky130_fd_pr__res_high_po_0p35 l=356.6
xw1 w1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2

* trim bit 2
xc2a k1 ng w2 vss sky130_fd_pr__nfet_01v8 w=2 l=19 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
xc2b k2 ng w2 vss sky130_fd_pr__nfet_01v8 w=2 l=19 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
xg2a s1 in m2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xg2b s2 in m2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xrm2 m2 w2 vss sky130_fd_pr__res_high_po_0p35 l=177.8
xw2 w2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4

* trim bit 3
xc3a k1 ng w3 vss sky130_fd_pr__nfet_01v8 w=4 l=19 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64
xc3b k2 ng w3 vss sky130_fd_pr__nfet_01v8 w=4 l=19 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64
xg3a s1 in m3 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xg3b s2 in m3 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xrm3 m3 w3 vss sky130_fd_pr__res_high_po_0p35 l=88.4
xw3 w3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8

* trim bit 4
xc4a k1 ng w4 vss sky130_fd_pr__nfet_01v8 w=8 l=19 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28
xc4b k2 ng w4 vss sky130_fd_pr__nfet_01v8 w=8 l=19 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28
xg4a s1 in m4 vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28
xg4b s2 in m4 vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28
xrm4 m4 w4 vss sky130_fd_pr__res_high_po_0p35 l=43.7
xw4 w4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16

* schmitt pair and timing capacitor
xpa d1 d2 s1 s1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ body on its own source in an isolated p-well
xpc d1 d2 s1 s1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb d2 d1 s2 s2 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpd d2 d1 s2 s2 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcap1 s1 s2 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1  $ two halves, bottom plates on opposite sides; centred between the slow and fast corners' reach
xcap2 s2 s1 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1

* clamps
xca1 vdd vdd d1 d1 sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ body on d1 in an isolated p-well
xcc1 vdd vdd d1 d1 sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
xca2 vdd vdd d2 d2 sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcc2 vdd vdd d2 d2 sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
xr1 d1 vdd vss sky130_fd_pr__res_high_po_0p35 l=952  $ weak, for start-up only: it keeps the balanced state unstable without taking much of the clamp current
xr2 d2 vdd vss sky130_fd_pr__res_high_po_0p35 l=952

* pull-ups
* cross-coupled, so only the off drain is pulled up and the on drain's clamp carries nearly all of the core current.
* a resistor pull-up took up to 60% of it at ff_hot, and the clamp voltage then moved with the current.
xpu1 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ scaled from cco1 with the clamp
xpu2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78

* output comparator
* the tail is a fixed part plus a copy of the in current, so the comparator's slew follows the core's frequency.
* 0.5 uA alone slews co too slowly above about 20 MHz, and the core reaches 47 MHz at code 31 and 8 uA (ff_hot).
xqt qt ir vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=19 nf=33 ad=4.785 as=4.785 pd=52.14 ps=52.14  $ 0.5 uA on ir, not ng, because its drain swings with the comparator
xqs qt in rqs vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ 8 of the in diode's 63 fingers: 1 uA at 8 uA into in
xrqs rqs vss vss sky130_fd_pr__res_high_po_0p69 l=368.6  $ 63/8 of the diode's resistor, for the same 0.1 V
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
