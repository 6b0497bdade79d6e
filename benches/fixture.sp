* the leaf cells come with the netlist that signoff writes, and the top level from here
.include ../circuits/adc_core.spice
.include ../rtl/logic.spice

.param fclk=4.096meg
.param trise=0.5n
.param tstep=0.5n

* The step limit sets the error of each CCO switching instant: a CCO reads
* 0.13% fast at 0.5 ns against a 0.25 ns run, 0.8% at 1 ns and 2.9% at 2 ns.
.options klu

* supply through the pad
* the converter decks start from the operating point, because a ramp drives the
* clock and the bridges above a rising supply and stalls the solver
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5

* reference current, as a bench source with its own output resistance
iref 0 iref_pin 1u
rref iref_pin 0 1g
rrefpin iref_pin iref 100

* clock with real edges through its source impedance
vclock clk_src 0 pulse(0 {vdd} 0 {trise} {trise} {0.5/fclk-trise} {1/fclk})
rclock clk_src clk 50
cclock clk 0 50f

* input source impedance
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 2p
cinn inn 0 2p

xcore vdd 0 inp inn iref clk ring0 cal bypass_n en0 en1 en2 en3
+ t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 cco1_out cco2_out adc_core
