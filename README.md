# ratchet-phase

ratchet-phase is the telemetry ADC of a power-management chip. It is a second-order continuous-time sigma-delta modulator whose two integrators are the phases of two relaxation current-controlled oscillators (CCOs), built in SKY130 with 1.8 V devices only. It samples rail voltage and load current at 4.096 MHz (OSR 128) for a 16 kHz band, with a target of 70 dB SNDR under 150 uW. Full scale is ±0.5 V differential about a 0.45 V common mode, and the output is a 5-level code from 2 to 6.

```
inp,inn ─►[gm]═out1══►(Σ1)─►[cco1]─►[phase1: ring /4, XOR clk]─cpl─►[dac coupling leg]─►(Σ2)─►[cco2]─►[phase2: ring /14, samplers]─s[6:0]─┐
              ╚═out2 (feedforward, opposite sign)═════════════════════════════════════════▲                                          │
                             ▲                                                            ▲                                          │
                             └──── CCO1 legs ◄──[dac: 4 PMOS units]──► CCO2 legs ─────────┘◄── dac_en[3:0] ◄── [logic] ◄──────────────┘
iref ─►[bias]─► gm, cco1, cco2, dac      trim1 ─► cco1     trim2 ─► cco2     code[2:0], overrange, cal_done ◄── logic
```

## Results

Every figure below is from the schematic with estimated wire loads (nothing is drawn yet) and names the bench that made it. The command is `signoff run signoff/adc.toml` unless another is given. A blank corner was not run. The limits are the specification's.

Block and quantizer rows, from `signoff run signoff/adc.toml` of 2026-12-20 on the schematic (the run behind `make test`); trim figures are the worst of three mismatch samples:

| Row | Limit | tt | ss_cold | ff_hot | Status | Bench |
|---|---|---|---|---|---|---|
| cco_startup, both CCOs at full swing after ramp and reset | at most 20 us | 10.25 | 10.27 | 10.20 | met | startup |
| quantizer_code, ring codes against counted CCO2 cycles | 0 codes | 0 | 0 | 0 | met | rings |
| logic_bench, logic testbench failures | 0 | 0 | | | met | logic (Icarus) |
| logic_reset, outputs unknown after reset | 0 | 0 | | | met | logic (Icarus) |
| trim_range, reach each way from code 16 | at least 40% | 28.2 | 25.6 | 30.2 | not met | trim |
| trim_step, largest step between codes | at most 2.5% | 4.69 | 6.72 | 2.90 | not met | trim |
| cco1_linearity, CCO1 over ±50% of its input range | at most 2.5% span | 0.72 | 4.18 | 0.79 | not met | cco_sweep |
| gm_noise, input-referred, 100 Hz to 16 kHz | at most 40 uVrms | 38.7 | 36.0 | 40.9 | not met | gm_noise (.noise) |
| gm_headroom (project), smallest Vds - Vdsat | at least 50 mV | 63.2 | 55.0 | 41.7 | not met | gm_dc |
| gm_distortion (project), HD3 at -3 dBFS | at most -80 dB | -56.8 | -87.8 | -49.1 | not met | gm_hd3 |
| cco1_noise_factor (project), k_n at the CCO1 node | at most 10 per V | 31.2 | 39.9 | 27.9 | not met | cco1_noise (.noise) |

![CCO trim curves at the three corners](doc/plots/trim_curves.png)

The trim curves above (schematic, trim bench, first mismatch sample of each corner) are drawn by `python3 -m ratchet.plots` from the logs of the same run. At ss_cold cco2 tops out at 15.3 MHz, below the 16.384 MHz target; at ff_hot both CCOs start at the target at code 0.

Figures printed beside the rows: gm out1 -4.85 / -4.64 / -5.09 uS and out2 +2.63 / +2.52 / +2.76 uS (gm_dc, tt / ss_cold / ff_hot); Schmitt-pair threshold jitter 36.5 / 32.1 / 45.6 ps rms a CCO1 period (cco1_noise, .noise at the switching point).

Whole-converter rows, transistor level with the logic in Icarus through d_cosim. Their benches are in benches/converter.toml and run outside CI, because each clock costs about 50 s of CPU (see below):

| Row | Limit | Figure | Status | Run |
|---|---|---|---|---|
| loop_typical, slope of the sinc2 mean code from -0.5 to +0.5 FS | ±5% | sinc2 means 3.323 / 4.164 / 5.570 at -0.25 / 0 / +0.25 V (ideal 3.2 / 4 / 4.8); at +0.25 V 81 of 96 clocks in over-range | not met: the first integrator overruns at +0.5 FS, and the -0.25 V run printed a d_cosim error | `make loop`, tt, schematic, 2026-12-20, 49 to 51 s of CPU a clock |
| loop_corners, dc_linearity, dc_offset | | | not run | `make dc_transfer CORNER=...` |
| cco1_calibrated, cco2_calibrated, calibration_time, power | | | not run | `make calibrate CORNER=...` |
| model_agreement, sndr, loop_stability | | | not built | the real-number model |
| logic_setup_slack, logic_hold_slack, logic_route_violations | | | not built | the logic's OpenROAD flow |

Time of each bench in `make test`, from the last CI reproduction of 2026-12-20 (fresh clone, empty HOME, nothing else running; single-threaded ngspice, eight runs on eight cores, so each run's wall seconds are its CPU seconds; its figures equal those in the tables above):

| Bench | Runs | Seconds a run | Rows |
|---|---|---|---|
| trim | 9: three corners, three mismatch samples | 230 to 330 | trim_range, trim_step |
| startup | 3 corners | 190 to 490 | cco_startup |
| rings | 3 corners | 300 to 320 (13 to 14 s a clock, as the bench prints) | quantizer_code |
| cco_sweep | 3 corners, 6 to 7 ngspice runs each | 180 to 190 | cco1_linearity |
| cco1_noise | 3 corners | 120 to 150 | cco1_noise_factor |
| gm_hd3 | 3 corners | 36 to 40 | gm_distortion |
| gm_dc | 3 corners | 31 to 37 | gm_headroom |
| gm_noise | 3 corners | 1 to 2 | gm_noise |
| logic | 1 (Icarus) | 1 | logic_bench, logic_reset |
| fault ring_without_twist | the rings bench at 3 corners on a patched copy | 289 for the three | quantizer_code must fail |

The whole `bash .ci/run` took 19 min 12 s of wall time and 107 min of CPU on eight cores; the spec check's runs took 848 s of it and the fault 289 s. The loop bench, outside CI, costs 49 to 51 s of CPU a clock at tt: its 140 clocks a DC point take about 2 CPU-hours, one process for each of its three points.

The verdict of `signoff run signoff/adc.toml` is SIGNOFF OPEN: every failing item is listed, with its reason, in signoff/pending. Only SIGNOFF PASS is signed off.

## Set-up, main job and tests

```
python3 -m pip install -r requirements.txt
make build
```

`make loop` runs the main job, the whole converter at transistor level at the typical corner with its three DC inputs. `make test` runs the tests: pytest, then `signoff run` on every configuration in signoff/, then it prints signoff/pending.

The project needs these tools on the PATH: `signoff` (the sign-off command; its last line is the verdict), ngspice 45 with its XSPICE code models and the Icarus bridge for d_cosim, Icarus Verilog 13, GNU make and Python 3.11 with NumPy and pytest. The SKY130 PDK must be in $PDK_ROOT. matplotlib draws the datasheet's plots.

## Design

The input transconductor (gm) is a pfet_01v8_lvt pair, each device in its own n-well tied to its source, with split single-device tails and res_high_po degeneration between the sources. A folded cascode with NMOS difference mirrors gives two outputs of opposite sign: out1 (-4.8 uA/V) into CCO1 and the feedforward out2 (+2.6 uA/V) into CCO2. Both CCOs are cross-coupled NMOS Schmitt pairs with diode clamps and a cap_mim_m3_1 timing capacitor. Each adds its signal current, mirrored 1:1 by a degenerated cascode mirror, to a centre current from the bias bank with a 5-bit trim. CCO1 runs at four times the clock. A two-flip-flop twisted ring divides it by four, and its XOR with the clock is the first integrator's phase detector. The XOR steers a coupling current into CCO2. A seven-stage twisted ring counts CCO2 cycles modulo 14, and the logic differences its samples into the code. The code minus two selects that many of four DAC units by natural rotation, each with a leg into each CCO. The DAC's CCO2 legs and the coupling leg mirror cco2's trimmed centre current, so the loop coefficients do not move with CCO2's gain after trim.

The samplers take the rings on the rising edge of clk, and the logic acts on the falling edge, so the loop delay is half a clock. The nominal loop values are in doc/blocks.md with every block's ports. The noise transfer function is NTF(z) = (1 - z^-1)^2 / (1 - 1.219 z^-1 + 0.448 z^-2), from a = 0.30, g = 0.76, c = 0.45 and b = 0.55. The ideal DC transfer is a mean code of 4 + 3.2 V^-1 x (v(inp) - v(inn)).

Calibration, started by a rising edge on cal_start, shorts the gm inputs, holds two DAC units on and the coupling at half, and finds both trims at once by binary search. Each of the five steps counts both CCOs over 32 clocks and keeps its bit while the count is 129 or less. cal_done rises 193 clocks after the start in the logic testbench.

A few choices depart from the plan. CCO1 and CCO2 are two cells (cco1, cco2) of one design, because their core currents differ (20 and 6 uA) and only CCO1 will be drawn. The coupling leg sits in the DAC with the units it matches. The whole-converter benches (loop, calibrate, dc_transfer) run each DC point and each calibration as its own ngspice process, because one clock of the whole converter costs about 50 s of CPU. Every deck in which a CCO clocks kit flip-flops limits the step to 0.2 ns: the kit netlists carry no junction capacitance, and larger steps jump across the handover of their latches (doc/failures.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and adc_core.spice, which wires them |
| rtl/ | the logic in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks and deck fragments |
| ratchet/ | measurements and command benches (Python) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, the logic testbench, test inputs (cases/) and planted faults (faults/) |
| doc/ | blocks and ports, the design review, design failures |
