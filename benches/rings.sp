ratchet-phase rings: kit-cell rings and samplers with the logic, codes against counted cco2 cycles
.include ../rtl/logic.spice

.param fclk=4.096meg
.param period={1/fclk}
.param trise=0.5n
.param t_reset={2*period}
.param clocks=20
.param t_stop={t_reset+(clocks+1)*period}

* cco2 stand-in sweeps from 2.2 to 5.8 cycles a clock after reset
.param low=2.2 high=5.8

* supply
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5
cdecap vdd 0 100p

* clock with real edges through its source impedance, distributed as in adc_core
vclock clk_src 0 pulse(0 {vdd} 0 {trise} {trise} {0.5*period-trise} {period})
rclock clk_src clk 50
cclock clk 0 50f
xclkbuf clk 0 0 vdd vdd clkb sky130_fd_sc_hd__clkbuf_4
cw_clkb clkb 0 40f

* reset and calibration start
vreset reset_src 0 pwl(0 0 {t_reset} 0 {t_reset+2n} {vdd})
rreset reset_src rst_n 1k
xrstbuf rst_n 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
cw_rstb rstb 0 40f
vstart start_src 0 0
rstart start_src cal_start 1k

* cco1 stand-in at exactly four times the clock
* Its edges sit a sixteenth of a period from the clock's, so the slip detector
* stays quiet and every code can be checked. The divided cco1 then lags clk by
* a sixteenth of a period plus a clock-to-output delay, and cpl is high for
* just over an eighth of each period.
vcco1 cco1_src 0 pulse(0 {vdd} {period/16} 0.3n 0.3n {period/8-0.3n} {period/4})
rcco1 cco1_src cco1 100

* cco2 stand-in, swept in frequency (cycles a clock at the control node)
vsweep sweep 0 pwl(0 {low} {t_reset} {low} {t_stop} {high+(high-low)/clocks})
aosc sweep cco2_d sweep_osc
.model sweep_osc d_osc(cntl_array=[1 7] freq_array=[4.096meg 28.672meg] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p)
aedge [cco2_d] [cco2_src] edge
.model edge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n)
rcco2 cco2_src cco2 100

* blocks
xphase1 vdd 0 rstb cco1 clkb calb cpl rs0 rs1 cco1_clk phase1
xphase2 vdd 0 rstb cco2 clkb s0 s1 s2 s3 s4 s5 s6 phase2
xlogic vdd 0 clk rst_n cal_start cco1_clk s0 s1 s2 s3 s4 s5 s6 rs0 rs1 en0 en1 en2 en3 cal
+ t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 code0 code1 code2 overrange cal_done logic
xcalbuf cal 0 0 vdd vdd calb sky130_fd_sc_hd__buf_1

* next stages: dac coupling switch, logic wiring and the buffers in adc_core
cload_cpl cpl 0 15f
cw_calb calb 0 15f
cw_cco1_clk cco1_clk 0 5f
cw_rs0 rs0 0 3f
cw_rs1 rs1 0 3f
cw_s0 s0 0 3f
cw_s1 s1 0 3f
cw_s2 s2 0 3f
cw_s3 s3 0 3f
cw_s4 s4 0 3f
cw_s5 s5 0 3f
cw_s6 s6 0 3f
cload_en0 en0 0 5f
cload_en1 en1 0 5f
cload_en2 en2 0 5f
cload_en3 en3 0 5f

* klu roughly halves the matrix factor time of this all-digital deck
.options klu
.tran 0.5n {t_stop} 0 2n

.control
set num_threads=1
save v(clk) v(cco2) v(rst_n) v(code0) v(code1) v(code2) v(overrange) v(cpl) v(cco1_clk)
* ngspice holds trtol at 1 once XSPICE devices are present. Keep it: at 7 the
* steps across a clock edge grow to 0.4 ns and a ring stage missed an edge at
* ss_cold, which the kit cells do not do.
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata rings_wave.txt v(clk) v(cco2) v(rst_n) v(code0) v(code1) v(code2) v(overrange) v(cpl) v(cco1_clk)
rusage time
.endc
.end
