# ratchet-phase datasheet

ratchet-phase is a second-order continuous-time sigma-delta ADC for the rail-voltage and load-current telemetry of a power-management chip. Both integrators are the phases of relaxation current-controlled oscillators (CCOs) in SKY130 1.8 V devices. It samples at 4.096 MHz (OSR 128) for a 16 kHz band and gives a 5-level code from 2 to 6. Full scale is ±0.5 V differential about a 0.45 V common mode. A calibration trims both CCOs to 16.384 MHz in under 200 clocks, and an over-range flag marks inputs beyond the loop's range.

## Block diagram

```
inp,inn ─►[gm]═out1══►(Σ1)─►[cco1]─cco1_out─►[logic: ring /4]─ring0─►[detector: XOR clk]─cpl─►[dac: coupling leg]─►(Σ2)─►[cco2]─cco2_out─►[logic: ring /14, samplers, difference]─┐
              ╚═out2 (feedforward, opposite sign)══════════════════════════════════════════════════════════▲                                                                       │
                             ▲                                                                             ▲                                                                       │
                             └──── CCO1 legs ◄──[dac: 4 PMOS units, standing currents]──► CCO2 legs ───────┘◄── dac_en[3:0] ◄── rotation ◄── code ◄──────────────────────────────────┘
iref ─►[bias]─► gm, cco1, cco2, dac     trim1 ─► cco1     trim2 ─► cco2     bypass_n ─► cco1, cco2, dac     code[2:0], overrange, cal_done ◄── logic
```

A PMOS transconductor (gm) converts the input into two currents of opposite sign. out1 enters CCO1 and out2 is fed forward into CCO2. CCO1 runs at four times the clock, and its phase against four times the clock phase is the first integrator. The logic divides CCO1 by four, and the detector XORs the result with the clock. The XOR's duty cycle steers a coupling current into CCO2, whose phase is the second integrator. The logic counts CCO2 cycles in a modulo-14 twisted ring, samples it on the rising clock edge and differences the samples into the code. The code minus two selects that many of four DAC units by natural rotation, half a clock later, and each unit feeds both CCOs. The noise transfer function is NTF(z) = (1 - z^-1)^2 / (1 - 1.219 z^-1 + 0.448 z^-2).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | single supply |
| inp, inn | in | 0.2 to 0.7 V each | 0.45 V common mode, ±0.5 V differential full scale |
| iref | in | 1 uA into the IP | reference current |
| clk | in | 4.096 MHz | sample clock |
| rst_n | in | logic, asynchronous | resets the rings, the rotation pointer and the sequencer, and closes the bias bypass |
| cal_start | in | logic | a rising edge starts one calibration |
| code[2:0] | out | logic | CCO2 cycles in the last clock, 2 to 6, held at the rail of the input's sign while overrange is high |
| overrange | out | logic | the first integrator slipped; falls after 16 clocks without a slip |
| cal_done | out | logic | trims final |

The mean code is 4 + 3.2 V^-1 x (v(inp) - v(inn)) for an ideal converter, so full scale spans 2.4 to 5.6.

## Calibration

With rst_n high, the logic holds the bias filters' bypass closed for 32 clocks and then opens it. A rising edge of cal_start then starts one calibration (an edge that comes earlier waits for the bypass to open). During calibration the gm inputs are shorted, two DAC units stay on while rotating, the coupling is held at half and the bypass is closed again. Both CCOs are counted over 32 clocks for each of the five trim bits, and both 5-bit trims are found at once by binary search from code 16. A bit is kept while its count is at most 128 plus half a trim step, so the search ends on the code nearest 16.384 MHz. cal_done rises 194 clocks after cal_start, and the bypass opens again 5 clocks later.

The start-up figure covers the CCOs alone. After a supply ramp the gm's bias settles much later, and the code follows the input only once it has. The trims hold at the temperature and supply at which the calibration ran, and a change of either needs a new calibration (a rising edge of cal_start).

## Over-range

A slip of the first integrator, seen as a jump of two states in the sampled divide-by-four ring, raises overrange. While it is high the code is held at 2 when CCO1 ran fast (a low input) or at 6, and the DAC follows the live code. The flag falls after 16 clocks without a slip. On the model (logic testbench) a step to ±150% of full scale raises it within 9 clocks, and after the return to zero it falls within 11 clocks and the code follows the input again. The transistor loop at tt (`make overrange`, schematic, trims as pins, 2026-12-21 on the cells of commit 4072988) raised it within 7 clocks with the code at its rail. After -150% the flag was clear from the first clock back at zero, but after +150% the loop slipped again and had not settled 48 clocks later (signoff/pending, overrange_recovery).

## Electrical characteristics

At 1.62 to 1.98 V and -40 to 105 C, with iref at 1 uA and the clock at 4.096 MHz. Min and max are the lowest and highest figures over the three corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high passives) and ff_hot (ff, 1.98 V, 105 C, low passives) and their mismatch samples, and typ is the tt figure. Every figure comes from the `signoff run signoff/adc.toml` of the CI run on commit 4072988 (2026-12-21, fresh clone), unless the run column names another. Schematic means transistors with estimated wire loads, and model means the real-number model with its parameters from block runs on that schematic at the same corner. Nothing is extracted from a layout yet.

| Parameter | Condition | Min | Typ | Max | Unit | Run | View |
|---|---|---|---|---|---|---|---|
| SNDR | -3 dBFS, 1 kHz, 16 kHz band, three mismatch samples | 60.9 | 63.7 to 65.4 | 65.4 | dB | model | model |
| peak first-integrator excursion | -3 dBFS, three mismatch samples | 0.38 | 0.42 to 0.47 | 0.48 | CCO1 cycles | model | model |
| dynamic range | input level at which the SNDR reaches 0 dB, interpolated, nominal sample | 70.1 | 70.1 | 71.2 | dB | make model_sweeps (2026-12-21, cells before cco2's comparator change) | model |
| DC gain error | calibrated trims, sinc2 means at -0.25, 0, +0.25 V | -1.65 | 3.37 | 8.37 | % | dc_transfer | schematic |
| DC linearity | same points, deviation from the best-fit line | 0.026 | 0.026 | 0.082 | % FS | dc_transfer | schematic |
| offset after trim | same points | 1.74 | 2.89 | 3.32 | % FS | dc_transfer | schematic |
| model against transistors | same points, largest difference | 0.168 | 0.168 | 0.273 | % FS | dc_transfer | model and schematic |
| CCO1 frequency after calibration | against 16.384 MHz | -0.44 | -0.44 | 1.61 | % | calibrate | schematic with the logic |
| CCO2 frequency after calibration | against 16.384 MHz | 1.31 | 1.42 | 2.75 | % | calibrate | schematic with the logic |
| CCO1 frequency after calibration, mismatch | ss_cold and ff_hot, mismatch samples 1 and 2 | -0.20 | | 1.21 | % | calibrate | schematic with the logic |
| CCO2 frequency after calibration, mismatch | ss_cold and ff_hot, mismatch samples 1 and 2 | 1.02 | | 1.36 | % | calibrate | schematic with the logic |
| calibration time | cal_start to cal_done | 194 | 194 | 194 | clocks | calibrate | schematic with the logic |
| start-up | supply ramp to both CCOs within 2% of settled; the CCOs alone, the gm's bias settles much later (Calibration) | 11.9 | 11.9 | 12.9 | us | startup | schematic |
| supply power, analog core | 1.8 V, 27 C, after calibration | | 153.2 | | uW | calibrate | schematic |
| supply power, logic | tt_025C_1v80, after calibration | | 73.2 | | uW | flow | routed and extracted |
| gm input-referred noise | 100 Hz to 16 kHz, each corner at -40, 27 and 105 C | 30.3 | 32.5 to 41.7 | 44.1 | uVrms | gm_noise | schematic, .noise |
| gm third harmonic | -3 dBFS | -79.9 | -70.9 | -67.0 | dB | gm_hd3 | schematic |
| CCO1 node noise factor k_n | 3 kHz | 37.4 | 41.8 | 47.6 | 1/V | cco1_noise | schematic, .noise |
| CCO1 threshold jitter | a period | 12.4 | 16.9 | 18.2 | ps | cco1_noise | schematic, estimate |
| trim reach, smaller side | three mismatch samples | 33.1 | 33.7 to 33.9 | 34.6 | % | trim | schematic |
| trim step, largest | three mismatch samples | 2.54 | 2.54 to 2.66 | 2.82 | % | trim | schematic |
| CCO1 linearity after trim | ±50% of the input range | 0.44 | 0.52 | 0.57 | % span | cco_sweep | schematic |
| CCO output edges lost or added against the core | either CCO, 1 to 8 uA into in, codes 0, 16, 31 and calibrated, three mismatch samples | 0 | 0 | 0 | edges | cco_follow | schematic |
| fastest CCO2 core followed by its output | code 31, 8 uA into in, three mismatch samples | 27.2 | 35.8 to 35.9 | 47.2 | MHz | cco_follow | schematic |
| logic setup slack | ss_n40C_1v60 and ff_100C_1v95, 5% derate | | 19.15 | | ns | flow | routed and extracted |
| logic hold slack | same | | 0.147 | | ns | flow | routed and extracted |

The SNDR, the trim reach and step, the supply power and the gm's noise at 105 C miss the specification's limits, and the CCO1 noise factor and jitter and the gm's third harmonic miss the project's own. signoff/pending lists each with its reason.

The model's SNDR at -3 dBFS is set by the CCO1 node noise and the gm's third harmonic, and its noise is an estimate: ngspice has no periodic noise analysis, so the gm and CCO1 node noise come from .noise and the Schmitt threshold jitter from a transient with the .noise densities injected. The model agrees with the transistors on the DC transfer within 0.28% FS at every corner.

## Typical curves

The model's curves are from `make model_sweeps` (2026-12-21, tt, nominal mismatch sample, on the cells before cco2's comparator change), drawn by `python3 -m ratchet.model_plots` through `python3 -m ratchet.model_sweeps`. Each point is a model run with its parameters from the block runs of the same corner on the schematic. The other corners are tabulated in doc/model_sweeps.md.

![Output spectrum at -3 dBFS, model, tt](plots/model_spectrum.png)

The output spectrum of a 65,536-clock record at -3 dBFS and 1 kHz shows the second-order noise shaping above the band, a noise floor of about -90 dBFS a bin inside it and the gm's third harmonic at 3 kHz. The SNDR of this record is 63.2 dB.

![SNDR against input level, model, tt](plots/model_sndr.png)

The SNDR follows the input level about 70 dB above it up to -10 dBFS and reaches 64.4 dB at 0 dBFS. The dynamic range is 70.1 dB at tt, 71.2 dB at ss_cold and 70.5 dB at ff_hot.

![DC transfer and its error, model, tt](plots/model_dc_transfer.png)

The DC transfer over ±0.6 V in 101 points has a gain error of 2.71%, an offset of 2.62% FS and a deviation from its best-fit line of 0.037% FS over full scale at tt. The plot's title gives the fit over the whole sweep. Beyond full scale the mean code approaches the rails of 2 and 6.

![CCO trim curves at the three corners](plots/trim_curves.png)

The trim curves of both CCOs (trim bench, schematic, first mismatch sample of each corner, CI run of commit 4072988, drawn by `python3 -m ratchet.plots`) reach 16.384 MHz at every corner. Code 16 sits near the typical corner's target, and the slow corner trims high and the fast corner low.

CCO1 is not drawn yet, so this datasheet has no layout plot, and every figure above is from the schematic or from the model built on it.
