.subckt gm vdd vss ibp ibn inp inn cal out1 out2

* bias replicas on ibp and ibn
xrtrep0 vdd rtrep_1 vss sky130_fd_pr__res_high_po_0p35 l=52.17  $ 22 times the tail resistor
xrtrep1 rtrep_1 rtrep_2 vss sky130_fd_pr__res_high_po_0p35 l=52.17
xrtrep2 rtrep_2 rtrep_3 vss sky130_fd_pr__res_high_po_0p35 l=52.17
xrtrep3 rtrep_3 tail_rep vss sky130_fd_pr__res_high_po_0p35 l=52.17
xpdiode ibp ibp tail_rep vdd sky130_fd_pr__pfet_01v8_lvt w=45.45 l=8 ad=13.18 as=13.18 pd=91.48 ps=91.48  $ tail replica at 0.5 ua
xndiode ibn ibn sink_rep vss sky130_fd_pr__nfet_01v8 w=33.33 l=8 ad=9.67 as=9.67 pd=67.24 ps=67.24  $ sink replica at 0.5 ua
xrnrep0 sink_rep rnrep_1 vss sky130_fd_pr__res_high_po_0p35 l=49.49
xrnrep1 rnrep_1 rnrep_2 vss sky130_fd_pr__res_high_po_0p35 l=49.49
xrnrep2 rnrep_2 rnrep_3 vss sky130_fd_pr__res_high_po_0p35 l=49.49
xrnrep3 rnrep_3 vss vss sky130_fd_pr__res_high_po_0p35 l=49.49

* input short switches
xinvn calb cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspn inp vdd gate_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always on, matches the inn switch
xspp inp vss gate_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnn inn calb gate_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnp inn cal gate_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsshn gate_p cal gate_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsshp gate_p calb gate_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tails and pair
xrtp0 vdd tail_p vss sky130_fd_pr__res_high_po_0p35 l=8.68  $ 0.1 v, all the tail can spare at 0.7 v in and ss_cold
xtp src_p ibp tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=8 ad=290 as=290 pd=2000.58 ps=2000.58  $ 11 ua, weak inversion; long and wide for a flat output conductance
xip fold_p gate_p src_p src_p sky130_fd_pr__pfet_01v8_lvt w=1000 l=5 ad=290 as=290 pd=2000.58 ps=2000.58  $ own well; l=5 keeps the drain effect down at ff_hot
xrtn0 vdd tail_n vss sky130_fd_pr__res_high_po_0p35 l=8.68
xtn src_n ibp tail_n vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=8 ad=290 as=290 pd=2000.58 ps=2000.58
xin fold_n gate_n src_n src_n sky130_fd_pr__pfet_01v8_lvt w=1000 l=5 ad=290 as=290 pd=2000.58 ps=2000.58
xrdeg0 src_p rdeg_1 vss sky130_fd_pr__res_high_po_0p35 l=54.28  $ pair transconductance 5.7 us, 2 k1 of it reaches out1
xrdeg1 rdeg_1 rdeg_2 vss sky130_fd_pr__res_high_po_0p35 l=54.28
xrdeg2 rdeg_2 src_n vss sky130_fd_pr__res_high_po_0p35 l=54.28

* sinks and regulated fold cascodes
* each fold node is held by a small common-source amplifier on its cascode gate, so the
* fold voltage no longer swings with the log of the cascode current and the sink and pair
* output conductances see no signal
xkp fold_p ibn sink_p vss sky130_fd_pr__nfet_01v8 w=1000 l=8 ad=290 as=290 pd=2000.58 ps=2000.58  $ 15 ua; wide for a low vdsat at ff_hot
xrkp0 sink_p vss vss sky130_fd_pr__res_high_po_0p35 l=5.75
xcp diode_p cascode_gate_p fold_p vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xap cascode_gate_p fold_p vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ its vgs sets the fold level, 0.2 v at ff_hot to 0.4 v at ss_cold
xrlp0 vdd rlp_1 vss sky130_fd_pr__res_high_po_0p35 l=58.08
xrlp1 rlp_1 rlp_2 vss sky130_fd_pr__res_high_po_0p35 l=58.08
xrlp2 rlp_2 rlp_3 vss sky130_fd_pr__res_high_po_0p35 l=58.08
xrlp3 rlp_3 rlp_4 vss sky130_fd_pr__res_high_po_0p35 l=58.08
xrlp4 rlp_4 rlp_5 vss sky130_fd_pr__res_high_po_0p35 l=58.08
xrlp5 rlp_5 load_src_p vss sky130_fd_pr__res_high_po_0p35 l=58.08
xlp cascode_gate_p ibp load_src_p vdd sky130_fd_pr__pfet_01v8_lvt w=27.27 l=8 ad=7.91 as=7.91 pd=55.12 ps=55.12  $ 0.3 ua from the tail bias
xccp cascode_gate_p vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ loop compensation
xkn fold_n ibn sink_n vss sky130_fd_pr__nfet_01v8 w=1000 l=8 ad=290 as=290 pd=2000.58 ps=2000.58
xrkn0 sink_n vss vss sky130_fd_pr__res_high_po_0p35 l=5.75
xcn diode_n cascode_gate_n fold_n vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xan cascode_gate_n fold_n vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xrln0 vdd rln_1 vss sky130_fd_pr__res_high_po_0p35 l=58.08
xrln1 rln_1 rln_2 vss sky130_fd_pr__res_high_po_0p35 l=58.08
xrln2 rln_2 rln_3 vss sky130_fd_pr__res_high_po_0p35 l=58.08
xrln3 rln_3 rln_4 vss sky130_fd_pr__res_high_po_0p35 l=58.08
xrln4 rln_4 rln_5 vss sky130_fd_pr__res_high_po_0p35 l=58.08
xrln5 rln_5 load_src_n vss sky130_fd_pr__res_high_po_0p35 l=58.08
xln cascode_gate_n ibp load_src_n vdd sky130_fd_pr__pfet_01v8_lvt w=27.27 l=8 ad=7.91 as=7.91 pd=55.12 ps=55.12
xccn cascode_gate_n vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* pmos diodes, 57 units each
xrdp0 vdd diode_src_p vss sky130_fd_pr__res_high_po_0p35 l=39.29  $ 0.15 v
xdp diode_p diode_p diode_src_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=57  $ 3.8 ua
xrdn0 vdd diode_src_n vss sky130_fd_pr__res_high_po_0p35 l=39.29
xdn diode_n diode_n diode_src_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=57

* self-cascoded copies, k1 = 24/57 (out1) and k2 = 13/57 (out2)
* the short cascode shares the copy's gate, so the copy sits at a fixed vsd set by the
* difference of the two vsg and its ratio does not move with the degeneration drop
xra1o0 vdd ra1o_1 vss sky130_fd_pr__res_high_po_0p35 l=46.84
xra1o1 ra1o_1 copy_src1o vss sky130_fd_pr__res_high_po_0p35 l=46.84
xa1o copy_cas1o diode_n copy_src1o vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=24  $ to out1
xb1o out1 diode_n copy_cas1o vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=24
xra1f0 vdd ra1f_1 vss sky130_fd_pr__res_high_po_0p35 l=46.84
xra1f1 ra1f_1 copy_src1f vss sky130_fd_pr__res_high_po_0p35 l=46.84
xa1f copy_cas1f diode_p copy_src1f vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=24  $ into the out1 flip
xb1f flip1 diode_p copy_cas1f vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=24
xra2o0 vdd ra2o_1 vss sky130_fd_pr__res_high_po_0p35 l=57.86
xra2o1 ra2o_1 ra2o_2 vss sky130_fd_pr__res_high_po_0p35 l=57.86
xra2o2 ra2o_2 copy_src2o vss sky130_fd_pr__res_high_po_0p35 l=57.86
xa2o copy_cas2o diode_p copy_src2o vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=13  $ to out2
xb2o out2 diode_p copy_cas2o vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=13
xra2f0 vdd ra2f_1 vss sky130_fd_pr__res_high_po_0p35 l=57.86
xra2f1 ra2f_1 ra2f_2 vss sky130_fd_pr__res_high_po_0p35 l=57.86
xra2f2 ra2f_2 copy_src2f vss sky130_fd_pr__res_high_po_0p35 l=57.86
xa2f copy_cas2f diode_n copy_src2f vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=13  $ into the out2 flip
xb2f flip2 diode_n copy_cas2f vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=13

* nmos flips form the differences
xn1a flip1 flip1 flip_src1a vss sky130_fd_pr__nfet_01v8 w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58
xrn1a0 flip_src1a rn1a_1 vss sky130_fd_pr__res_high_po_0p35 l=30.91  $ 0.1 v, so out sits at 0.45 v with room
xrn1a1 rn1a_1 vss vss sky130_fd_pr__res_high_po_0p35 l=30.91
xn1b out1 flip1 flip_src1b vss sky130_fd_pr__nfet_01v8 w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ l=20 for 1/f; no cascode room at 0.45 v
xrn1b0 flip_src1b rn1b_1 vss sky130_fd_pr__res_high_po_0p35 l=30.91
xrn1b1 rn1b_1 vss vss sky130_fd_pr__res_high_po_0p35 l=30.91
xn2a flip2 flip2 flip_src2a vss sky130_fd_pr__nfet_01v8 w=34.7 l=20 ad=10.06 as=10.06 pd=69.98 ps=69.98
xrn2a0 flip_src2a rn2a_1 vss sky130_fd_pr__res_high_po_0p35 l=57.81
xrn2a1 rn2a_1 vss vss sky130_fd_pr__res_high_po_0p35 l=57.81
xn2b out2 flip2 flip_src2b vss sky130_fd_pr__nfet_01v8 w=34.7 l=20 ad=10.06 as=10.06 pd=69.98 ps=69.98
xrn2b0 flip_src2b rn2b_1 vss sky130_fd_pr__res_high_po_0p35 l=57.81
xrn2b1 rn2b_1 vss vss sky130_fd_pr__res_high_po_0p35 l=57.81

* wire loads
cw_src_p src_p vss 20f
cw_src_n src_n vss 20f
cw_fold_p fold_p vss 20f
cw_fold_n fold_n vss 20f
cw_gate_p gate_p vss 10f
cw_gate_n gate_n vss 10f
cw_out1 out1 vss 20f
cw_out2 out2 vss 20f
cw_diode_p diode_p vss 10f
cw_diode_n diode_n vss 10f
cw_flip1 flip1 vss 10f
cw_flip2 flip2 vss 10f
cw_ibp ibp vss 10f
cw_ibn ibn vss 10f
cw_cascode_gate_p cascode_gate_p vss 10f
cw_cascode_gate_n cascode_gate_n vss 10f
.ends gm
