.subckt bias vdd vss iref icco1 icco2 igmn idac igmp

* nmos input, cascode gate from the shift resistor
xrin_shift0 iref rin_shift_1 vss sky130_fd_pr__res_high_po_0p35 l=29.18  $ 0.12 v, the vds of every nmos below
xrin_shift1 rin_shift_1 rin_shift_2 vss sky130_fd_pr__res_high_po_0p35 l=29.18
xrin_shift2 rin_shift_2 rin_shift_3 vss sky130_fd_pr__res_high_po_0p35 l=29.18
xrin_shift3 rin_shift_3 ngate vss sky130_fd_pr__res_high_po_0p35 l=29.18
xnin_cas ngate iref nin_mid vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnin nin_mid ngate nin_src vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ two 0.5 ua units
xrnin0 nin_src rnin_1 vss sky130_fd_pr__res_high_po_0p35 l=49.28  $ 0.15 v
xrnin1 rnin_1 rnin_2 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrnin2 rnin_2 vss vss sky130_fd_pr__res_high_po_0p35 l=49.28

* nmos legs, 0.5 ua each
xnpfeed_cas pgate_low iref npfeed_mid vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpfeed npfeed_mid ngate npfeed_src vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnpfeed0 npfeed_src rnpfeed_1 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrnpfeed1 rnpfeed_1 rnpfeed_2 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrnpfeed2 rnpfeed_2 rnpfeed_3 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrnpfeed3 rnpfeed_3 rnpfeed_4 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrnpfeed4 rnpfeed_4 rnpfeed_5 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrnpfeed5 rnpfeed_5 vss vss sky130_fd_pr__res_high_po_0p35 l=49.28
xndac_cas idac iref ndac_mid vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xndac ndac_mid ngate ndac_src vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2  $ 1 uA settles the dac's 20 pF of gates 4 us before the bypass opens at ss_cold
xrndac0 ndac_src rndac_1 vss sky130_fd_pr__res_high_po_0p35 l=24.19
xrndac1 rndac_1 rndac_2 vss sky130_fd_pr__res_high_po_0p35 l=24.19
xrndac2 rndac_2 rndac_3 vss sky130_fd_pr__res_high_po_0p35 l=24.19
xrndac3 rndac_3 rndac_4 vss sky130_fd_pr__res_high_po_0p35 l=24.19
xrndac4 rndac_4 rndac_5 vss sky130_fd_pr__res_high_po_0p35 l=24.19
xrndac5 rndac_5 vss vss sky130_fd_pr__res_high_po_0p35 l=24.19
xngmp_cas igmp iref ngmp_mid vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xngmp ngmp_mid ngate ngmp_src vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrngmp0 ngmp_src rngmp_1 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrngmp1 rngmp_1 rngmp_2 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrngmp2 rngmp_2 rngmp_3 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrngmp3 rngmp_3 rngmp_4 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrngmp4 rngmp_4 rngmp_5 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrngmp5 rngmp_5 vss vss sky130_fd_pr__res_high_po_0p35 l=49.28

* pmos input fed by the first leg
xrpin0 vdd rpin_1 vss sky130_fd_pr__res_high_po_0p35 l=49.28  $ 0.15 v
xrpin1 rpin_1 rpin_2 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrpin2 rpin_2 rpin_3 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrpin3 rpin_3 rpin_4 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrpin4 rpin_4 rpin_5 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrpin5 rpin_5 pin_src vss sky130_fd_pr__res_high_po_0p35 l=49.28
xpin pin_mid pgate pin_src vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt keeps pgate_low above the leg's 0.4 v at ss_cold
xpin_cas pgate pgate_low pin_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpin_shift0 pgate rpin_shift_1 vss sky130_fd_pr__res_high_po_0p35 l=59.33  $ 0.12 v
xrpin_shift1 rpin_shift_1 rpin_shift_2 vss sky130_fd_pr__res_high_po_0p35 l=59.33
xrpin_shift2 rpin_shift_2 rpin_shift_3 vss sky130_fd_pr__res_high_po_0p35 l=59.33
xrpin_shift3 rpin_shift_3 pgate_low vss sky130_fd_pr__res_high_po_0p35 l=59.33

* pmos legs
xrpcco10 vdd rpcco1_1 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrpcco11 rpcco1_1 rpcco1_2 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrpcco12 rpcco1_2 pcco1_src vss sky130_fd_pr__res_high_po_0p35 l=49.28
xpcco1 pcco1_mid pgate pcco1_src vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ own leg; noise set by its resistor
xpcco1_cas icco1 pgate_low pcco1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpcco20 vdd rpcco2_1 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrpcco21 rpcco2_1 rpcco2_2 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrpcco22 rpcco2_2 rpcco2_3 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrpcco23 rpcco2_3 rpcco2_4 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrpcco24 rpcco2_4 rpcco2_5 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrpcco25 rpcco2_5 pcco2_src vss sky130_fd_pr__res_high_po_0p35 l=49.28
xpcco2 pcco2_mid pgate pcco2_src vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcco2_cas icco2 pgate_low pcco2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpgmn0 vdd rpgmn_1 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrpgmn1 rpgmn_1 rpgmn_2 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrpgmn2 rpgmn_2 rpgmn_3 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrpgmn3 rpgmn_3 rpgmn_4 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrpgmn4 rpgmn_4 rpgmn_5 vss sky130_fd_pr__res_high_po_0p35 l=49.28
xrpgmn5 rpgmn_5 pgmn_src vss sky130_fd_pr__res_high_po_0p35 l=49.28
xpgmn pgmn_mid pgate pgmn_src vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgmn_cas igmn pgate_low pgmn_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
cw_ngate ngate vss 20f
cw_iref iref vss 20f
cw_pgate pgate vss 20f
cw_pgate_low pgate_low vss 20f
.ends bias
