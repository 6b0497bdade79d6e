ratchet-phase quantizer: the logic's rings and samplers clocked by transistor ccos, codes against counted cco2 cycles
.include ../rtl/logic.spice

.param fclk=4.096meg
.param period={1/fclk}
.param trise=0.5n
.param tstep=0.5n
.param t_probe={6*period}
.param t_reset={8*period}
.param clocks=32
.param t_stop={t_reset+(clocks+1)*period}
.csparam t_probe={t_probe}
.csparam t_reset={t_reset}
.csparam t_stop={t_stop}
.csparam half={vdd/2}
.csparam fclk={fclk}

* supply
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5
cdecap vdd 0 100p

* clock with real edges through its source impedance
vclock clk_src 0 pulse(0 {vdd} 0 {trise} {trise} {0.5*period-trise} {period})
rclock clk_src clk 50
cclock clk 0 50f

* reset and calibration start
vreset reset_src 0 pwl(0 0 {t_reset} 0 {t_reset+2n} {vdd})
rreset reset_src rst_n 1k
vstart start_src 0 0
rstart start_src cal_start 1k

* cco pins: trims at code 16, bias bypass closed
* Only with the bypass closed does the centre current follow the ramp on ib.
vtrim trim_src 0 {vdd}
rtrim1_high trim_src trim1_high 1k
rtrim1_low trim1_low 0 1k
rtrim2_high trim_src trim2_high 1k
rtrim2_low trim2_low 0 1k
rbypass1 bypass1_n 0 1k
rbypass2 bypass2_n 0 1k

* cco1 currents from bench sources with their own output resistance
iib1 0 ib1_pin 1u
rib1 ib1_pin 0 100meg
rib1s ib1_pin ib1 100
iin1 0 in1_pin 4u
rin1 in1_pin 0 100meg
rin1s in1_pin in1 100

* cco2 currents, scaled together
* Held at nominal until t_probe, when the control section measures cco2 and
* replaces both waveforms by a ramp from 1.6 to 6.6 cycles a clock.
iib2 0 ib2_pin pwl(0 0.5u 1 0.5u)
rib2 ib2_pin 0 100meg
rib2s ib2_pin ib2 100
iin2 0 in2_pin pwl(0 4u 1 4u)
rin2 in2_pin 0 100meg
rin2s in2_pin in2 100

* blocks
xcco1 vdd 0 ib1 in1 trim1_low trim1_low trim1_low trim1_low trim1_high bypass1_n cco1 cco1
xcco2 vdd 0 ib2 in2 trim2_low trim2_low trim2_low trim2_low trim2_high bypass2_n cco2 cco2
xlogic vdd 0 clk rst_n cal_start cco1 cco2 ring0 en0 en1 en2 en3 cal
+ t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 code0 code1 code2 overrange cal_done bypass_n logic
xdetect vdd 0 ring0 clk cal cpl detector

* wires as in adc_core, each cco output with the logic's clock pins and route
* The logic's flip-flops allow at most 1.5 ns edges on their clock pins at the slow corner.
cw_cco1 cco1 0 30f
cw_cco2 cco2 0 35f
cw_ring0 ring0 0 10f
cw_cpl cpl 0 10f
cload_cpl cpl 0 2f
cload_en0 en0 0 8f
cload_en1 en1 0 8f
cload_en2 en2 0 8f
cload_en3 en3 0 8f

* the converter's step settings
.options klu
.tran {tstep} {t_stop} 0 {tstep}

.control
set num_threads=1
save v(clk) v(cco1) v(cco2) v(rst_n) v(code0) v(code1) v(code2) v(overrange) v(en0) v(en1) v(en2) v(en3) v(cpl)

* cco2 at nominal current, cycles a clock over seven periods
stop when time > $&t_probe
run
delete all
meas tran probe_first when v(cco2)=$&half rise=1 from=0.4u
meas tran probe_last when v(cco2)=$&half rise=8 from=0.4u
let cycles = 7/(probe_last-probe_first)/fclk

* ramp, scaling both currents as if the frequency were proportional to them
let scale_low = 1.6/cycles
let scale_high = 6.6/cycles
let ib_low = 0.5u*scale_low
let ib_high = 0.5u*scale_high
let in_low = 4u*scale_low
let in_high = 4u*scale_high
let t_step = t_probe+20n
alter @iib2[pwl] = [ 0 0.5u $&t_probe 0.5u $&t_step $&ib_low $&t_reset $&ib_low $&t_stop $&ib_high ]
alter @iin2[pwl] = [ 0 4u $&t_probe 4u $&t_step $&in_low $&t_reset $&in_low $&t_stop $&in_high ]
resume

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata rings_wave.txt v(clk) v(cco1) v(cco2) v(rst_n) v(overrange) v(cpl) v(code0) v(code1) v(code2) v(en0) v(en1) v(en2) v(en3)
shell env PYTHONPATH=$ROOT python3 -m ratchet.rings_post --cpu rings_cpu.txt
rusage time
.endc
.end
