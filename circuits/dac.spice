.subckt dac vdd vss ib en0 en1 en2 en3 cpl bypass_n out1 out2

* reference, 1 uA out of ib
* every leg is built of the same w=1.5 l=18 unit at 1/6 uA, vov about 0.25 V
xra ra ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=6  $ six units
xrac ga ib ra vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrab ga ib vss sky130_fd_pr__res_high_po_0p35 l=214.9  $ about 200 kohm, cascode gates 0.2 V below ga

* gate filter for the cco1 side, pole far below 100 Hz
xfa gf gf ga ga sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb ga ga gf ga sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfbyp gf bypass_n ga ga sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ power-up bypass, on while bypass_n is low; small, so its release kicks gf less

* unit 0
xin0 en0_n en0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip0 en0_n en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs0a a0a gf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=9  $ 1.5 uA
xc0a b0a ib a0a vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ narrow, to keep the switched node small
xo0a out1 en0_n b0a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd0a d0a en0 b0a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* each leg has its own dump, so the dump level does not move with the code
xu0a d0a d0a r0a vss sky130_fd_pr__nfet_01v8 w=36 l=4 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32  $ cco1 input's density at 3 uA, so the dump sits near the in pin's level
xr0a r0a vss vss sky130_fd_pr__res_high_po_0p69 l=105.6  $ twice the input's degeneration at half its current
xs0b a0b ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4  $ 0.667 uA
xc0b b0b ib a0b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ narrow like the cco1 leg's
xo0b out2 en0_n b0b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0b d0b en0 b0b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu0b d0b d0b r0b vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ cco2 input's density at 3.5 uA
xr0b r0b vss vss sky130_fd_pr__res_high_po_0p69 l=245.7  $ the input's degeneration scaled to that density

* unit 1
xin1 en1_n en1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip1 en1_n en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs1a a1a gf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=9
xc1a b1a ib a1a vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xo1a out1 en1_n b1a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd1a d1a en1 b1a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xu1a d1a d1a r1a vss sky130_fd_pr__nfet_01v8 w=36 l=4 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
xr1a r1a vss vss sky130_fd_pr__res_high_po_0p69 l=105.6
xs1b a1b ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4
xc1b b1b ib a1b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1b out2 en1_n b1b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1b d1b en1 b1b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1b d1b d1b r1b vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xr1b r1b vss vss sky130_fd_pr__res_high_po_0p69 l=245.7

* unit 2
xin2 en2_n en2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip2 en2_n en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs2a a2a gf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=9
xc2a b2a ib a2a vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xo2a out1 en2_n b2a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2a d2a en2 b2a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xu2a d2a d2a r2a vss sky130_fd_pr__nfet_01v8 w=36 l=4 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
xr2a r2a vss vss sky130_fd_pr__res_high_po_0p69 l=105.6
xs2b a2b ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4
xc2b b2b ib a2b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2b out2 en2_n b2b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2b d2b en2 b2b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2b d2b d2b r2b vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xr2b r2b vss vss sky130_fd_pr__res_high_po_0p69 l=245.7

* unit 3
xin3 en3_n en3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip3 en3_n en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs3a a3a gf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=9
xc3a b3a ib a3a vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xo3a out1 en3_n b3a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3a d3a en3 b3a vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xu3a d3a d3a r3a vss sky130_fd_pr__nfet_01v8 w=36 l=4 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
xr3a r3a vss vss sky130_fd_pr__res_high_po_0p69 l=105.6
xs3b a3b ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4
xc3b b3b ib a3b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo3b out2 en3_n b3b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3b d3b en3 b3b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3b d3b d3b r3b vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xr3b r3b vss vss sky130_fd_pr__res_high_po_0p69 l=245.7

* coupling leg
xinc cb cpl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipc cb cpl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xscp acp ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=14  $ 2.33 uA
xccp bcp ib acp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xocp out2 cb bcp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcp dcp cpl bcp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* standing currents, so each cco's signal mirror conducts at every code
xst1 ast1 gf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=6  $ 1 uA into cco1
xct1 out1 ib ast1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xst2 ast2 ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=12  $ 2 uA into cco2
xct2 out2 ib ast2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dump of the coupling leg
xucp dcp dcp vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire loads
cw1 gf vss 5f
cw3 dcp vss 5f
cw4 out1 vss 10f
cw5 out2 vss 10f
cwd0 d0a vss 2f
cwe0 d0b vss 2f
cwd1 d1a vss 2f
cwe1 d1b vss 2f
cwd2 d2a vss 2f
cwe2 d2b vss 2f
cwd3 d3a vss 2f
cwe3 d3b vss 2f
.ends dac
