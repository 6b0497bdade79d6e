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

RESULTS_TABLE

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

A few choices depart from the plan. CCO1 and CCO2 are two cells (cco1, cco2) of one design, because their core currents differ (20 and 6 uA) and only CCO1 will be drawn. The coupling leg sits in the DAC with the units it matches. The whole-converter benches (loop, calibrate, dc_transfer) run each DC point and each calibration as its own ngspice process, because one clock of the whole converter costs 25 to 60 s of CPU.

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
