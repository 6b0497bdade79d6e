.subckt dac vdd vss ib en0 en1 en2 en3 cpl bypass_n out1 out2

* reference, 2 uA out of ib
* every leg is built of the same w=1.5 l=18 unit at 1/6 uA, vov about 0.25 V
xra ra ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=12  $ twelve units
xrac ga ib ra vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrab ga ib vss sky130_fd_pr__res_high_po_0p35 l=107  $ about 100 kohm, cascode gates 0.2 V below ga

* gate filter for the cco1 side, pole far below 100 Hz
xfa gf gf ga ga sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb ga ga gf ga sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfbyp gf bypass_n ga ga sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ power-up bypass, on while bypass_n is low

* unit 0
xin0 eb0 en0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip0 eb0 en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs0a a0a gf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=9  $ 1.5 uA
xc0a b0a ib a0a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xo0a out1 eb0 b0a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd0a dump1 en0 b0a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0b a0b ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4  $ 0.667 uA
xc0b b0b ib a0b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo0b out2 eb0 b0b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0b dump2 en0 b0b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 1
xin1 eb1 en1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip1 eb1 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs1a a1a gf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=9
xc1a b1a ib a1a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xo1a out1 eb1 b1a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd1a dump1 en1 b1a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1b a1b ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4
xc1b b1b ib a1b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1b out2 eb1 b1b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1b dump2 en1 b1b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 2
xin2 eb2 en2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip2 eb2 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs2a a2a gf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=9
xc2a b2a ib a2a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xo2a out1 eb2 b2a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2a dump1 en2 b2a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2b a2b ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4
xc2b b2b ib a2b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2b out2 eb2 b2b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2b dump2 en2 b2b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 3
xin3 eb3 en3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip3 eb3 en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs3a a3a gf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=9
xc3a b3a ib a3a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xo3a out1 eb3 b3a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3a dump1 en3 b3a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3b a3b ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4
xc3b b3b ib a3b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo3b out2 eb3 b3b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3b dump2 en3 b3b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* coupling leg
xinc cb cpl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipc cb cpl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xscp acp ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=14  $ 2.33 uA
xccp bcp ib acp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xocp out2 cb bcp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcp dump2 cpl bcp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* standing currents, so each cco's signal mirror conducts at every code
xst1 ast1 gf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=6  $ 1 uA into cco1
xct1 out1 ib ast1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xst2 ast2 ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=12  $ 2 uA into cco2
xct2 out2 ib ast2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dumps, diodes like the cco input mirrors so a switched leg sees the same node
xdu1 dump1 dump1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdu2 dump2 dump2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire loads
cw1 gf vss 5f
cw2 dump1 vss 5f
cw3 dump2 vss 5f
cw4 out1 vss 10f
cw5 out2 vss 10f
.ends dac
