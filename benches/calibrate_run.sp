.include fixture.sp

.param period={1/fclk}
.param t_run=0.5u
.param start_phase=0
.param start_clocks=68
.param clocks=290
.param t_start={t_run+start_clocks*period+start_phase*period}
.param t_stop={t_run+clocks*period}

* input shorted at the source
vinp inp_src 0 0.45
vinn inn_src 0 0.45

* cal_start once the bias bypass has opened, so the clocks count calibration alone
vreset reset_src 0 pwl(0 0 {t_run} 0 {t_run+2n} {vdd})
rreset reset_src rst_n 1k
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+2n} {vdd} {t_start+2*period} {vdd} {t_start+2*period+2n} 0)
rstart start_src cal_start 1k

xlogic vdd 0 clk rst_n cal_start cco1_out cco2_out ring0 en0 en1 en2 en3 cal
+ t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4
+ code0 code1 code2 overrange cal_done bypass_n logic

.tran {tstep} {t_stop} 0 {tstep}

.control
save v(clk) v(cal_done) v(cal_start) v(bypass_n) v(t1_0) v(t1_1) v(t1_2) v(t1_3) v(t1_4) v(t2_0) v(t2_1) v(t2_2) v(t2_3) v(t2_4) i(vsupply)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata calibrate_wave.txt v(clk) v(cal_start) v(cal_done) v(bypass_n) v(t1_0) v(t1_1) v(t1_2) v(t1_3) v(t1_4) v(t2_0) v(t2_1) v(t2_2) v(t2_3) v(t2_4) i(vsupply)
.endc
