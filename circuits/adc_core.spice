.subckt adc_core vdd vss inp inn iref clk rst_n cal en0 en1 en2 en3
+ t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4
+ s0 s1 s2 s3 s4 s5 s6 rs0 rs1 cco1_clk

* clock and reset distribution
xclkbuf clk vss vss vdd vdd clkb sky130_fd_sc_hd__clkbuf_4
xrstbuf rst_n vss vss vdd vdd rstb sky130_fd_sc_hd__buf_2

* logic to analog, so every control edge is a real gate edge
xcalbuf cal vss vss vdd vdd calb sky130_fd_sc_hd__buf_1
xenbuf0 en0 vss vss vdd vdd enb0 sky130_fd_sc_hd__buf_1
xenbuf1 en1 vss vss vdd vdd enb1 sky130_fd_sc_hd__buf_1
xenbuf2 en2 vss vss vdd vdd enb2 sky130_fd_sc_hd__buf_1
xenbuf3 en3 vss vss vdd vdd enb3 sky130_fd_sc_hd__buf_1
xt1buf0 t1_0 vss vss vdd vdd t1b0 sky130_fd_sc_hd__buf_1
xt1buf1 t1_1 vss vss vdd vdd t1b1 sky130_fd_sc_hd__buf_1
xt1buf2 t1_2 vss vss vdd vdd t1b2 sky130_fd_sc_hd__buf_1
xt1buf3 t1_3 vss vss vdd vdd t1b3 sky130_fd_sc_hd__buf_1
xt1buf4 t1_4 vss vss vdd vdd t1b4 sky130_fd_sc_hd__buf_1
xt2buf0 t2_0 vss vss vdd vdd t2b0 sky130_fd_sc_hd__buf_1
xt2buf1 t2_1 vss vss vdd vdd t2b1 sky130_fd_sc_hd__buf_1
xt2buf2 t2_2 vss vss vdd vdd t2b2 sky130_fd_sc_hd__buf_1
xt2buf3 t2_3 vss vss vdd vdd t2b3 sky130_fd_sc_hd__buf_1
xt2buf4 t2_4 vss vss vdd vdd t2b4 sky130_fd_sc_hd__buf_1

* analog blocks
xbias vdd vss iref icco1 icco2 igmn idac igmp bias
xgm vdd vss igmp igmn inp inn calb cco1_in cco2_in gm
xcco1 vdd vss icco1 cco1_in t1b0 t1b1 t1b2 t1b3 t1b4 rstb cco1_out cco1
xcco2 vdd vss icco2 cco2_in t2b0 t2b1 t2b2 t2b3 t2b4 rstb trk cco2_out cco2
xdac vdd vss idac trk enb0 enb1 enb2 enb3 cpl rstb cco1_in cco2_in dac

* rings and samplers
xphase1 vdd vss rstb cco1_out clkb calb cpl rs0 rs1 cco1_clk phase1
xphase2 vdd vss rstb cco2_out clkb s0 s1 s2 s3 s4 s5 s6 phase2

* wire loads
* signal summing nodes run between gm, dac and cco, about 150 um each
cw_cco1_in cco1_in vss 25f
cw_cco2_in cco2_in vss 25f
cw_trk trk vss 10f
cw_icco1 icco1 vss 15f
cw_icco2 icco2 vss 15f
cw_igmn igmn vss 15f
cw_igmp igmp vss 15f
cw_idac idac vss 15f
cw_cco1_out cco1_out vss 10f
cw_cco2_out cco2_out vss 15f
cw_clkb clkb vss 40f
cw_rstb rstb vss 40f
cw_cpl cpl vss 10f
cw_calb calb vss 15f
cw_enb0 enb0 vss 8f
cw_enb1 enb1 vss 8f
cw_enb2 enb2 vss 8f
cw_enb3 enb3 vss 8f
.ends adc_core
