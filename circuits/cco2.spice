.subckt cco2 vdd vss ib in t0 t1 t2 t3 t4 rst_n icopy out

* centre-current reference
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 0.5 uA, 0.2 uA per um at l=20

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
xsfa s1 ng vss vss sky130_fd_pr__nfet_01v8 w=4.98 l=20 ad=1.444 as=1.444 pd=10.54 ps=10.54  $ about 0.97 uA each side
xsfb s2 ng vss vss sky130_fd_pr__nfet_01v8 w=4.98 l=20 ad=1.444 as=1.444 pd=10.54 ps=10.54

* trim, binary, t4 the msb
xt0a k0a ng vss vss sky130_fd_pr__nfet_01v8 w=0.61 l=20 ad=0.177 as=0.177 pd=1.8 ps=1.8  $ lsb on one side only, narrow bits widened for the narrow-width shift
xt1a k1a ng vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xt1b k1b ng vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xt2a k2a ng vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2b k2b ng vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3a k3a ng vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3b k3b ng vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4a k4a ng vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=20 ad=1.087 as=1.087 pd=8.08 ps=8.08
xt4b k4b ng vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=20 ad=1.087 as=1.087 pd=8.08 ps=8.08
xw0a s1 t0 k0a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw1a s1 t1 k1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw1b s2 t1 k1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw2a s1 t2 k2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw2b s2 t2 k2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw3a s1 t3 k3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw3b s2 t3 k3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw4a s1 t4 k4a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw4b s2 t4 k4b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* icopy, replica of the trimmed centre current
xef icopy ng vss vss sky130_fd_pr__nfet_01v8 w=2.84 l=20 ad=0.824 as=0.824 pd=6.26 ps=6.26  $ centre current over 3.5, 1.0 uA at code 16
xe0a h0 ng g0a vss sky130_fd_pr__nfet_01v8 w=0.61 l=17.5 ad=0.177 as=0.177 pd=1.8 ps=1.8  $ four in series, the lsb copy is too small for one device
xe0b g0a ng g0b vss sky130_fd_pr__nfet_01v8 w=0.61 l=17.5 ad=0.177 as=0.177 pd=1.8 ps=1.8
xe0c g0b ng g0c vss sky130_fd_pr__nfet_01v8 w=0.61 l=17.5 ad=0.177 as=0.177 pd=1.8 ps=1.8
xe0d g0c ng vss vss sky130_fd_pr__nfet_01v8 w=0.61 l=17.5 ad=0.177 as=0.177 pd=1.8 ps=1.8
xy0 icopy t0 h0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe1a h1 ng g1a vss sky130_fd_pr__nfet_01v8 w=0.6 l=17.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xe1b g1a ng vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=17.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xy1 icopy t1 h1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe2 h2 ng vss vss sky130_fd_pr__nfet_01v8 w=0.57 l=20 ad=0.165 as=0.165 pd=1.72 ps=1.72
xy2 icopy t2 h2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe3 h3 ng vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=20 ad=0.333 as=0.333 pd=2.88 ps=2.88
xy3 icopy t3 h3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe4 h4 ng vss vss sky130_fd_pr__nfet_01v8 w=2.15 l=20 ad=0.623 as=0.623 pd=4.88 ps=4.88
xy4 icopy t4 h4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* signal mirror, two units in, one to each side
* the long pmos pedestal keeps the in node above 0.45 V at zero signal current
xpp1 in vss pp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpp2 pp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi1 in in ri1 vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same density as cco1 for the 0 to 6 uA range
xmi2 in in ri2 vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmoa ma in roa vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmob mb in rob vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xri1 ri1 vss vss sky130_fd_pr__res_high_po_0p35 l=36
xri2 ri2 vss vss sky130_fd_pr__res_high_po_0p35 l=36
xroa roa vss vss sky130_fd_pr__res_high_po_0p35 l=36
xrob rob vss vss sky130_fd_pr__res_high_po_0p35 l=36
xmca s1 ib ma vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmcb s2 ib mb vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* schmitt pair and timing capacitor
xm1a d1 d2 s1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ weak inversion
xm1c d1 d2 s1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1b d2 d1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1d d2 d1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcap1 s1 s2 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55  $ two halves, bottom plates on opposite sides
xcap2 s2 s1 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55

* clamps
* nmos diodes from vdd in place of pmos diodes: half the corner spread of the
* swing, and in stronger inversion than the pair so that the balanced state is
* unstable at the highest core current.
xk1a vdd vdd d1 vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38
xk1c vdd vdd d1 vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38
xk2a vdd vdd d2 vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38
xk2c vdd vdd d2 vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38
xr1 d1 vdd vss sky130_fd_pr__res_high_po_0p35 l=357  $ about 330 kohm
xr2 d2 vdd vss sky130_fd_pr__res_high_po_0p35 l=357

* output comparator
xq1 qa d1 qt vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2 qb d2 qt vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt qt ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 1 uA tail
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
cw1 s1 vss 3f
cw2 s2 vss 3f
cw3 d1 vss 3f
cw4 d2 vss 3f
cw5 co vss 2f
cw6 in vss 5f
cw7 ng vss 5f
.ends cco2
