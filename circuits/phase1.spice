.subckt phase1 vdd vss rst_n cco1 clk cal cpl rs0 rs1 cco1_clk

* cco1 clock, one buffer so the oscillator sees a single gate
xclock cco1 vss vss vdd vdd cco1_b sky130_fd_sc_hd__clkbuf_1

* twisted ring, divide by four, states 00 01 11 10 from reset
xring0 cco1_b ring1_n rst_n vss vss vdd vdd ring0 sky130_fd_sc_hd__dfrtp_1
xring1 cco1_b ring0 rst_n vss vss vdd vdd ring1 ring1_n sky130_fd_sc_hd__dfrbp_1

* phase detector, and clk in its place during calibration (coupling at half)
xdetect ring0 clk vss vss vdd vdd detect sky130_fd_sc_hd__xor2_1
xhold detect clk cal vss vss vdd vdd cpl sky130_fd_sc_hd__mux2_1

* slip samplers
* In lock one ring bit moves near the rising edge of clk, so one sampler may
* resolve late. The slip detector allows a neighbouring state for it.
xsample0 clk ring0 rst_n vss vss vdd vdd rs0 sky130_fd_sc_hd__dfrtp_1
xsample1 clk ring1 rst_n vss vss vdd vdd rs1 sky130_fd_sc_hd__dfrtp_1

* calibration counter clock
* Gated by cal here, so the wire to the logic and the logic's input stay
* quiet outside calibration.
xcount cco1_b cal vss vss vdd vdd cco1_clk sky130_fd_sc_hd__dlclkp_1

* wire loads
cw_cco1_b cco1_b vss 3f
cw_ring0 ring0 vss 2f
cw_ring1 ring1 vss 2f
cw_ring1_n ring1_n vss 1f
cw_detect detect vss 1f
.ends phase1
