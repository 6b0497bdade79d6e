# Blocks and ports

Every analog block and cell is one subcircuit in circuits/, listed as a leaf cell in signoff/adc.toml. circuits/adc_core.spice wires bias, gm, cco1, cco2, dac and detector with their wire loads and is not listed. The logic is rtl/ratchet_logic.sv. It holds the two twisted rings, their samplers and the clock gate of the CCO1 calibration counter, and each control line of the analog core comes straight from one of its outputs. In simulation it runs inside ngspice through d_cosim as a Verilator build (rtl/logic.spice). All levels and currents below are at the typical corner unless a range is given. Currents are positive in the direction named.

## Signal flow and signs

A positive differential input (inp above inn) lowers the current that gm sends into CCO1 and raises the feedforward current into CCO2. CCO1 slows, its phase falls behind four times the clock phase, the XOR duty cycle rises, CCO2 speeds up and the code rises. More DAC units then restore the current into CCO1. The loop locks on the slope of the XOR where a CCO1 lead lowers the duty cycle, and it finds that slope by itself.

The logic samples both rings on the rising edge of clk. It registers the samples on the falling edge and switches the DAC from there, so the loop delay is half a clock period. The DAC is non-return-to-zero over one clock period.

## Nominal loop values

| Quantity | Value |
|---|---|
| clock | 4.096 MHz |
| CCO centre frequency after trim | 16.384 MHz |
| CCO1 core current / mean input current | 20 uA / 4 uA |
| CCO2 core current / mean input current | 6 uA / 4.5 uA |
| standing current into CCO1 / CCO2 | 1 uA / 2 uA |
| DAC unit, CCO1 leg / CCO2 leg | 1.5 uA / 0.67 uA |
| coupling current (XOR high) | 2.3 uA |
| gm into CCO1 (out1) | -4.8 uA/V, ±2.4 uA at ±0.5 V |
| gm feedforward into CCO2 (out2) | +2.6 uA/V, ±1.3 uA at ±0.5 V |
| a, g, c, b | 0.30, 0.76, 0.45, 0.55 |
| ideal DC transfer | mean code = 4 + 3.2 V^-1 x (v(inp) - v(inn)) |

The mean input currents include the standing currents. CCO1's is two DAC units and 1 uA. CCO2's is two units, half the coupling current and 2 uA. The ideal DC transfer puts full scale (±0.5 V) at ±1.6 of the ±2 DAC units that the code range gives.

The loop coefficients are computed from block runs as follows, with f_clk the clock frequency, I_unit1 and I_unit2 the unit currents of the DAC's CCO1 and CCO2 legs and I_cpl the coupling current:

| Coefficient | Definition |
|---|---|
| a | K1 I_unit1 / f_clk |
| c | K2 I_unit2 / f_clk |
| g | K2 I_cpl / (2 f_clk) |
| b | K2 gm2 I_unit1 / (gm1 f_clk) |

K1 and K2 are the CCOs' gains in Hz per ampere at the in pin after trim, which the cco_sweep bench measures at the code its trim search finds (cco1_gain_mhz_per_ua and cco2_gain_mhz_per_ua), and gm1 and gm2 are the gm's two transconductances from the gm_dc bench. g carries a factor of one half because the XOR duty cycle moves by one half per cycle of first-integrator state. The unit currents are the dac_charge bench's steps of the CCO1 and CCO2 legs, and I_cpl is the coupling leg's design value of 2.33 uA, which no bench measures alone.

### Loop coefficients from block runs

From the cco_sweep, dac_charge and gm_dc benches of the CI run of commit 4072988 behind the README's results, schematic.

| Quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| K1 after trim, MHz/uA | 0.822 | 0.840 | 0.834 |
| K2 after trim, MHz/uA | 2.780 | 2.813 | 2.745 |
| I_unit1 / I_unit2, uA | 1.459 / 0.650 | 1.449 / 0.645 | 1.474 / 0.657 |
| a | 0.293 | 0.297 | 0.300 |
| c | 0.441 | 0.443 | 0.440 |
| g | 0.791 | 0.800 | 0.781 |
| b | 0.537 | 0.539 | 0.535 |

The coefficients hold within 2.5% of each other at the three corners. The gain after trim is within 3.1% of 16.384 MHz over the core current for both CCOs at every corner (cco_sweep prints cco1_gain_error_pct and cco2_gain_error_pct), against the ±10% the plan allows, since the cross-coupled pull-ups let the clamp carry nearly all of the core current.

## bias

| Port | Direction | Value | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| iref | in | 1 uA into the pin | bench reference |
| icco1 | out | 1.0 uA out of the pin | centre reference of cco1 (into its ib) |
| icco2 | out | 0.5 uA out of the pin | centre reference of cco2 (into its ib) |
| igmn | out | 0.5 uA out of the pin | NMOS bias of gm (into its ibn) |
| idac | in | 1 uA into the pin | reference of the DAC (from dac ib) |
| igmp | in | 0.5 uA into the pin | PMOS bias of gm (from gm ibp) |

The reference enters a cascoded NMOS diode of w=8 l=8, whose cascode gate is taken from a res_high_po shift of 0.12 V. NMOS legs of 0.5 uA units (w=4 l=8) sink idac, igmp and the current of a pfet_01v8_lvt input diode, which in turn sets the PMOS legs for icco1, icco2 and igmn. Each leg has a res_high_po degeneration of about 0.15 V, which sets the noise its consumer sees. The idac leg is four units, because the 20 pF of DAC gate area must slew and settle inside the bypass hold.

## gm

| Port | Direction | Value | Function |
|---|---|---|---|
| ibp | out | 0.5 uA out of the pin | into bias igmp |
| ibn | in | 0.5 uA into the pin | from bias igmn |
| inp, inn | in | 0.2 to 0.7 V each | differential input, 0.45 V common mode |
| cal | in | logic | high disconnects inn and shorts the input pair's gates to inp |
| out1 | out | -4.8 uA/V x (v(inp) - v(inn)), zero mean | into the CCO1 input node, 0.45 to 0.95 V |
| out2 | out | +2.6 uA/V x (v(inp) - v(inn)), zero mean | into the CCO2 input node, 0.45 to 0.95 V |

The input pair is two pfet_01v8_lvt devices of w=1000 l=5, each in an n-well tied to its source, with res_high_po degeneration between the sources for a pair transconductance of 5.7 uS. Each source has a single-device tail of w=1000 l=8 at 11 uA in weak inversion. NMOS sinks of 15 uA fold the drain currents into regulated cascodes, whose gates are driven by small common-source amplifiers, and into PMOS diodes of 57 units. Self-cascoded copies of 24 and 13 units and NMOS flips of l=20 form the differences out1 (k1 = 24/57) and out2 (k2 = 13/57).

## cco1 and cco2

Both are the same relaxation oscillator, sized for their core currents.

| Port | Direction | Value | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| ib | in | 1.0 uA (cco1), 0.5 uA (cco2) into the pin | centre reference, from bias |
| in | in | 4 uA (cco1), 4.5 uA (cco2) mean into the pin, node at 0.45 to 0.95 V | signal and standing current, mirrored into the core |
| t0 to t4 | in | logic, t4 the MSB | trim code, high adds current |
| bypass_n | in | logic | low closes the bypass across the centre-gate filter |
| out | out | rail to rail | CCO clock to the logic, loaded with 30 fF (cco1) or 35 fF (cco2) in adc_core |

The ib current flows through a res_high_po series resistor into the centre reference diode. In cco1 the diode is five 200 nA units (w=2 l=2), degenerated by 0.1 V. In cco2 it is 33 units of 15.2 nA (w=0.5 l=19), undegenerated and deep in weak inversion. The centre sinks are built of the same unit as the diode, and the diode voltage reaches their gate (ng) through a filter of back-to-back pfet_01v8 diodes with the pole far below 100 Hz. A pfet_01v8_lvt switch (w=2 l=0.35) with its well on the unfiltered side bypasses the filter while bypass_n is low. The cascode gates sit 70 mV above the diode, which keeps the sinks saturated at ss_cold. In cco2 they are on ib itself. In cco1 they are on a node of their own (nb), filtered from ib in the same way, bypassed by its own switch and held by 1.8 pF of cap_mim_m3_1 against the charge that the core couples through the cascodes, because the sinks' output resistance at 0.1 V lets noise on the cascode gate into the core current. cco1's ng also carries a 6.8 pF MOS capacitor (nfet_01v8 w=20 l=20, two). Without it the core's switching coupled a few millivolts onto ng, the two filter diodes rectified it, and the centre moved by 1.3% (tt) to 1.6% (ff_hot) when the bypass opened after calibration. The comparator tail is driven from the diode, and in cco2 also from the signal mirror (below).

The in pin is the diode of the signal mirror, 73 fingers of w=1 l=4 with 0.1 V degeneration in cco1 and 63 fingers in cco2. The output fingers of the mirror sit straight on the timing nodes. The centre sink and the mirror output are each built of a fixed part and five binary bits. The fixed part is 24 units a side in cco1 and 22 in cco2, and bit k adds 2^k units a side to both. The centre and mirror devices of a bit are switched together by one NMOS at the foot of their resistors. An open bit therefore keeps its junctions on the timing node, and the trim scales the signal gain with the centre current. In cco2 the centre bits have no resistors and sit on the switch directly.

| Quantity | cco1 | cco2 |
|---|---|---|
| centre current and mirror gain at code c, relative to code 16 | (24 + c) / 40 | (22 + c) / 38 |
| mirror gain at code 16 | 80 / 73 = 1.10 | 76 / 63 = 1.21 |
| Schmitt pair, two devices a side | w=10 l=0.25 | w=3 l=0.25 |
| cap_mim_m3_1, two halves | 8.06 x 8.06 um each | 4.1 x 4.1 um each |
| pull-ups, cross-coupled pfet_01v8_lvt | w=2 l=0.35 | w=0.6 l=0.35 |
| start-up resistors, res_high_po_0p35 | l=384 | l=952 |
| clamps, two a side | w=4 l=0.5 | w=1.2 l=0.5 |
| comparator tail | 1 uA | 0.5 uA plus 1/8 of the in current |

The Schmitt pair is cross-coupled nfet_01v8_lvt, each device in an isolated p-well tied to its source. The two capacitor halves have their bottom plates on opposite sides. In cco1 the capacitor places code 16 about 5% above 16.384 MHz at tt. In cco2 it is centred between the reach of the slow and the fast corner. The drains of the pair are clamped by diode-connected nfet_01v8_lvt devices from vdd, each with its body on the clamped node. Each drain is pulled up by a pfet_01v8_lvt whose gate is on the other drain, so only the off drain is pulled up and the on drain's clamp carries nearly all of the core current. The hysteresis then follows the core current only through the clamp's weak-inversion slope, and the frequency's relative gain to the core current is 0.92 to 0.95 at every corner, where resistor pull-ups took up to 60% of the core current at ff_hot and gave 0.71 to 0.81. A stronger pull-up latches the pair at ff_hot (w=4 in cco1), and a weaker one leaves the off drain short of vdd at ss_cold (l=0.5). A long res_high_po from each drain to vdd keeps the balanced state unstable at start-up. A differential comparator reads one drain against the other and drives out through two inverters. Its output node (co) is slewed by twice the tail current, so the tail sets the highest frequency that out follows. The cco_follow bench counts each output's full-swing edges against its core's cycles over 1 to 8 uA into in at codes 0, 16, 31 and the calibrated code. In the CI run of commit 4072988 (schematic, three mismatch samples at each corner) cco1's core reached 35 MHz (code 31, 8 uA, ff_hot) and its fixed 1 uA tail followed it, and cco2's core ran from 3.1 MHz (code 0, 1 uA, ss_cold) to 47.2 MHz (code 31, 8 uA, ff_hot). cco2's tail therefore adds to its fixed 0.5 uA a copy of the in current, 8 of the in diode's 63 fingers with their own resistor, which by its sizing is 1/8 of the in current. Both outputs followed their cores at every level, code, corner and sample. The first inverter is long (l=0.5) to limit crowbar current on the slow comparator edge.

The in pin carries a standing current from the DAC, 1 uA into cco1 and 2 uA into cco2. It keeps the signal mirror conducting at any code and XOR state and with inputs up to 150% of full scale.

## dac

| Port | Direction | Value | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| ib | out | 1 uA out of the pin | into bias idac |
| en0 to en3 | in | logic | unit k steers into out1 and out2 when high, into the dumps when low |
| cpl | in | detector | coupling leg into out2 when high, into the dump when low |
| bypass_n | in | logic | low closes the bypass across the CCO1-side gate filter |
| out1 | out | 1 uA plus 1.5 uA for each unit on | into the CCO1 input node |
| out2 | out | 2 uA plus 0.667 uA for each unit on, plus 2.33 uA while cpl is high | into the CCO2 input node |

The reference is six pfet_01v8_lvt units of w=1.5 l=18 carrying the 1 uA of ib, which gives 1/6 uA a unit at about 0.25 V of overdrive. All legs are built of the same unit. A res_high_po of about 200 kohm between the unit gate (ga) and ib puts the cascode gates 0.2 V below ga. The CCO1 side takes its gate from gf, a copy of ga filtered by back-to-back pfet_01v8 diodes with the pole far below 100 Hz. A pfet_01v8_lvt switch (w=0.5 l=0.35) bypasses that filter while bypass_n is low. At 1 uA the 20 pF of unit gates settle within 1 mV 13.7 us after the supply ramp at ss_cold, 4 us before the bypass opens.

| Leg | Units | Current | Gate | Cascode | Switches | Dump |
|---|---|---|---|---|---|---|
| CCO1 leg, one a unit | 9 | 1.5 uA | gf | w=1.5 l=0.5 | w=0.5 l=0.35 | own, nfet_01v8 w=36 l=4 with 50 kohm |
| CCO2 leg, one a unit | 4 | 0.667 uA | ga | w=1 l=0.5 | w=1 l=0.35 | own, nfet_01v8 w=12 l=4 with 115 kohm |
| coupling | 14 | 2.33 uA | ga | w=8 l=0.5 | w=1 l=0.35 | nfet_01v8 w=6 l=4 |
| standing, CCO1 | 6 | 1 uA | gf | w=4 l=0.5 | | |
| standing, CCO2 | 12 | 2 uA | ga | w=8 l=0.5 | | |

A switched leg flows at all times and is steered to its CCO input or to its dump by a pair of pfet_01v8_lvt switches, driven by its en input and a local inverter. The cascode drain moves by the difference between the dump and the CCO input, and the charge it holds lands in the CCO at turn-on, so the cascodes are narrow. Each unit leg has its own degenerated dump diode at the CCO input's current density (3 uA for CCO1, 3.5 uA for CCO2), which keeps the dump level independent of the code. The charge error per on/off pair into CCO1 is 0.68 fC at tt, 0.63 fC at ss_cold and 0.64 fC at ff_hot (dac_charge bench, schematic, CI run of commit 4072988), and was 0.46 to 0.66 fC at the three crossed corners (runs of 2026-12-21, before cco2's comparator change). A cross-coupled NOR pair in each unit, so that the switch turning on always leads, brought it to 0.27 to 0.47 fC, but added 17% to the CPU of a converter clock, and it was taken out again. The coupling leg is drawn with the DAC units, which it matches.

## detector

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| ring0 | in | divided CCO1, from the logic |
| clk | in | sample clock |
| cal | in | high puts clk in place of the XOR, which holds the coupling at half |
| cpl | out | ring0 XOR clk while cal is low, clk while cal is high, to the coupling leg of the DAC |

The detector is an xor2 cell followed by a mux2 cell. Both are transistors with junction areas rather than logic gates, because the XOR's duty cycle is the first integrator's readout.

| Cell | Ports | Circuit |
|---|---|---|
| xor2 | vdd vss a b y | transmission gates on b select a or its complement, and an inverter restores the output (y = a XOR b) |
| mux2 | vdd vss a0 a1 s y | transmission gates select a1 while s is high and a0 while it is low, and two inverters drive y |

All devices are l=0.15. The last inverter of mux2 (w=0.84 and 1.68) is sized for the DAC's coupling switch.

## logic

| Port | Direction | Function |
|---|---|---|
| clk | in | sample clock, 4.096 MHz |
| rst_n | in | asynchronous, active low |
| cal_start | in | a rising edge starts one calibration |
| cco1, cco2 | in | CCO clocks (cco1_out, cco2_out of adc_core) |
| ring0 | out | first bit of the divide-by-four ring, to the detector |
| dac_en[3:0] | out | DAC units, 0011 after reset and two on during calibration |
| cal | out | high during calibration |
| trim1[4:0], trim2[4:0] | out | trim codes of cco1 and cco2, 16 after reset |
| code[2:0] | out | CCO2 cycles in the last clock, 2 to 6, 4 after reset |
| overrange | out | a slip of the first integrator was seen, cleared after QUIET_CLOCKS clocks without one |
| cal_done | out | trims final |
| bypass_n | out | low closes the filter bypasses in cco1, cco2 and dac |

| Constant | Value | Use |
|---|---|---|
| BYPASS_CLOCKS | 32 | falling clock edges from reset to the first bypass release |
| SETTLE_CLOCKS | 4 | settling before each count window, and the bypass hold after calibration |
| WINDOW_CLOCKS | 32 | count window of each trim bit |
| READ_CLOCKS | 2 | clocks from the end of a window to the read of both counts |
| TARGET_COUNT | 128 | count of a CCO at 16.384 MHz over one window |
| HALF_STEP_256 | 3 | half a trim step, in 256ths of the code-16 count |
| QUIET_CLOCKS | 16 | slip-free clocks before overrange falls |

A two-stage twisted ring clocked by the rising edge of cco1 divides CCO1 by four (states 00, 01, 11, 10), and its first bit leaves as ring0. A seven-stage twisted ring clocked by cco2 counts CCO2 cycles modulo 14, with one bit moving on each edge. Each ring is a separate clock domain with the asynchronous reset from rst_n. The samplers take both rings on the rising edge of clk. Only the bit in motion can go metastable, and it resolves to a neighbouring state that the next difference corrects.

The other registers run on the falling edge of clk. The number of CCO2 ring bits that changed since the last sample is the count of CCO2 cycles, clamped to 2 to 6. The code minus two selects that many DAC units as a run rotated by a pointer, which advances modulo 4 by the number of units. During calibration two units are selected, still rotating. The sampled divide-by-four state gives the first integrator's position modulo four CCO1 cycles. A move of two states from the last sample or from the reference is a slip. The reference is taken from the first sample after reset or calibration and again at each slip. overrange then rises and code is held at 2 if CCO1 ran fast (a low input) or at 6, while the DAC follows the live code. The flag falls after QUIET_CLOCKS clocks without a slip, and the reference is taken again.

A rising edge of cal_start, synchronised to clk, starts one calibration, and an edge that arrives before the first bypass release waits for it. Both trims start at 16, and the bits are decided from 4 down to 0. Each bit takes 38 clocks (SETTLE_CLOCKS, a count window of WINDOW_CLOCKS, then READ_CLOCKS), and cal is high for 190 clocks. CCO2 is counted by summing the differenced samples. CCO1 is counted by a counter clocked by cco1 through a clock gate whose latch is transparent only while cco1 is low, so the gated clock cannot glitch. The gate follows cal and keeps the counter idle outside calibration. The window is synchronised into the counter's domain, and the count is read two clocks (488 ns) after the window closes, which is more than three CCO1 periods at 0.4 times the centre frequency. A bit is kept while 256 x count is at most 128 x 256 plus HALF_STEP_256 times the first window's count at code 16. The limit lies half a step above the target to make the search end on the nearest code. cal_done rises as cal falls, with the final trims.

bypass_n is low from reset and rises on the 32nd falling clock edge. It falls again on the first falling edge after cal rises, stays low while cal is high and rises on the fifth falling edge after cal falls (SETTLE_CLOCKS of hold and one register). Each trim change kicks the filtered centre gates, and an open filter would hold the kick for milliseconds. Calibration waits for the first release only.

For simulation, rtl/ratchet_cosim.v packs the ports into one 5-bit input and one 22-bit output vector, most significant bit first, because vlnggen reorders separate ports. rtl/logic.spice splits the vectors into single-bit pins (en0 to en3, t1_0 to t1_4, t2_0 to t2_4, code0 to code2) around the d_cosim instance of the Verilator build. The inputs pass an adc_bridge with one threshold at half the corner's supply and 10 ps delay, and the outputs leave through a dac_bridge at the corner's supply with 100 ps edges. Every converter deck uses `.options klu xtrtol=7` and 0.5 ns steps.

### Routed logic

`python3 -m ratchet.flow` takes rtl/ratchet_logic.sv through the stock OpenROAD flow for sky130hd (flow/config.mk, flow/constraint.sdc) in a build folder of its own, then times the routed netlist with its extracted parasitics in OpenSTA, one Liberty corner at a time (flow/sta.tcl). Repair runs at the slow (ss_n40C_1v60) and fast (ff_100C_1v95) corners after the clock tree is built. The trees use clkbuf_1 and clkbuf_2 only and no latency balancing, because no path joins the gated counter branch to the rest of the cco1 domain.

| Item | Value |
|---|---|
| cells | 746, of which 124 flip-flops and one latch |
| die | 139.6 um square, 40% utilisation |
| clocks | clk 244.14 ns, cco1 and cco2 40.7 ns (1.5 times the centre), asynchronous groups |
| timing derate | 0.95 early, 1.05 late |
| clock uncertainty | setup 0.25 ns, hold 0.05 ns |
| output load | 10 fF |

The clock groups are asynchronous because every crossing is a synchroniser by design: the samplers take the rings on clk, and the calibration window reaches the CCO1 counter through two flip-flops. The counter's clock-gate latch is timed with no time borrowing, as an integrated clock gate would be. The power figure is taken at tt_025C_1v80 with the clocks at their rates after calibration (clk 4.096 MHz, cco1 and cco2 16.384 MHz), the gate's latch held closed, the ring bits toggling at their own rates (ring1 8.19 M/s, ring2 and its samples 2.34 M/s) and the remaining activity propagated by OpenSTA, which overstates the registers that hold still after calibration.

## Model

model/ratchet_analog.sv is a real-number model of the analog core in SystemVerilog, and the logic's RTL runs inside it unchanged (model/ratchet_modulator.sv wires the two as in adc_core). The model also drives the bench clock. One process owns time: it steps to the next clock or CCO edge, drives that edge, and reads the logic again 1 ps later, once the logic's registers have taken it.

| Part | Equation or rule |
|---|---|
| gm | i1 = a0 + a1 v + a2 v^2 + a3 v^3 into CCO1 and the same form for the feedforward into CCO2, with v = v(inp) - v(inn) plus the gm's noise; the calibration currents while cal is high |
| CCO input | the sum of the standing current, the gm output, every unit that is on and, for CCO2, the coupling current while the XOR is high, through a first-order lag of the mirror (88 ns) |
| CCO | f = s(code) (f0 + k1 d + k2 d^2 + k3 d^3) with d = I - i0, s(code) = (units + code) / (units + code_ref); the phase is integrated in closed form between events and each edge time found by Newton's method |
| XOR and coupling | cpl = ring0 XOR clk, held at clk during calibration |
| DAC | four units with their own currents into each CCO, and half of each unit's charge error per on/off pair at each of its edges |
| logic | rtl/ratchet_logic.sv unchanged: rings, samplers, difference, natural rotation, slip detector, calibration, half a clock of loop delay |
| noise | the gm's input-referred noise and the CCO1 node's current noise (4 k T k_n I_core) as seeded white sequences held for a clock, and an independent timing error added to every CCO1 period |

ngspice has no periodic noise analysis, so the noise figures are estimates from .noise, and the jitter from a transient with the .noise densities injected. A white sequence held for one clock has a density of 2 sigma^2 / f_clk below the band edge, which sets each sequence's sigma from its density.

The model bench (`python3 -m ratchet.model`) takes every parameter from block runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at its own corner and mismatch sample:

| Parameters | Run |
|---|---|
| gm cubic of out1 and out2, calibration currents, HD3 | benches/model_gm.sp: .dc of v over ±0.5 V in 20 mV steps into the CCO input replicas, and an operating point with cal high |
| DAC unit currents, standing currents, coupling current, charge per on/off pair | benches/model_dac.sp: each unit on for two clocks, five clocks apart, with both CCOs as loads, every level a mean over whole CCO cycles |
| gm noise, k_n, core current, Schmitt threshold jitter | .noise of the gm and of benches/cco1_noise.sp, and a quiet and a noisy transient of benches/cco1_jitter.sp over 47 periods at 200 ps steps |
| trim codes | the logic's binary search on benches/model_cco.sp (both CCOs on the bias bank with the bypass closed, their inputs fed the calibration currents computed from the gm and DAC figures), 40 cycles a step at 1 ns steps |
| f0, k1, k2, k3 of each CCO | benches/model_cco.sp at the found codes, four input currents about the calibration current (±1.5 uA for CCO1, ±0.75 uA for CCO2), mean frequency over 100 cycles each |

The mirror lag is the cco_input bench's figure at tt (87 to 91 ns at the three corners) and is not measured again by the model bench. The jitter from 47 periods scatters by about ±30% from run to run, and the DAC charges by about ±0.1 fC, so both are estimates. The bench then runs the model (built by `make model` with Verilator) for 65,536 clocks after 256 clocks of settling, with a -3 dBFS 1 kHz tone and the trims as pins, and prints sndr_db from the codes and integrator_peak_cycles, the largest 2 |duty - 0.5| of the XOR over the record.

dc_transfer runs the same block runs at its own trims, takes each CCO's f0 from a run of the reduced deck at those trims with the bias bypass held closed (the level the held gates keep once the logic opens the bypass) and keeps the cubic's shape about it, and runs the model without noise at the three DC points for 4096 clocks each. model_error_pct_fs is the largest difference of the mean codes, referred to the input through the transistor points' slope.

## Logic testbench

tests/tb_ratchet_logic.sv runs the logic in Icarus inside ratchet_modulator, around the model with the nominal figures of tests/cases/model_nominal.txt. A reference model follows every clock after each reset release. It takes the number of CCO2 cycles in each sampled clock from the model's phase, and requires the code to be that count clamped to 2 to 6 while overrange is low. It requires dac_en to be code minus 2 units (two during calibration) starting at a pointer that advances by the number of units. An edge within a few picoseconds of the sampling edge may fall either way, and the logic's own difference then decides that clock. More than seven CCO2 cycles in a clock is a failure once the loop runs, because the modulo-14 ring would alias them.

| Test | Cases | Pass condition |
|---|---|---|
| reset | start of the run | every output known during and after reset, reset values as in the port table, bypass_n released on the 32nd clock |
| calibration | eight pairs of CCO centres from 0.6 to 1.6 times their file values, seeded random start phases, early and held cal_start | cal_done within 200 clocks, each trim the nearest code of the model's trim law (or its neighbour within one window count of the midpoint), each centre at the final trims within 3% of 16.384 MHz where the law allows it, counter gated and bypass_n open 8 clocks after cal_done |
| DC code | -0.4, -0.2, 0, +0.25 and +0.45 V | mean code over 96 clocks within 0.06 of 4 - a1 v / I_unit1 |
| over-range | ±0.75 V for 48 clocks, then 0 V | overrange within 12 clocks and held, code at the rail of the input's sign, overrange low again within 32 clocks of the return, mean code within 0.06 of 4 |

At a centre of 0.6 no trim code comes within 3% of the target (the law reaches 0.825 and 0.837 of it), so the bench requires code 31 there and prints the residual. The bench prints each failure as a line starting with FAIL, then reset_unknowns and failures.

## SNDR measurement

`python3 -m ratchet.sndr FILE` reads a record of codes, one integer a line, and prints sndr_db. The record is windowed by a periodic 4-term Blackman-Harris window after its mean is removed, and transformed by numpy's rfft. The signal is the tone's bin and four bins either side. Bins 0 to 4 and the tone's nine bins are excluded from the noise, and the mean of the remaining bins up to 16 kHz stands for every bin of the band.

| Parameter | Value |
|---|---|
| sample rate | 4.096 MHz |
| record | 65,536 codes (bin width 62.5 Hz) |
| tone | 1 kHz (bin 16) |
| band | 16 kHz (bin 256) |

A record fails when its length differs from the record or a line is not an integer, when the tone is not on a bin, when it is not the largest in-band peak, when it stands less than 10 dB above the mean noise bin, or when its lobe departs from the window's shape by more than -40 dB (a tone 0.02 bin off a bin fails). The figure of a noise-limited record scatters by about 0.4 dB rms about its expected value.
