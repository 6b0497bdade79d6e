ratchet-phase cco input response: phase lag after a step of each cco's input current

.param t_step=3u
.param t_stop=7u

vsupply vdd 0 {vdd}

* reference current with its own output resistance
iref 0 iref_pin 1u
rref iref_pin 0 1g
rrefpin iref_pin iref 100

* calibration inputs, then one more microampere into each in pin
iin1 0 in1 pwl(0 4u {t_step} 4u {t_step+1n} 5u)
rin1 in1 0 1g
iin2 0 in2 pwl(0 4.5u {t_step} 4.5u {t_step+1n} 5.5u)
rin2 in2 0 1g

* gm and dac bias pins, held where their diodes would hold them
vgmn igmn 0 0.7
vgmp igmp 0 1.1
vidac idac 0 1.0

* code 16, filters open
rt_high vdd t_high 1k
rt_low t_low 0 1k
rbypass vdd bypass_n 1k

xbias vdd 0 iref icco1 icco2 igmn idac igmp bias
xcco1 vdd 0 icco1 in1 t_low t_low t_low t_low t_high bypass_n out1 cco1
xcco2 vdd 0 icco2 in2 t_low t_low t_low t_low t_high bypass_n out2 cco2

* wires of adc_core, each cco output with the logic's clock pins and route
cw_in1 in1 0 25f
cw_in2 in2 0 25f
cw_icco1 icco1 0 15f
cw_icco2 icco2 0 15f
cw_out1 out1 0 30f
cw_out2 out2 0 35f

* each schmitt pair starts off balance, or the operating point may hold it still
.ic v(xcco1.d1)=1.0 v(xcco2.d1)=1.0

.options klu
.tran 0.5n {t_stop} 0 0.5n

.control
save v(out1) v(out2)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata cco_input_wave.txt v(out1) v(out2)
.endc
.end
