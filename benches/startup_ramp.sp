.include ../rtl/logic.spice
.include startup_blocks.sp

.param fclk=4.096meg
.param trise=0.5n
.param t_ramp=2u
.param t_por=10u
.param t_stop=24u

* supply ramp through the pad; the clock starts once the supply is up
vsupply vdd_pad 0 pwl(0 0 {t_ramp} {vdd})
rsupply vdd_pad vdd 0.5
vclock clk_src 0 pulse(0 {vdd} {t_ramp} {trise} {trise} {0.5/fclk-trise} {1/fclk})
rclock clk_src clk 50
cclock clk 0 50f

* power-on reset, as the system's reset does
vreset reset_src 0 pwl(0 0 {t_por} 0 {t_por+2n} {vdd})
rreset reset_src rst_n 1k
rstart cal_start 0 1k

* only bypass_n of the logic acts here
xlogic vdd 0 clk rst_n cal_start cco1_out cco2_out idle_ring0 idle_en0 idle_en1 idle_en2 idle_en3 idle_cal
+ idle1_0 idle1_1 idle1_2 idle1_3 idle1_4 idle2_0 idle2_1 idle2_2 idle2_3 idle2_4
+ idle_code0 idle_code1 idle_code2 idle_overrange idle_done bypass_n logic

.options klu
.tran 0.5n {t_stop} 0 0.5n

.control
save v(cco1_out) v(cco2_out) v(bypass_n)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup_wave.txt v(cco1_out) v(cco2_out) v(bypass_n)
.endc
