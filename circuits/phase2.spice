.subckt phase2 vdd vss rst_n cco2 clk s0 s1 s2 s3 s4 s5 s6

* cco2 clock for the seven ring stages
xclock cco2 vss vss vdd vdd cco2_b sky130_fd_sc_hd__clkbuf_2

* seven-stage twisted ring, modulo 14, one bit moves per cco2 cycle
xring0 cco2_b ring6_n rst_n vss vss vdd vdd ring0 sky130_fd_sc_hd__dfrtp_1
xring1 cco2_b ring0 rst_n vss vss vdd vdd ring1 sky130_fd_sc_hd__dfrtp_1
xring2 cco2_b ring1 rst_n vss vss vdd vdd ring2 sky130_fd_sc_hd__dfrtp_1
xring3 cco2_b ring2 rst_n vss vss vdd vdd ring3 sky130_fd_sc_hd__dfrtp_1
xring4 cco2_b ring3 rst_n vss vss vdd vdd ring4 sky130_fd_sc_hd__dfrtp_1
xring5 cco2_b ring4 rst_n vss vss vdd vdd ring5 sky130_fd_sc_hd__dfrtp_1
xring6 cco2_b ring5 rst_n vss vss vdd vdd ring6 ring6_n sky130_fd_sc_hd__dfrbp_1

* samplers
* Only the bit in motion can go metastable, and either way it resolves to a
* neighbouring state, which the next difference corrects.
xsample0 clk ring0 rst_n vss vss vdd vdd s0 sky130_fd_sc_hd__dfrtp_1
xsample1 clk ring1 rst_n vss vss vdd vdd s1 sky130_fd_sc_hd__dfrtp_1
xsample2 clk ring2 rst_n vss vss vdd vdd s2 sky130_fd_sc_hd__dfrtp_1
xsample3 clk ring3 rst_n vss vss vdd vdd s3 sky130_fd_sc_hd__dfrtp_1
xsample4 clk ring4 rst_n vss vss vdd vdd s4 sky130_fd_sc_hd__dfrtp_1
xsample5 clk ring5 rst_n vss vss vdd vdd s5 sky130_fd_sc_hd__dfrtp_1
xsample6 clk ring6 rst_n vss vss vdd vdd s6 sky130_fd_sc_hd__dfrtp_1

* wire loads
cw_cco2_b cco2_b vss 6f
cw_ring0 ring0 vss 2f
cw_ring1 ring1 vss 2f
cw_ring2 ring2 vss 2f
cw_ring3 ring3 vss 2f
cw_ring4 ring4 vss 2f
cw_ring5 ring5 vss 2f
cw_ring6 ring6 vss 2f
cw_ring6_n ring6_n vss 2f
.ends phase2
