# ratchet-phase

ratchet-phase is the telemetry ADC of a power-management chip. It is a second-order continuous-time sigma-delta modulator whose two integrators are the phases of two relaxation current-controlled oscillators (CCOs), built in SKY130 with 1.8 V devices only. It samples rail voltage and load current at 4.096 MHz (OSR 128) for a 16 kHz band, with a target of 70 dB SNDR under 150 uW. Full scale is ±0.5 V differential about a 0.45 V common mode, and the output is a 5-level code from 2 to 6.

```
inp,inn ─►[gm]═out1══►(Σ1)─►[cco1]─cco1_out─►[logic: ring /4]─ring0─►[detector: XOR clk]─cpl─►[dac: coupling leg]─►(Σ2)─►[cco2]─cco2_out─►[logic: ring /14, samplers, difference]─┐
              ╚═out2 (feedforward, opposite sign)══════════════════════════════════════════════════════════▲                                                                       │
                             ▲                                                                             ▲                                                                       │
                             └──── CCO1 legs ◄──[dac: 4 PMOS units, standing currents]──► CCO2 legs ───────┘◄── dac_en[3:0] ◄── rotation ◄── code ◄──────────────────────────────────┘
iref ─►[bias]─► gm, cco1, cco2, dac     trim1 ─► cco1     trim2 ─► cco2     bypass_n ─► cco1, cco2, dac     code[2:0], overrange, cal_done ◄── logic
```

## Results

Every figure below is from the schematic with estimated wire loads, or from the real-number model whose parameters come from block runs on that schematic at the same corner (nothing is drawn yet). They come from the `signoff run signoff/adc.toml` that `bash .ci/run` ran on 2026-12-21 in a fresh clone of commit 4072988 with an empty HOME, unless another run is named. Trim, sndr, loop_stability and the output-follow figures are the range over three mismatch samples, and the calibrate sample rows over two. The limits are the specification's, or the project's own where the row is marked (project).

| Row | Limit | tt | ss_cold | ff_hot | Status | Bench |
|---|---|---|---|---|---|---|
| loop_typical, gain error of the sinc2 mean code, trims 16 and 15 as pins | ±5% | 3.37 | | | met | loop |
| loop_full_scale (project), over-range clocks at +0.5 V | 0 | 0 | | | met | loop |
| loop_corners, gain error after the trim search | ±20% | 3.37 | -1.65 | 8.37 | met | dc_transfer |
| dc_linearity, sinc2 means against their best-fit line | at most 1% FS | 0.026 | 0.032 | 0.082 | met | dc_transfer |
| dc_offset, reported | | 2.89 | 1.74 | 3.32 | reported | dc_transfer |
| model_agreement, model against transistors at -0.25, 0 and +0.25 V | at most 0.5% FS | 0.168 | 0.273 | 0.205 | met | dc_transfer (model and schematic) |
| cco1_calibrated, CCO1 after the logic's calibration | ±3% | -0.44 | 1.61 | -0.30 | met | calibrate |
| cco2_calibrated | ±3% | 1.42 | 1.31 | 2.75 | met | calibrate |
| cco1_calibrated_sample (project), CCO1 after calibration, mismatch samples 1 and 2 | ±3% | | -0.20 to 0.11 | 0.25 to 1.21 | met | calibrate |
| cco2_calibrated_sample (project), CCO2 after calibration, mismatch samples 1 and 2 | ±3% | | 1.27 to 1.36 | 1.02 to 1.25 | met | calibrate |
| calibration_time | at most 200 clocks | 194 | 194 | 194 | met | calibrate |
| power, 64 clocks after cal_done | at most 150 uW | 153.2 | | | not met | calibrate |
| logic_power, routed logic after calibration, reported | | 73.2 | | | reported | flow |
| power_with_logic_uw (goal), power plus logic_power | at most 150 uW | 226.4 | | | not met | calibrate, flow |
| cco_startup, both CCOs within 2% of settled. The start-up figure covers the CCOs alone. After a supply ramp the gm's bias settles much later, and the code follows the input only once it has. | at most 20 us | 11.9 | 12.9 | 12.2 | met | startup |
| trim_range | at least 40% | 33.7 to 33.9 | 34.4 to 34.6 | 33.1 to 33.3 | out of reach | trim |
| trim_step | at most 2.5% | 2.54 to 2.66 | 2.74 to 2.82 | 2.59 to 2.64 | not met | trim |
| cco1_linearity, after trim over ±50% of the input range | at most 2.5% span | 0.52 | 0.57 | 0.44 | met | cco_sweep |
| cco_input_lag (project), CCO input time constant | at most 100 ns | 87.7 | 90.2 | 90.7 | met | cco_input |
| cco1_output_follows (project), CCO1 output edges lost or added against its core, 1 to 8 uA into in, codes 0, 16, 31 and calibrated, three samples | 0 | 0 | 0 | 0 | met | cco_follow |
| cco2_output_follows (project), the same for CCO2 | 0 | 0 | 0 | 0 | met | cco_follow |
| cco1_noise_factor (project), k_n at the CCO1 node | at most 5 per V | 41.8 | 47.6 | 37.4 | not met | cco1_noise (.noise) |
| cco1_jitter (project), Schmitt threshold jitter a period | at most 12 ps | 16.9 | 12.4 | 18.2 | not met | cco1_noise (.noise, estimate) |
| gm_noise, input-referred, 100 Hz to 16 kHz, each corner at -40, 27 and 105 C | at most 40 uVrms | 32.5 to 41.7 | 34.2 to 44.1 | 30.3 to 38.8 | not met | gm_noise (.noise) |
| gm_headroom (project), smallest Vds - Vdsat | at least 50 mV | 85.7 | 85.9 | 52.7 | met | gm_dc |
| gm_distortion (project), HD3 at -3 dBFS | at most -80 dB | -70.9 | -79.9 | -67.0 | not met | gm_hd3 |
| gm_regulator_margin (project), phase margin | at least 45 deg | 68.5 | 74.9 | 59.2 | met | gm_loop |
| sndr, -3 dBFS 1 kHz tone in 16 kHz | at least 70 dB | 63.7 to 65.4 | 60.9 to 63.5 | 64.2 to 64.5 | not met | model |
| loop_stability, peak first-integrator excursion at -3 dBFS | at most 0.8 cycles | 0.42 to 0.47 | 0.38 to 0.48 | 0.43 to 0.45 | met | model |
| quantizer_code, ring codes against counted CCO2 cycles | 0 | 0 | 0 | 0 | met | rings |
| cco_output_edge (project), slowest CCO output edge | at most 1.5 ns | 0.92 | 0.96 | 0.94 | met | rings |
| cco_output_runts (project) | 0 | 0 | 0 | 0 | met | rings |
| dac_charge_error (project), charge per unit on/off pair | ±1 fC | 0.68 | 0.63 | 0.64 | met | dac_charge |
| dac_unit_match (project), largest unit deviation | at most 1% | 0.021 | 0.030 | 0.003 | met | dac_charge |
| logic_bench, logic_reset, failures and unknown outputs around the model | 0 | 0 | | | met | logic (Icarus) |
| logic_setup_slack, slow and fast with 5% derate | at least 0 ns | 19.15 | | | met | flow (routed, extracted) |
| logic_hold_slack | at least 0 ns | 0.147 | | | met | flow (routed, extracted) |
| logic_route_violations | 0 | 0 | | | met | flow |

The planted faults ring_without_twist (a patch to the RTL ring) and dac_unit_short (unit 2 of the DAC at m=8) are caught by quantizer_code and dac_unit_match, and rotation_by_code (the rotation pointer advanced by the code) by logic_bench. The fourth, feedforward_sign (the gates of the gm's feedforward copies swapped), moved loop_stability on the model to 1.007 cycles at every corner and sample and was caught. The calibration at tt started at a second phase of the CCO cycles (`make calibrate_phase`, outside CI) gave the same trims (15 and 15) after 194 clocks, CCO1 at +0.57% and CCO2 at +0.77%, on the cells of 2026-12-20. It was not rerun on the revised cells.

![CCO trim curves at the three corners](doc/plots/trim_curves.png)

The trim curves (schematic, trim bench, first mismatch sample of each corner) are drawn by `python3 -m ratchet.plots` from the logs of the same run. At code 31 at ss_cold the CCOs run at 17.3 and 17.7 MHz, and at code 0 at ff_hot at 13.2 and 13.5 MHz, so both reach 16.384 MHz at both ends. The model's curves (output spectrum, SNDR against input level and DC transfer) are in the datasheet (doc/datasheet.md), and the longer sweeps at each corner in doc/model_sweeps.md.

Each block's shortest benches were also run, outside CI, at the crossings of the specification's ranges (`make crossed`: ss_cold with low-resistance, low-capacitance passives; ff_hot at 1.62 V; ff_hot with high passives), on 2026-12-20 and again on 2026-12-21 for the benches of the revised CCOs and DAC (startup, trim, cco_input, dac_charge), both before cco2's comparator tail came to follow its input current. Start-up (12.1 to 17.9 us), the quantizer, the gm regulator, CCO1's linearity and the DAC's charge (0.46 to 0.66 fC) and matching hold there. gm_headroom (22.5 mV), gm_noise (46.2 uVrms), cco_input_lag (100.06 ns) and trim_step (2.59 to 2.69%) miss at one crossing or more, and are listed in signoff/pending. The loop at 150% of full scale each way (`make overrange`, tt, trims as pins, rerun 2026-12-21 on the cells of commit 4072988) raised overrange within 7 clocks with the code at its rail. After -150% it was clear from the first clock back at zero, but after +150% it slipped again and had not settled 48 clocks after the return to zero (signoff/pending, overrange_recovery).

The loop coefficients after trim, from the block benches of the CI run of commit 4072988, are in doc/blocks.md. They hold within 2.5% at the three corners.

### CPU

The whole `bash .ci/run` of commit 0822001, the only work on the machine, took 204 CPU-minutes (user plus system of every process and thread, from /usr/bin/time) and 37 minutes on eight cores. That is over the budget of 160 CPU-minutes for the whole of CI, and on two cores it would take at least 102 minutes against CI's limit of 120. The whole converter cost 1.2 to 1.5 s of CPU a clock at 0.5 ns steps in the loop and calibrate benches and 1.36 to 1.42 s in dc_transfer (seconds_per_clock), under the 3 s target. By the same sums as the table below, dc_transfer took 71 CPU-minutes, calibrate 42, the model bench 33, loop 27 and cco_follow 16. The table is the run of commit 4072988, which took 358 CPU-minutes and 64 minutes with 3.1 to 3.2 s a clock in dc_transfer, while the tt deck of its first DC point, run again alone on the idle machine, took 1.94 s a clock. The runs of 0bc308b and b1ce050 took 266 and 305 CPU-minutes, and the cco_follow bench and the calibrate bench's four mismatch-sample runs added about 70 of the difference to 4072988.

| Bench | Runs | CPU, minutes (run of 4072988) |
|---|---|---|
| dc_transfer | 3 corners: trim search on the reduced deck, three DC points of 148 clocks, the model's block runs and its three DC points | 89.6 |
| calibrate | 3 corners and two mismatch samples at ss_cold and ff_hot, about 250 clocks, 320 at tt with the power window | 77.6 |
| model | 3 corners, 3 samples: trim search and CCO curves, gm, DAC and noise runs, 65,536 model clocks | 32.6 |
| faults | four planted faults; feedforward_sign reruns the model bench nine times (31.6) | about 35 |
| cco_follow | 3 corners, 3 samples: trim search, four staircases of 8 us | 25.1 |
| loop | tt: four DC points of 148 clocks | 23.0 |
| cco_sweep | 3 corners: trim search over 40 cycles, centre, gain and a 9-point sweep over 100 | 12.2 |
| startup | 3 corners: power-up and settled decks | 10.7 |
| cco1_noise | 3 corners: quiet transient, .noise, noisy transient (the free-running copy alone) | 10.1 |
| flow | the logic through the stock OpenROAD flow and OpenSTA | 5.1 |
| rings | 3 corners | 2.1 |
| trim, dac_charge, cco_input, gm benches, logic, pytest | the rest of the total | about 35 |

The command benches' figures are the cpu_seconds that spice.run writes into each ngspice log, summed, with the model bench's own model runs and the flow's processes. The deck benches have no such figure, so they and the faults' deck runs are given by difference from the total. The runs shared eight cores with up to eight others, which raises each run's CPU time.

## Set-up, main job and tests

```
python3 -m pip install -r requirements.txt
make build
```

`make loop` runs the main job, the whole converter at transistor level at the typical corner with its DC inputs. `make test` runs the tests: pytest, then `signoff run` on every configuration in signoff/. `bash .ci/run` does both set-up steps and `make test`, and prints signoff/pending.

The project needs these tools on the PATH: `signoff` (the sign-off command, whose last line is the verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on signoff/pending), ngspice 45 with its XSPICE code models and the vlnggen script, Verilator and g++ (vlnggen builds the logic for d_cosim, and `make model` builds the model), Icarus Verilog (the logic testbench), Yosys and OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME (the logic's flow), GNU make and Python 3 with NumPy and pytest. The SKY130 PDK must be in $PDK_ROOT. matplotlib draws the datasheet's plots.

Longer runs are make targets: `make calibrate CORNER=...` and `make dc_transfer CORNER=...` run one corner of a whole-converter bench, `make calibrate_phase` runs the second calibration start phase at tt, `make overrange` runs the loop at 150% of full scale each way and back at tt, `make model_sweeps` runs the model's SNDR against input level and its DC transfer over ±0.6 V at each corner and writes doc/model_sweeps.md and the datasheet's model curves, and `make crossed` runs each block's shortest benches at the crossed corners (benches/crossed.toml).

## Design

The input transconductor (gm) is a pfet_01v8_lvt pair, each device in its own n-well tied to its source, with split single-device tails and res_high_po degeneration. A regulated folded cascode with NMOS difference mirrors gives two outputs of opposite sign: out1 into CCO1 and the feedforward out2 into CCO2. Both CCOs are cross-coupled NMOS Schmitt pairs with diode clamps and a cap_mim_m3_1 timing capacitor. Each adds its signal current, through a degenerated mirror, to a centre current from the bias bank. The 5-bit trim switches units of the centre sink and of the mirror output together, so a trim that restores the centre frequency also restores the CCO's gain from its input.

CCO1 runs at four times the clock. The logic divides it by four in a twisted ring, and the detector XORs the ring's output with the clock, which gives the first integrator's phase as a duty cycle. That duty steers a coupling current into CCO2. A seven-stage twisted ring in the logic counts CCO2 cycles modulo 14, and the logic differences its samples into the code. The code minus two selects that many of four DAC units by natural rotation, each with a leg into each CCO. The DAC also carries the coupling leg and the standing currents (1 uA into CCO1, 2 uA into CCO2) that keep both signal mirrors conducting.

The rings are sampled on the rising edge of clk, and the logic acts on the falling edge, so the loop delay is half a clock. The noise transfer function is NTF(z) = (1 - z^-1)^2 / (1 - 1.219 z^-1 + 0.448 z^-2), from a = 0.30, g = 0.76, c = 0.45 and b = 0.55. The ideal DC transfer is a mean code of 4 + 3.2 V^-1 x (v(inp) - v(inn)). doc/blocks.md gives every block's ports and the loop coefficients measured at each corner.

After reset the logic holds the bias filters' bypass closed for 32 clocks. Calibration, started by a rising edge on cal_start, shorts the gm inputs, holds two DAC units on and the coupling at half, closes the bypass again and finds both trims at once by binary search. Each of the five steps counts both CCOs over 32 clocks and keeps its bit while the count is at most 128 plus half a trim step. cal_done rises 194 clocks after the start.

The real-number model (model/) runs the logic's RTL unchanged around SystemVerilog equations of the gm, both CCOs, the DAC, the XOR and the coupling, with noise sized from .noise. The model bench takes every parameter from short block runs at its own corner and mismatch sample and judges the SNDR and the first integrator's peak over 65,536 clocks, and dc_transfer compares the model with the transistor loop at its DC points. doc/datasheet.md is the reference manual, and doc/blocks.md describes the model, the logic testbench, the SNDR measurement and the routed logic.

In simulation the logic is compiled by Verilator and runs inside ngspice through d_cosim. Every deck that feeds the converter or its trims steps at 0.5 ns with `.options klu xtrtol=7`, because a CCO's mean frequency depends on the step (doc/failures.md).

A deck run by hand must use the .spiceinit that signoff writes (build/signoff/adc/spice/.spiceinit, or the one under a `signoff sim` run's folder) in its working folder. Without its `ngbehavior=hsa` the same reduced deck read CCO2 4% slow at tt.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and adc_core.spice, which wires them |
| rtl/ | the logic in SystemVerilog, its d_cosim wrapper and its ngspice subcircuit |
| model/ | the real-number model of the analog core, the whole modulator around the logic, and the testbench of the model's long runs |
| flow/ | the logic's OpenROAD flow configuration, constraints and timing script |
| benches/ | ngspice decks and deck fragments |
| ratchet/ | measurements and command benches (Python) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, the logic testbench, test inputs (cases/) and planted faults (faults/) |
| doc/ | the datasheet, blocks and ports, the model's sweeps, the design review, revision 3 of the architecture, design failures |
