.subckt logic vdd vss clk rst_n cal_start cco1 cco2 ring0 en0 en1 en2 en3 cal
+ t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 code0 code1 code2 overrange cal_done bypass_n

* vectors follow rtl/ratchet_cosim.v, most significant bit first

* inputs
* One threshold at half the corner's supply, so the logic never sees x on an edge
* (1 to x to 0 would clock a register twice). 10 ps each way.
ain [clk rst_n cal_start cco1 cco2] [d_clk d_rst_n d_cal_start d_cco1 d_cco2] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* ratchet_logic compiled by Verilator, which runs in ngspice's own thread
acore [d_clk d_rst_n d_cal_start d_cco1 d_cco2]
+ [d_ring0 d_en3 d_en2 d_en1 d_en0 d_cal d_t1_4 d_t1_3 d_t1_2 d_t1_1 d_t1_0 d_t2_4 d_t2_3 d_t2_2 d_t2_1 d_t2_0
+ d_code2 d_code1 d_code0 d_overrange d_cal_done d_bypass_n] ratchet
.model ratchet d_cosim(simulation="$ROOT/build/rtl/ratchet_cosim.so" delay=100p)

* outputs, rail to rail at the corner's supply, 100 ps edges
aout [d_ring0 d_en3 d_en2 d_en1 d_en0 d_cal d_t1_4 d_t1_3 d_t1_2 d_t1_1 d_t1_0 d_t2_4 d_t2_3 d_t2_2 d_t2_1 d_t2_0
+ d_code2 d_code1 d_code0 d_overrange d_cal_done d_bypass_n]
+ [ring0 en3 en2 en1 en0 cal t1_4 t1_3 t1_2 t1_1 t1_0 t2_4 t2_3 t2_2 t2_1 t2_0
+ code2 code1 code0 overrange cal_done bypass_n] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.ends logic

* ngspice holds trtol at 1 whenever XSPICE devices are present, so every deck that
* includes the logic gets xtrtol here
.options xtrtol=7
