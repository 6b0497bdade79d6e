* reference current, as a bench source with its own output resistance
iref 0 iref_pin 1u
rref iref_pin 0 1g
rrefpin iref_pin iref 100

* input at its common mode, two dac units on and the trims at code 16, as after reset
vinp inp_src 0 0.45
rinp inp_src inp 1k
rinn inp_src inn 1k
ren_on vdd en_on 1k
ren_off en_off 0 1k
rt_high vdd t_high 1k
rt_low t_low 0 1k
rcal cal 0 1k
rcpl cpl 0 1k

xbias vdd 0 iref icco1 icco2 igmn idac igmp bias
xgm vdd 0 igmp igmn inp inn cal cco1_in cco2_in gm
xcco1 vdd 0 icco1 cco1_in t_low t_low t_low t_low t_high bypass_n cco1_out cco1
xcco2 vdd 0 icco2 cco2_in t_low t_low t_low t_low t_high bypass_n cco2_out cco2
xdac vdd 0 idac en_on en_on en_off en_off cpl bypass_n cco1_in cco2_in dac


* wire loads as in adc_core, each cco output with the logic's clock pins and route
cw_cco1_in cco1_in 0 25f
cw_cco2_in cco2_in 0 25f
cw_icco1 icco1 0 15f
cw_icco2 icco2 0 15f
cw_igmn igmn 0 15f
cw_igmp igmp 0 15f
cw_idac idac 0 15f
cw_cco1_out cco1_out 0 30f
cw_cco2_out cco2_out 0 35f
cw_bypass bypass_n 0 30f
