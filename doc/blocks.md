# Blocks and ports

Every analog block is one subcircuit in circuits/, listed as a leaf cell in signoff/adc.toml. circuits/adc_core.spice wires them with their wire loads and is not listed. The logic is rtl/ratchet_logic.sv, simulated inside ngspice through d_cosim (rtl/logic.spice). All levels and currents below are at the typical corner unless a range is given. Currents are positive in the direction named.

## Signal flow and signs

A positive differential input (inp above inn) lowers the current that gm sends into CCO1 and raises the feedforward current into CCO2. CCO1 slows, its phase falls behind four times the clock phase, the XOR duty cycle rises, CCO2 speeds up and the code rises. More DAC units then restore CCO1's current. The loop locks on the slope of the XOR where a CCO1 lead lowers the duty cycle, and it finds that slope by itself.

The CCO2 samplers take the twisted ring on the rising edge of clk. The logic registers the samples on the falling edge and switches the DAC from there, so the loop delay is half a clock period. The DAC is non-return-to-zero over one clock period.

## Nominal loop values

| Quantity | Value |
|---|---|
| clock | 4.096 MHz |
| CCO centre frequency after trim | 16.384 MHz |
| CCO1 core current / mean input current | 20 uA / 3 uA |
| CCO2 core current / mean input current | 6 uA / 2.5 uA |
| DAC unit, CCO1 leg / CCO2 leg | 1.5 uA / 0.67 uA |
| coupling current (XOR high) | 2.3 uA |
| gm into CCO1 (out1) | -4.8 uA/V, ±2.4 uA at ±0.5 V |
| gm feedforward into CCO2 (out2) | +2.6 uA/V, ±1.3 uA at ±0.5 V |
| a, g, c, b | 0.30, 0.76, 0.45, 0.55 |
| ideal DC transfer | mean code = 4 + 3.2 V^-1 x (v(inp) - v(inn)) |

The ideal DC transfer puts full scale (±0.5 V) at ±1.6 of the ±2 DAC units that the code range gives.

## bias

| Port | Direction | Value | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| iref | in | 1 uA into the pin | bench reference |
| icco1 | out | 1.0 uA out of the pin | centre-current reference of cco1 (into its ib) |
| icco2 | out | 0.5 uA out of the pin | centre-current reference of cco2 |
| igmn | out | 0.5 uA out of the pin | NMOS bias of gm (into its ibn) |
| idac | in | 0.5 uA into the pin | PMOS bias of the DAC's CCO1 legs (from dac ib) |
| igmp | in | 0.5 uA into the pin | PMOS bias of gm (from gm ibp) |

## gm

| Port | Direction | Value | Function |
|---|---|---|---|
| ibp | out | 0.5 uA out of the pin | into bias igmp |
| ibn | in | 0.5 uA into the pin | from bias igmn |
| inp, inn | in | 0.2 to 0.7 V each | differential input, 0.45 V common mode |
| cal | in | logic | high shorts the input pair's gates |
| out1 | out | -4.8 uA/V x (v(inp) - v(inn)), zero mean | into the CCO1 input node, 0.45 to 0.95 V |
| out2 | out | +2.6 uA/V x (v(inp) - v(inn)), zero mean | into the CCO2 input node, 0.45 to 0.95 V |

## cco1 and cco2

Both are the same relaxation oscillator, sized for their core currents. cco2 also has icopy.

| Port | Direction | Value | Function |
|---|---|---|---|
| ib | in | 1.0 uA (cco1), 0.5 uA (cco2) into the pin | centre-current reference |
| in | in | 0 to 8 uA (cco1), 0 to 6 uA (cco2) into the pin, node at 0.45 to 0.95 V | signal current, mirrored 1:1 into the core |
| t0 to t4 | in | logic, t4 the MSB | trim code, high adds current |
| rst_n | in | logic | low closes the power-up bypass across the centre-current gate filter |
| icopy | in | about 1.0 uA into the pin at code 16 (cco2 only) | replica of cco2's trimmed centre current, for the DAC's CCO2 legs and the coupling leg |
| out | out | rail to rail | oscillator clock to phase1 or phase2 |

The frequency at code 16, with the mean input current, is placed about 3% above 16.384 MHz at the typical corner, because the diode clamps move the swing further at the fast corner than at the slow one. One trim step is designed to about 2.4% of the code-16 frequency. The centre-current gate is filtered by back-to-back diodes, with a pole far below 100 Hz. A transmission gate across the filter is closed while rst_n is low, so the gate settles in microseconds after power-up.

## dac

The coupling leg is drawn with the DAC units, which it matches, and phase1 drives its switch.

| Port | Direction | Value | Function |
|---|---|---|---|
| ib | out | 0.5 uA out of the pin | into bias idac |
| itrk | out | cco2's icopy current out of the pin | CCO2-leg and coupling reference |
| en0 to en3 | in | logic | unit k steers into out1 and out2 when high, into a dump when low |
| cpl | in | logic | coupling leg into out2 when high |
| rst_n | in | logic | low closes the power-up bypass across the CCO1-leg gate filter |
| out1 | out | 1.5 uA for each unit on | into the CCO1 input node |
| out2 | out | 0.67 x itrk for each unit on, plus 2.3 x itrk while cpl is high | into the CCO2 input node |

## phase1

| Port | Direction | Function |
|---|---|---|
| rst_n | in | low resets the ring and samplers |
| cco1 | in | CCO1 clock |
| clk | in | sample clock |
| cal | in | high puts clk in place of the XOR, which holds the coupling at half |
| cpl | out | XOR of the divided CCO1 with clk, or clk during calibration, to the dac |
| rs0, rs1 | out | the two ring bits sampled on the rising edge of clk |
| cco1_clk | out | CCO1 clock for the calibration counter, gated off while cal is low |

## phase2

| Port | Direction | Function |
|---|---|---|
| rst_n | in | low resets the ring and samplers |
| cco2 | in | CCO2 clock |
| clk | in | sample clock |
| s0 to s6 | out | the seven ring bits sampled on the rising edge of clk |

## logic

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | rst_n is asynchronous and active low |
| cal_start | in | a rising edge starts one calibration |
| cco1_clk | in | counted during calibration |
| s[6:0], rs[1:0] | in | ring samples |
| dac_en[3:0] | out | DAC units, two on during reset and calibration |
| cal | out | high during calibration |
| trim1[4:0], trim2[4:0] | out | trim codes, 16 after reset |
| code[2:0] | out | CCO2 cycles in the last clock, 2 to 6 |
| overrange | out | a slip of the first integrator was seen |
| cal_done | out | trims final |
