.subckt gm vdd vss ibp ibn inp inn cal out1 out2

* bias from ibp and ibn
xrtrep0 vdd rtrep_1 vss sky130_fd_pr__res_high_po_0p35 l=45.83  $ tail resistor x22
xrtrep1 rtrep_1 rtrep_2 vss sky130_fd_pr__res_high_po_0p35 l=45.83
xrtrep2 rtrep_2 rtrep_3 vss sky130_fd_pr__res_high_po_0p35 l=45.83
xrtrep3 rtrep_3 rtrep_4 vss sky130_fd_pr__res_high_po_0p35 l=45.83
xrtrep4 rtrep_4 rtrep_5 vss sky130_fd_pr__res_high_po_0p35 l=45.83
xrtrep5 rtrep_5 tail_rep vss sky130_fd_pr__res_high_po_0p35 l=45.83
xpdiode vbp vbp tail_rep vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tail replica, 0.5 ua
xrpshift0 vbp rpshift_1 vss sky130_fd_pr__res_high_po_0p35 l=57.66  $ sets copy vsd, about 0.35 v
xrpshift1 rpshift_1 rpshift_2 vss sky130_fd_pr__res_high_po_0p35 l=57.66
xrpshift2 rpshift_2 rpshift_3 vss sky130_fd_pr__res_high_po_0p35 l=57.66
xrpshift3 rpshift_3 rpshift_4 vss sky130_fd_pr__res_high_po_0p35 l=57.66
xrpshift4 rpshift_4 rpshift_5 vss sky130_fd_pr__res_high_po_0p35 l=57.66
xrpshift5 rpshift_5 rpshift_6 vss sky130_fd_pr__res_high_po_0p35 l=57.66
xrpshift6 rpshift_6 rpshift_7 vss sky130_fd_pr__res_high_po_0p35 l=57.66
xrpshift7 rpshift_7 rpshift_8 vss sky130_fd_pr__res_high_po_0p35 l=57.66
xrpshift8 rpshift_8 rpshift_9 vss sky130_fd_pr__res_high_po_0p35 l=57.66
xrpshift9 rpshift_9 rpshift_10 vss sky130_fd_pr__res_high_po_0p35 l=57.66
xrpshift10 rpshift_10 rpshift_11 vss sky130_fd_pr__res_high_po_0p35 l=57.66
xrpshift11 rpshift_11 ibp vss sky130_fd_pr__res_high_po_0p35 l=57.66
xrnshift0 ibn rnshift_1 vss sky130_fd_pr__res_high_po_0p35 l=61.01  $ puts the folding nodes near 0.25 v
xrnshift1 rnshift_1 rnshift_2 vss sky130_fd_pr__res_high_po_0p35 l=61.01
xrnshift2 rnshift_2 rnshift_3 vss sky130_fd_pr__res_high_po_0p35 l=61.01
xrnshift3 rnshift_3 rnshift_4 vss sky130_fd_pr__res_high_po_0p35 l=61.01
xrnshift4 rnshift_4 rnshift_5 vss sky130_fd_pr__res_high_po_0p35 l=61.01
xrnshift5 rnshift_5 vbn vss sky130_fd_pr__res_high_po_0p35 l=61.01
xndiode vbn vbn sink_rep vss sky130_fd_pr__nfet_01v8 w=9 l=8 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ sink replica, 1/28.4
xrnrep0 sink_rep rnrep_1 vss sky130_fd_pr__res_high_po_0p35 l=52.55
xrnrep1 rnrep_1 rnrep_2 vss sky130_fd_pr__res_high_po_0p35 l=52.55
xrnrep2 rnrep_2 rnrep_3 vss sky130_fd_pr__res_high_po_0p35 l=52.55
xrnrep3 rnrep_3 vss vss sky130_fd_pr__res_high_po_0p35 l=52.55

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
xrtp0 vdd rtp_1 vss sky130_fd_pr__res_high_po_0p35 l=5.41  $ 0.14 v, leaves 0.13 v for the tail at ss_cold
xrtp1 rtp_1 tail_p vss sky130_fd_pr__res_high_po_0p35 l=5.41
xtp src_p vbp tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=4 ad=55.68 as=55.68 pd=384.58 ps=384.58  $ weak inversion for headroom, 11 ua
xip fold_p gate_p src_p src_p sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58.0 as=58.0 pd=400.58 ps=400.58  $ own well; wide for vsg at ss_cold
xrtn0 vdd rtn_1 vss sky130_fd_pr__res_high_po_0p35 l=5.41
xrtn1 rtn_1 tail_n vss sky130_fd_pr__res_high_po_0p35 l=5.41
xtn src_n vbp tail_n vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=4 ad=55.68 as=55.68 pd=384.58 ps=384.58
xin fold_n gate_n src_n src_n sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58.0 as=58.0 pd=400.58 ps=400.58
xrdeg0 src_p rdeg_1 vss sky130_fd_pr__res_high_po_0p35 l=22.78  $ sets gm: 2/(r + 2/gm_pair)
xrdeg1 rdeg_1 rdeg_2 vss sky130_fd_pr__res_high_po_0p35 l=22.78
xrdeg2 rdeg_2 rdeg_3 vss sky130_fd_pr__res_high_po_0p35 l=22.78
xrdeg3 rdeg_3 rdeg_4 vss sky130_fd_pr__res_high_po_0p35 l=22.78
xrdeg4 rdeg_4 rdeg_5 vss sky130_fd_pr__res_high_po_0p35 l=22.78
xrdeg5 rdeg_5 rdeg_6 vss sky130_fd_pr__res_high_po_0p35 l=22.78
xrdeg6 rdeg_6 rdeg_7 vss sky130_fd_pr__res_high_po_0p35 l=22.78
xrdeg7 rdeg_7 src_n vss sky130_fd_pr__res_high_po_0p35 l=22.78

* sinks, cascodes and pmos diodes
xkp fold_p vbn sink_p vss sky130_fd_pr__nfet_01v8 w=256 l=8 ad=74.24 as=74.24 pd=512.58 ps=512.58  $ 14 ua at vds 0.15 v; long for 1/f
xrkp0 sink_p vss vss sky130_fd_pr__res_high_po_0p35 l=6.57
xcp diode_p ibn fold_p vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 3 ua, carries the whole fold
xrdp0 vdd rdp_1 vss sky130_fd_pr__res_high_po_0p35 l=32.7  $ 0.2 v
xrdp1 rdp_1 diode_src_p vss sky130_fd_pr__res_high_po_0p35 l=32.7
xdp diode_p diode_p diode_src_p vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58
xkn fold_n vbn sink_n vss sky130_fd_pr__nfet_01v8 w=256 l=8 ad=74.24 as=74.24 pd=512.58 ps=512.58
xrkn0 sink_n vss vss sky130_fd_pr__res_high_po_0p35 l=6.57
xcn diode_n ibn fold_n vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrdn0 vdd rdn_1 vss sky130_fd_pr__res_high_po_0p35 l=32.7
xrdn1 rdn_1 diode_src_n vss sky130_fd_pr__res_high_po_0p35 l=32.7
xdn diode_n diode_n diode_src_n vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58

* scaled copies, k1 = 0.5 (out1) and k2 = 0.271 (out2)
xra1o0 vdd ra1o_1 vss sky130_fd_pr__res_high_po_0p35 l=32.7
xra1o1 ra1o_1 ra1o_2 vss sky130_fd_pr__res_high_po_0p35 l=32.7
xra1o2 ra1o_2 ra1o_3 vss sky130_fd_pr__res_high_po_0p35 l=32.7
xra1o3 ra1o_3 copy_src1o vss sky130_fd_pr__res_high_po_0p35 l=32.7
xa1o copy_cas1o diode_n copy_src1o vdd sky130_fd_pr__pfet_01v8_lvt w=64.0 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ to out1
xb1o out1 ibp copy_cas1o vdd sky130_fd_pr__pfet_01v8_lvt w=16.0 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xra1f0 vdd ra1f_1 vss sky130_fd_pr__res_high_po_0p35 l=32.7
xra1f1 ra1f_1 ra1f_2 vss sky130_fd_pr__res_high_po_0p35 l=32.7
xra1f2 ra1f_2 ra1f_3 vss sky130_fd_pr__res_high_po_0p35 l=32.7
xra1f3 ra1f_3 copy_src1f vss sky130_fd_pr__res_high_po_0p35 l=32.7
xa1f copy_cas1f diode_p copy_src1f vdd sky130_fd_pr__pfet_01v8_lvt w=64.0 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ into the out1 flip
xb1f flip1 ibp copy_cas1f vdd sky130_fd_pr__pfet_01v8_lvt w=16.0 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xra2o0 vdd ra2o_1 vss sky130_fd_pr__res_high_po_0p35 l=40.44
xra2o1 ra2o_1 ra2o_2 vss sky130_fd_pr__res_high_po_0p35 l=40.44
xra2o2 ra2o_2 ra2o_3 vss sky130_fd_pr__res_high_po_0p35 l=40.44
xra2o3 ra2o_3 ra2o_4 vss sky130_fd_pr__res_high_po_0p35 l=40.44
xra2o4 ra2o_4 ra2o_5 vss sky130_fd_pr__res_high_po_0p35 l=40.44
xra2o5 ra2o_5 copy_src2o vss sky130_fd_pr__res_high_po_0p35 l=40.44
xa2o copy_cas2o diode_p copy_src2o vdd sky130_fd_pr__pfet_01v8_lvt w=34.69 l=4 ad=10.06 as=10.06 pd=69.96 ps=69.96  $ to out2
xb2o out2 ibp copy_cas2o vdd sky130_fd_pr__pfet_01v8_lvt w=8.67 l=1 ad=2.51 as=2.51 pd=17.92 ps=17.92
xra2f0 vdd ra2f_1 vss sky130_fd_pr__res_high_po_0p35 l=40.44
xra2f1 ra2f_1 ra2f_2 vss sky130_fd_pr__res_high_po_0p35 l=40.44
xra2f2 ra2f_2 ra2f_3 vss sky130_fd_pr__res_high_po_0p35 l=40.44
xra2f3 ra2f_3 ra2f_4 vss sky130_fd_pr__res_high_po_0p35 l=40.44
xra2f4 ra2f_4 ra2f_5 vss sky130_fd_pr__res_high_po_0p35 l=40.44
xra2f5 ra2f_5 copy_src2f vss sky130_fd_pr__res_high_po_0p35 l=40.44
xa2f copy_cas2f diode_n copy_src2f vdd sky130_fd_pr__pfet_01v8_lvt w=34.69 l=4 ad=10.06 as=10.06 pd=69.96 ps=69.96  $ into the out2 flip
xb2f flip2 ibp copy_cas2f vdd sky130_fd_pr__pfet_01v8_lvt w=8.67 l=1 ad=2.51 as=2.51 pd=17.92 ps=17.92

* nmos flips form the differences
xn1a flip1 flip1 flip_src1a vss sky130_fd_pr__nfet_01v8 w=32.0 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1a0 flip_src1a rn1a_1 vss sky130_fd_pr__res_high_po_0p35 l=32.55
xrn1a1 rn1a_1 rn1a_2 vss sky130_fd_pr__res_high_po_0p35 l=32.55
xrn1a2 rn1a_2 rn1a_3 vss sky130_fd_pr__res_high_po_0p35 l=32.55
xrn1a3 rn1a_3 vss vss sky130_fd_pr__res_high_po_0p35 l=32.55
xn1b out1 flip1 flip_src1b vss sky130_fd_pr__nfet_01v8 w=32.0 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ l=20 for 1/f; no cascode room at 0.45 v
xrn1b0 flip_src1b rn1b_1 vss sky130_fd_pr__res_high_po_0p35 l=32.55
xrn1b1 rn1b_1 rn1b_2 vss sky130_fd_pr__res_high_po_0p35 l=32.55
xrn1b2 rn1b_2 rn1b_3 vss sky130_fd_pr__res_high_po_0p35 l=32.55
xrn1b3 rn1b_3 vss vss sky130_fd_pr__res_high_po_0p35 l=32.55
xn2a flip2 flip2 flip_src2a vss sky130_fd_pr__nfet_01v8 w=17.34 l=20 ad=5.03 as=5.03 pd=35.26 ps=35.26
xrn2a0 flip_src2a rn2a_1 vss sky130_fd_pr__res_high_po_0p35 l=40.26
xrn2a1 rn2a_1 rn2a_2 vss sky130_fd_pr__res_high_po_0p35 l=40.26
xrn2a2 rn2a_2 rn2a_3 vss sky130_fd_pr__res_high_po_0p35 l=40.26
xrn2a3 rn2a_3 rn2a_4 vss sky130_fd_pr__res_high_po_0p35 l=40.26
xrn2a4 rn2a_4 rn2a_5 vss sky130_fd_pr__res_high_po_0p35 l=40.26
xrn2a5 rn2a_5 vss vss sky130_fd_pr__res_high_po_0p35 l=40.26
xn2b out2 flip2 flip_src2b vss sky130_fd_pr__nfet_01v8 w=17.34 l=20 ad=5.03 as=5.03 pd=35.26 ps=35.26
xrn2b0 flip_src2b rn2b_1 vss sky130_fd_pr__res_high_po_0p35 l=40.26
xrn2b1 rn2b_1 rn2b_2 vss sky130_fd_pr__res_high_po_0p35 l=40.26
xrn2b2 rn2b_2 rn2b_3 vss sky130_fd_pr__res_high_po_0p35 l=40.26
xrn2b3 rn2b_3 rn2b_4 vss sky130_fd_pr__res_high_po_0p35 l=40.26
xrn2b4 rn2b_4 rn2b_5 vss sky130_fd_pr__res_high_po_0p35 l=40.26
xrn2b5 rn2b_5 vss vss sky130_fd_pr__res_high_po_0p35 l=40.26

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
cw_vbp vbp vss 10f
cw_vbn vbn vss 10f
.ends gm
