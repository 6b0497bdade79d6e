.include startup_blocks.sp

.param t_stop=5u

* steady supply, started from the operating point with the filters open
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5
rbypass vdd bypass_n 1k

* each schmitt pair starts off balance, or the operating point may hold it still
.ic v(xcco1.d1)=1.0 v(xcco2.d1)=1.0

.options klu
.tran 0.5n {t_stop} 0 0.5n

.control
save v(cco1_out) v(cco2_out)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata settled_wave.txt v(cco1_out) v(cco2_out)
.endc
