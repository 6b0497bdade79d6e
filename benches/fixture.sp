* adc_core and the kit cells that it uses come with the netlist that signoff writes
.include ../rtl/logic.spice

.param fclk=4.096meg

* klu alone: looser tolerances or device bypass let the kit flip-flops resolve wrongly
.options klu
.param trise=0.5n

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

xcore vdd 0 inp inn iref clk rst_n cal en0 en1 en2 en3
+ t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4
+ s0 s1 s2 s3 s4 s5 s6 rs0 rs1 cco1_clk adc_core
