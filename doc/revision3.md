# Revision 3 of the architecture

In revision 3 the two twisted rings, their samplers and the clock gate of the CCO1 calibration counter are part of the synthesised SystemVerilog logic (rtl/ratchet_logic.sv). The phase1 and phase2 blocks of revision 2 are gone. The analog core (circuits/adc_core.spice) holds bias, gm, cco1, cco2, dac and the detector, and every control line into it comes straight from a logic output. Each analog block already buffers its controls through its own transistor inverters, and the trims and bypass_n are static gate levels on switch devices, so no gate cells are needed between the logic and the core. Everything else is as in revision 2.

## Partition

| Function | Placed in | Clocked by |
|---|---|---|
| divide-by-four twisted ring | logic | cco1_out |
| modulo-14 twisted ring | logic | cco2_out |
| ring samplers | logic | clk, rising edge |
| CCO1 calibration counter and its clock gate | logic | cco1_out, gated off while cal is low |
| code, rotation, slip detector, calibration sequencer, bias bypass release | logic | clk, falling edge |
| XOR phase detector (xor2) and calibration multiplexer (mux2) | detector, in the analog core | ring0 and clk |

| Signal | From | To | Function |
|---|---|---|---|
| cco1_out, cco2_out | cco1, cco2 | logic | ring clocks, loaded with 30 fF and 35 fF for the logic's clock pins and route |
| ring0 | logic | detector | first bit of the divide-by-four ring |
| cpl | detector | dac | coupling switch, ring0 XOR clk, or clk while cal is high |
| cal | logic | gm, detector | shorts the gm inputs and holds the coupling at half |
| en[3:0] | logic | dac | DAC units |
| t1[4:0], t2[4:0] | logic | cco1, cco2 | trim codes |
| bypass_n | logic | cco1, cco2, dac | bias bypass, released 32 clocks after reset, closed again while cal is high and for five clocks after |

## Operation

Each ring is its own clock domain, asynchronous to clk, with an asynchronous reset from rst_n. The samplers take both rings on the rising edge of clk. Only the bit in motion can go metastable, and it resolves to a neighbouring state that the next difference corrects.

The XOR and the multiplexer stay transistor cells because, as XSPICE gates, they would be ideal elements between CCO1 and the DAC's coupling switch, and the XOR's duty cycle is the first integrator's readout. The specification allows no ideal element in or between the IP's analog blocks.

The CCO1 counter is clocked by cco1_out through a latch gate that opens only while cco1_out is low, so the gated clock cannot glitch. The count window is synchronised into the counter's domain, and the sequencer reads the count two clocks (488 ns) after the window closes. That is more than three CCO1 periods even at 0.4 times the centre frequency. A cal_start edge that arrives before the bias bypass is released is held until the release.

In simulation the logic runs inside ngspice through d_cosim, compiled by Verilator. The CCO outputs enter through an adc_bridge with one threshold at half the corner's supply and 10 ps delay. The logic outputs leave through a dac_bridge at the corner's supply with 100 ps edges. Every converter deck uses `.options klu xtrtol=7` and 0.5 ns steps.

## Reasons

Revision 2 built the rings of the project's own transistor cells with junction areas, on the expectation that their bistable nodes would hold charge over steps of 1 ns or more. The quantizer bench (rings clocked by transistor CCOs, about 30 clocks a corner, schematic) showed otherwise:

| Ring built of | 2 ns | 1 ns | 0.5 ns | 0.2 ns |
|---|---|---|---|---|
| static 22-device flip-flop, tt, bad ring states of 41 CCO2 edges | 34 | 16 | 4 | 0 |
| latches with a shared non-overlapping two-phase clock, wrong codes of 29 | 13 (tt), 20 (ss_cold), 11 (ff_hot) | not recorded | 2 | 0 at every corner |

Tighter charge tolerance and an ideal supply did not help. Latches flipped inside a step while their own phase was closed, and trapezoidal integration kept nodes ringing after each edge. In the same bench the rings and samplers alone cost 3 s of CPU a clock at 2 ns and up to 10.8 s at 0.2 ns, against the 3 s a clock budgeted for the whole converter. A deck of the CCOs and the logic alone cost 0.4 s a clock at 2 ns (schematic).

The CCO periods also depend on the step limit. A deck of the CCOs with their bias, the gm and the DAC, started from the operating point (tt, 8 us, schematic), gave the following against a 0.25 ns run:

| Step limit | CCO frequency error | Period scatter, 1 sigma |
|---|---|---|
| 0.5 ns | +0.13% | 0.05 ns |
| 1 ns | +0.8% | 0.3 ns |
| 2 ns | +2.9% | 1.2 ns |

The calibrated rows allow 3%, and the model agreement of 0.5% of full scale needs CCO1's centre within about 0.1%. The converter decks therefore need steps of about 0.5 ns, which only a converter without transistor rings can afford. Every run that finds trims or converts must use the same step, so the error is common to all of them.

## Costs

The rings' clock-to-output delay and the samplers' aperture become those of the synthesised cells. In simulation they are idealised to the bridge delays, and ring0 reaches the detector with a 100 ps edge. The real cells' timing is judged only by the logic's flow, at its slow and fast corners.

The logic gains two clock domains clocked by the CCOs, estimated at up to about 25 MHz each at ff_hot, which its timing constraints and the flow must cover.

The ring and sampler power leaves the transistor power row. The goal power_with_logic_uw adds the logic's power from the routed netlist at the CCO clock rates to the calibrate bench's power row.

The CCO outputs drive the logic's clock pins and their route directly. The proposal's 12 fF and 15 fF were too light, and the loads are 30 fF on cco1_out and 35 fF on cco2_out in adc_core and every CCO bench. The rings bench judges the slowest 10 to 90% edge of each CCO output (row cco_output_edge) and counts runts (row cco_output_runts).

## Verification

| Check | Bench | Row |
|---|---|---|
| ring codes from transistor CCO edges at 0.5 ns steps | rings | quantizer_code, with the planted fault ring_without_twist |
| CCO output edges and runts into the logic's loads | rings | cco_output_edge, cco_output_runts |
| counter read, early cal_start, keep rule, reset | logic (tests/tb_ratchet_logic.sv in Icarus) | logic_bench, logic_reset |
| power with the logic | calibrate and the logic's flow | goal power_with_logic_uw, pending with the flow |
| timing of the CCO clock domains | the logic's flow | logic_setup_slack, logic_hold_slack, pending with the flow |

The review of this revision and what was changed for each finding are in Design review, section "Review of revision 3".
