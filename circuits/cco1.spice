.subckt cco1 vdd vss ib in t0 t1 t2 t3 t4 rst_n out

* centre-current reference
xmb ib ib ibm vss sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA, two in series, area for flicker noise
xmbs ibm ib vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate filter
* back-to-back diodes give a pole far below 100 Hz, so ib noise is not multiplied
* into the core. their well sits on ib so the filtered node sees no junction leak.
xfa ng ng ib ib sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb ib ib ng ib sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* power-up bypass, on while rst_n is low
* lvt and wide, because at ss_cold a plain pfet sees only 0.75 V of gate drive here.
* no nmos on the filtered node: its junction to the substrate would pull the gate down.
xfbyp ng rst_n ib ib sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* centre sinks, fixed part
xsfa s1 ng mfa vss sky130_fd_pr__nfet_01v8 w=19.24 l=20 ad=5.58 as=5.58 pd=39.06 ps=39.06  $ about 4.8 uA each side
xsfas mfa ng vss vss sky130_fd_pr__nfet_01v8 w=19.24 l=20 ad=5.58 as=5.58 pd=39.06 ps=39.06
xsfb s2 ng mfb vss sky130_fd_pr__nfet_01v8 w=19.24 l=20 ad=5.58 as=5.58 pd=39.06 ps=39.06
xsfbs mfb ng vss vss sky130_fd_pr__nfet_01v8 w=19.24 l=20 ad=5.58 as=5.58 pd=39.06 ps=39.06

* trim, binary, t4 the msb
xt0a k0a ng m0a vss sky130_fd_pr__nfet_01v8 w=1.28 l=20 ad=0.371 as=0.371 pd=3.14 ps=3.14  $ 0.25 uA each side per lsb, narrow bits widened for the narrow-width shift
xt0as m0a ng vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=20 ad=0.371 as=0.371 pd=3.14 ps=3.14
xt0b k0b ng m0b vss sky130_fd_pr__nfet_01v8 w=1.28 l=20 ad=0.371 as=0.371 pd=3.14 ps=3.14
xt0bs m0b ng vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=20 ad=0.371 as=0.371 pd=3.14 ps=3.14
xt1a k1a ng m1a vss sky130_fd_pr__nfet_01v8 w=2.21 l=20 ad=0.641 as=0.641 pd=5.0 ps=5.0
xt1as m1a ng vss vss sky130_fd_pr__nfet_01v8 w=2.21 l=20 ad=0.641 as=0.641 pd=5.0 ps=5.0
xt1b k1b ng m1b vss sky130_fd_pr__nfet_01v8 w=2.21 l=20 ad=0.641 as=0.641 pd=5.0 ps=5.0
xt1bs m1b ng vss vss sky130_fd_pr__nfet_01v8 w=2.21 l=20 ad=0.641 as=0.641 pd=5.0 ps=5.0
xt2a k2a ng m2a vss sky130_fd_pr__nfet_01v8 w=4.08 l=20 ad=1.183 as=1.183 pd=8.74 ps=8.74
xt2as m2a ng vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=20 ad=1.183 as=1.183 pd=8.74 ps=8.74
xt2b k2b ng m2b vss sky130_fd_pr__nfet_01v8 w=4.08 l=20 ad=1.183 as=1.183 pd=8.74 ps=8.74
xt2bs m2b ng vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=20 ad=1.183 as=1.183 pd=8.74 ps=8.74
xt3a k3a ng m3a vss sky130_fd_pr__nfet_01v8 w=7.68 l=20 ad=2.227 as=2.227 pd=15.94 ps=15.94
xt3as m3a ng vss vss sky130_fd_pr__nfet_01v8 w=7.68 l=20 ad=2.227 as=2.227 pd=15.94 ps=15.94
xt3b k3b ng m3b vss sky130_fd_pr__nfet_01v8 w=7.68 l=20 ad=2.227 as=2.227 pd=15.94 ps=15.94
xt3bs m3b ng vss vss sky130_fd_pr__nfet_01v8 w=7.68 l=20 ad=2.227 as=2.227 pd=15.94 ps=15.94
xt4a k4a ng m4a vss sky130_fd_pr__nfet_01v8 w=15.36 l=20 ad=4.454 as=4.454 pd=31.3 ps=31.3
xt4as m4a ng vss vss sky130_fd_pr__nfet_01v8 w=15.36 l=20 ad=4.454 as=4.454 pd=31.3 ps=31.3
xt4b k4b ng m4b vss sky130_fd_pr__nfet_01v8 w=15.36 l=20 ad=4.454 as=4.454 pd=31.3 ps=31.3
xt4bs m4b ng vss vss sky130_fd_pr__nfet_01v8 w=15.36 l=20 ad=4.454 as=4.454 pd=31.3 ps=31.3
xw0a s1 t0 k0a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw0b s2 t0 k0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw1a s1 t1 k1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw1b s2 t1 k1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw2a s1 t2 k2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw2b s2 t2 k2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw3a s1 t3 k3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw3b s2 t3 k3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw4a s1 t4 k4a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw4b s2 t4 k4b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* signal mirror, two units in, one to each side
* the long pmos pedestal keeps the in node above 0.45 V at zero signal current
xpp1 in vss pp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpp2 pp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi1 in in ri1 vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ vov kept low so in stays under 0.95 V at 8 uA, ss_cold
xmi2 in in ri2 vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmoa ma in roa vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmob mb in rob vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xri1 ri1 vss vss sky130_fd_pr__res_high_po_0p35 l=27
xri2 ri2 vss vss sky130_fd_pr__res_high_po_0p35 l=27
xroa roa vss vss sky130_fd_pr__res_high_po_0p35 l=27
xrob rob vss vss sky130_fd_pr__res_high_po_0p35 l=27
xmca s1 ib ma vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcb s2 ib mb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* schmitt pair and timing capacitor
xm1a d1 d2 s1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ weak inversion, two halves each for the common centroid
xm1c d1 d2 s1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1b d2 d1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1d d2 d1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap1 s1 s2 sky130_fd_pr__cap_mim_m3_1 w=8.58 l=8.58  $ two halves, bottom plates on opposite sides
xcap2 s2 s1 sky130_fd_pr__cap_mim_m3_1 w=8.58 l=8.58

* clamps
* nmos diodes from vdd in place of pmos diodes: half the corner spread of the
* swing, and in stronger inversion than the pair so that the balanced state is
* unstable at the highest core current.
xk1a vdd vdd d1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xk1c vdd vdd d1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xk2a vdd vdd d2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xk2c vdd vdd d2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr1 d1 vdd vss sky130_fd_pr__res_high_po_0p35 l=107  $ about 100 kohm, pulls the off drain to vdd
xr2 d2 vdd vss sky130_fd_pr__res_high_po_0p35 l=107

* output comparator
xq1 qa d1 qt vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2 qb d2 qt vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt qt ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA tail
xq3 qa qa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4 qb qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq5 co qa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the tail, so co slews fast enough at 33 MHz, ff_hot
xq6 qm qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq7 qm qm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq8 co qm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inverters, the first one long to limit crowbar current on slow edges
xi1n o1 co vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p o1 co vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n out o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2p out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* wire loads, mim bottom plates included
cw1 s1 vss 6f
cw2 s2 vss 6f
cw3 d1 vss 3f
cw4 d2 vss 3f
cw5 co vss 2f
cw6 in vss 5f
cw7 ng vss 5f
.ends cco1
