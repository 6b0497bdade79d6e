.subckt cco1 vdd vss ib in t0 t1 t2 t3 t4 bypass_n out

* centre reference
xrsh ib ir vss sky130_fd_pr__res_high_po_0p69 l=147.3  $ nb sits 70 mV above the diode, which keeps the sinks saturated at ss_cold
xref ir ir rref vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9  $ five 200 nA units, the unit of every centre leg
xrref rref vss vss sky130_fd_pr__res_high_po_0p69 l=210.9  $ 0.1 V, the degeneration of every centre unit

* gate filter
* back-to-back diodes put the pole far below 100 Hz, so the reference's noise stays out of the core.
* their well sits on ir so the filtered node sees no junction leak.
xfa ng ng ir ir sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb ir ir ng ir sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcng vss ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 6.8 pF, so the core's switching coupled onto ng is too small for the diodes to rectify

* power-up bypass, on while bypass_n is low
xfbyp ng bypass_n ir ir sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate filter
* the cascode gates get their own filter from ib, released with bypass_n, because the
* sinks' low output resistance at 0.1 V lets noise on the cascode gate into their current.
xkfa nb nb ib ib sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkfb ib ib nb ib sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkbyp nb bypass_n ib ib sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkhold nb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF holds nb against the charge that the core's swing couples through the cascodes

* signal mirror input
xmin in in rmin vss sky130_fd_pr__nfet_01v8 w=73 l=4 nf=73 ad=21.17 as=21.17 pd=188.3 ps=188.3  $ 73 fingers against 80 at code 16, gain 1.10; l=4 keeps the input time constant near 95 ns
xrmin rmin vss vss sky130_fd_pr__res_high_po_0p69 l=52.8  $ about 0.1 V at the 4 uA calibration mean

* cascodes
xka s1 nb k1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  $ on nb, not ng, so neither the core's swing nor a trim step kicks the sinks' gate
xkb s2 nb k2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64

* fixed part
xcfa k1 ng cf vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=24 ad=13.92 as=13.92 pd=109.9 ps=109.9  $ 24 units a side against 16 for bit 4, so a step is 1/40 of the code-16 current
xcfb k2 ng cf vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=24 ad=13.92 as=13.92 pd=109.9 ps=109.9
xrcf cf vss vss sky130_fd_pr__res_high_po_1p41 l=44.0
xgfa s1 in mf vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=24 ad=6.96 as=6.96 pd=61.92 ps=61.92  $ the signal mirror's fixed part, 24 fingers a side like the centre
xgfb s2 in mf vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=24 ad=6.96 as=6.96 pd=61.92 ps=61.92
xrmf mf vss vss sky130_fd_pr__res_high_po_0p69 l=80.9

* trim bit 0
xc0a k1 ng c0 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc0b k2 ng c0 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc0 c0 w0 vss sky130_fd_pr__res_high_po_0p35 l=249.9  $ every bit's resistors sized with the kit model's effective width, or the narrow ones run weak
xg0a s1 in m0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg0b s2 in m0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrm0 m0 w0 vss sky130_fd_pr__res_high_po_0p35 l=931.1
xw0 w0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ at the foot of the resistors, so an open bit keeps its junctions on the timing node

* trim bit 1
xc1a k1 ng c1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xc1b k2 ng c1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xrc1 c1 w1 vss sky130_fd_pr__res_high_po_0p35 l=124.5
xg1a s1 in m1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xg1b s2 in m1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrm1 m1 w1 vss sky130_fd_pr__res_high_po_0p35 l=465.1
xw1 w1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2

* trim bit 2
xc2a k1 ng c2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xc2b k2 ng c2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xrc2 c2 w2 vss sky130_fd_pr__res_high_po_0p35 l=61.8
xg2a s1 in m2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xg2b s2 in m2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xrm2 m2 w2 vss sky130_fd_pr__res_high_po_0p35 l=232.0
xw2 w2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4

* trim bit 3
xc3a k1 ng c3 vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xc3b k2 ng c3 vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xrc3 c3 w3 vss sky130_fd_pr__res_high_po_0p35 l=30.4
xg3a s1 in m3 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xg3b s2 in m3 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xrm3 m3 w3 vss sky130_fd_pr__res_high_po_0p35 l=115.5
xw3 w3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8

* trim bit 4
xc4a k1 ng c4 vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xc4b k2 ng c4 vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xrc4 c4 w4 vss sky130_fd_pr__res_high_po_0p35 l=14.7
xg4a s1 in m4 vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28
xg4b s2 in m4 vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28
xrm4 m4 w4 vss sky130_fd_pr__res_high_po_0p35 l=57.3
xw4 w4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16

* schmitt pair and timing capacitor
xpa d1 d2 s1 s1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ body on its own source in an isolated p-well
xpc d1 d2 s1 s1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb d2 d1 s2 s2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd d2 d1 s2 s2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap1 s1 s2 sky130_fd_pr__cap_mim_m3_1 w=8.06 l=8.06  $ two halves, bottom plates on opposite sides; code 16 lands about 5% above 16.384 MHz at tt
xcap2 s2 s1 sky130_fd_pr__cap_mim_m3_1 w=8.06 l=8.06

* clamps
xca1 vdd vdd d1 d1 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ body on d1 in an isolated p-well
xcc1 vdd vdd d1 d1 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xca2 vdd vdd d2 d2 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc2 vdd vdd d2 d2 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 d1 vdd vss sky130_fd_pr__res_high_po_0p35 l=384  $ weak, for start-up only: it keeps the balanced state unstable without taking much of the clamp current
xr2 d2 vdd vss sky130_fd_pr__res_high_po_0p35 l=384

* pull-ups
* cross-coupled, so only the off drain is pulled up and the on drain's clamp carries nearly all of the core current.
* a resistor pull-up took up to 60% of it at ff_hot, and the clamp voltage then moved with the current.
xpu1 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ between w=4, which latched at ff_hot, and l=0.5, whose off drain no longer recovered at ss_cold
xpu2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output comparator
xqt qt ir rqt vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9  $ on ir, not ng, because its drain swings with the comparator
xrqt rqt vss vss sky130_fd_pr__res_high_po_0p69 l=210.9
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
cw1 s1 vss 6f
cw2 s2 vss 6f
cw3 d1 vss 3f
cw4 d2 vss 3f
cw5 co vss 2f
cw6 in vss 5f
cw7 ng vss 5f
cw8 nb vss 30f

.ends cco1
