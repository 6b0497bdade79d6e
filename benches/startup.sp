ratchet-phase start-up of both CCOs after the supply ramp
* the CCOs are loaded exactly as in the core, by the first gate of each ring block
* and the wires, so the rings and the logic are left out of this deck

.param t_stop=25u

vsupply vdd_pad 0 pwl(0 0 2u {vdd})
rsupply vdd_pad vdd 0.5

iref 0 iref_pin 1u
rref iref_pin 0 1g
rrefpin iref_pin iref 100

vinp inp 0 0.45
vinn inn 0 0.45

* two dac units on and the trims at mid code, as after reset
ven_on en_on_src 0 pwl(0 0 2u {vdd})
ren_on en_on_src en_on 1k
ren_off en_off 0 1k
rcal cal 0 1k
rcpl cpl 0 1k
vt_mid t_mid_src 0 pwl(0 0 2u {vdd})
rt_mid t_mid_src t_mid 1k
rt_low t_low 0 1k

* power-on reset held for 10 us, as the system's reset does
vreset reset_src 0 pwl(0 0 10u 0 10.002u {vdd})
rreset reset_src rst_n 1k

xbias vdd 0 iref icco1 icco2 igmn idac igmp bias
xgm vdd 0 igmp igmn inp inn cal cco1_in cco2_in gm
xcco1 vdd 0 icco1 cco1_in t_low t_low t_low t_low t_mid rst_n cco1_out cco1
xcco2 vdd 0 icco2 cco2_in t_low t_low t_low t_low t_mid rst_n trk cco2_out cco2
xdac vdd 0 idac trk en_on en_on en_off en_off cpl rst_n cco1_in cco2_in dac

* ring block inputs
xload1 cco1_out 0 0 vdd vdd ring1_clock sky130_fd_sc_hd__clkbuf_1
xload2 cco2_out 0 0 vdd vdd ring2_clock sky130_fd_sc_hd__clkbuf_2
cw_ring1 ring1_clock 0 10f
cw_ring2 ring2_clock 0 20f

* wire loads as in adc_core
cw_cco1_in cco1_in 0 25f
cw_cco2_in cco2_in 0 25f
cw_trk trk 0 10f
cw_cco1_out cco1_out 0 10f
cw_cco2_out cco2_out 0 15f

* klu for shorter runs (tt 477 s against 578 s before, at a similar load); start times
* stay within 15 ns of the default solver's
.options klu
.tran 1n {t_stop}

.control
save v(cco1_out) v(cco2_out)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup_wave.txt v(cco1_out) v(cco2_out)
.endc
.end
