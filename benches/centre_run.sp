.include fixture.sp

.param trim1=16
.param trim2=16
.param period={1/fclk}
.param t_run=2u
.param t_stop=24u

* calibration conditions held from the bench: input short, coupling at half, two units rotating
vinp inp_src 0 0.45
vinn inn_src 0 0.45
vreset reset_src 0 pwl(0 0 {t_run} 0 {t_run+2n} {vdd})
rreset reset_src rst_n 1k
vcal cal_src 0 {vdd}
rcal cal_src cal 1k
ven01 en01_src 0 pulse(0 {vdd} {period/2} {trise} {trise} {period-trise} {2*period})
ven23 en23_src 0 pulse({vdd} 0 {period/2} {trise} {trise} {period-trise} {2*period})
ren0 en01_src en0 1k
ren1 en01_src en1 1k
ren2 en23_src en2 1k
ren3 en23_src en3 1k

.include trim_pins.sp

.tran 1n {t_stop}

.control
save v(xcore.cco1_out) v(xcore.cco2_out)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata centre_wave.txt v(xcore.cco1_out) v(xcore.cco2_out)
.endc
