# Design failures

Each entry names what failed, the run that showed it, its cause and the fix. Figures are from the schematic at the corner given.

## CCOs did not start after the supply ramp

The startup bench at tt showed both CCO outputs stuck low for the whole 25 us after a 2 us supply ramp. The centre-current gates of cco1 and cco2, and the CCO1-leg gate of the DAC, sit behind back-to-back diode filters with a pole far below 100 Hz. After the ramp each filtered gate lagged its diode by about a threshold and took milliseconds to settle, so the core had only its input current and the Schmitt pair stayed balanced. A PMOS switch across each filter now shorts it while rst_n is low, which gives the power-up bypass that the architecture asks for.

## Power-up bypass stayed off at ss_cold

With a plain pfet_01v8 as the bypass, cco2 still did not start at ss_cold: the switch's source sits at the diode's 0.75 V, which does not turn a cold pfet_01v8 on. An NMOS half added to make a transmission gate fixed the start but broke the trim at tt, where both CCOs ran at 6 to 7 MHz whatever the code (trim bench, three mismatch samples). The NMOS diffusion on the filtered gate joined it to the substrate, and the simulator's gmin across that junction, against the filter's near-zero conductance, pulled the gate halfway down. A real junction's leakage would do the same at 105 C. The bypass is now a single wide pfet_01v8_lvt with its well on the unfiltered side, so no junction on the filtered gate goes to the substrate. Both CCOs start at every corner within about 10 us, set by the 10 us reset of the startup bench. A later startup run with cco1's bypass shorted to its own source (tried as the planted fault) gave a start time of 1.7 to 2.2 us at every corner, earlier than the intact cell's 10.25 us, so that fault could not be caught and the planted fault is now in the rings (tests/faults/ring_without_twist.patch). The next entry explains why.

## Twisted rings miscounted CCO cycles

In the first whole-converter runs at tt the seven-stage ring of phase2 advanced more often than CCO2 had cycles, and sometimes reached states that a twisted ring cannot reach (1101001 after 1000000). The differenced samples then read up to 7 where CCO2 gave 4 or 5 cycles, and the slip detector held over-range. The rings bench, whose stand-in clocks are XSPICE sources, showed no error.

A short deck of the bias, CCO2 and phase2 alone (4 uA into CCO2, tt) found the cause in the simulation, not the circuit. With ngspice's own step control the ring made 20 to 40 stage changes for 10 CCO2 cycles, and stages also changed at the falling clock edge; the slave node of a stage was seen to flip in one step while its clock was steady. The kit's flip-flop netlists carry no junction capacitance, so their internal nodes move in tens of ps, and the steps that the CCO's slow ramps allow (0.2 to 2 ns) jump across the handover of the master and slave latches. An XSPICE clock sets a breakpoint at each edge, which is why the rings bench was right; a CCO's edge sets none. Tighter tolerances did not cure it (reltol 1e-4, trtol 1, chgtol 1e-16, Gear integration, trapezoid damping all still miscounted); a step limit did. With at most 0.2 ns a step, the same deck made exactly one single-bit change for each CCO2 edge at tt (18 of 18) and at ss_cold (13 of 13), with no change between edges.

The converter decks then limited the step to 0.2 ns, which cost about 50 s of CPU a clock. Kit delay gates in the ring's D paths, tried first for hold margin, changed nothing and were taken out again. A heavier ring load, also tried, only moved the errors. The next entry replaces the kit cells.

## Loop would not lock with the trims at code 16

A DC run at tt with both trims at 16 slipped continuously. At code 16 both CCOs sit above 16.384 MHz by design. The first integrator must then hold 9.6 e1 + 3.1 e2 of offset on top of the quantization error, and together with the ring fault above it crossed the XOR's range. The loop bench uses the trim codes that the trim bench finds at tt instead.

## Loop overruns its first integrator at +0.5 FS at tt

The first whole loop bench that ran to the end (make loop, tt, schematic, trims 15 and 16 as pins, 140 clocks a point with the 0.2 ns step limit) converted -0.25 V and 0 V: sinc2 means 3.323 and 4.164 against the ideal 3.2 and 4, with the XOR duty between 0.32 and 0.66 and no over-range after the first 16 clocks. At +0.25 V the code sat at 6 and 81 of the last 96 clocks were in over-range; the XOR duty reached 0.01 and 0.995, so CCO1's phase left the detector's range and slipped again and again. The -0.25 V run also printed a d_cosim 'time reversal' error from the Icarus bridge at 31.4 us, so by the bench's own rule that run is void.

The cause was found in a rerun of the same netlist at +0.25 V (tt, 44 clocks, xtrtol=7 and the 0.2 ns step limit, with ammeters in a copy of adc_core on the gm outputs, the DAC outputs and both CCO inputs). The gm and the DAC delivered their budgets: out1 -1.21 uA and out2 +0.66 uA (4.85 and 2.63 uS), DAC units 1.45 uA on the CCO1 side and the coupling leg about 2.3 uA. The CCOs did not. A fit of each clock's CCO cycles against its mean input current gave 0.757 MHz/uA for cco1 (plan 0.819) but 1.32 MHz/uA for cco2, against the plan's 2.73 (16.384 MHz over a 6 uA core), with 13.4 MHz of cco2's frequency coming from its centre current alone. g, c and b, which are all cco2's gain times a current, were therefore about half their design values. At full XOR duty the coupling lifted cco2 only to 4.8 cycles a clock, while +0.25 V needed about 5.0 (2.97 DAC units, from the 1.45 uA unit and the 4.85 uS gm, and cco1's centre at trim 15). cco1 ran at 3.75 to 4.0 cycles a clock throughout, so the first integrator fell about a quarter cycle every clock and slipped.

The fix is in the CCO itself. Each CCO's signal mirror is now built of the same units as its centre sink and switched by the same trim bits, so the gain from its input after trim is the plan's (16.384 MHz over 20 uA for cco1, over 6 uA for cco2). The trim and cco_sweep benches print it at every corner, and the loop bench converts +0.5 V with no over-range clock allowed (project row loop_full_scale). In the CI reproduction of 2026-12-20 (schematic, tt, trims 15 and 15) loop_typical gave 0.98% and the +0.5 V point had no over-range clock.

## The project's own ring cells also miscounted at the converter's steps

The review of the first landing expected rings of the project's own cells, every device with junction areas, to hold their state over steps of 1 ns or more. The quantizer bench (rings clocked by transistor CCOs, about 30 clocks a corner, schematic) showed otherwise, in three attempts:

| Attempt | Ring errors at 2 / 1 / 0.5 / 0.2 ns a step | CPU a clock |
|---|---|---|
| static 22-device flip-flop with its own clock inverter, tt, 10 clocks | 34 / 16 / 4 / 0 bad ring states of 41 CCO2 edges | |
| the same at 2 ns with chgtol 1e-15 and 1e-16, and with an ideal supply | 25, 24 and 23 | |
| shared non-overlapping two-phase generator and a 20-device stage, whole bench | 13 (tt), 20 (ss_cold), 11 (ff_hot) wrong codes of 29 at 2 ns; 2 at 0.5 ns; 0 at 0.2 ns at every corner | 3.0 s at 2 ns, 6.0 s at 0.5 ns, 8.2 to 10.8 s at 0.2 ns |

In the waveforms a latch flipped inside one step while its own phase was closed, and with trapezoidal integration nodes kept ringing from step to step after each edge. A few femtofarads of junction charge cannot anchor a node over a 2 ns step, and about 30 fF on every storage node (some 10 uW) would have been needed. Gear integration at 2 ns left 1 wrong code of 29 but cost 11 s a clock.

The rings, their samplers and the CCO1 counter's clock gate therefore moved into the synthesised logic (revision 3 of the plan, reviewed in doc/design_review.rst). The XOR phase detector and the calibration multiplexer stay transistor cells (circuits/detector.spice). The whole converter then costs 1.5 s of CPU a clock at 0.5 ns steps at tt (26 clocks, landed CCOs), and the quantizer bench counts every CCO2 edge right at the converter's step.

## CCO periods depend on the simulator's step

Found while measuring the start-up bench at 2 ns steps: the periods of a free-running CCO scattered by about 2%, and its mean frequency was high. A deck of the CCOs with their bias, the gm and the DAC, started from the operating point (tt, 8 us), gave:

| Step limit | CCO1 frequency against 0.25 ns | Period scatter (1 sigma) | CPU |
|---|---|---|---|
| 0.25 ns | reference, 17.380 MHz | 0.017 ns | 77 s |
| 0.5 ns | +0.13% | 0.05 ns | 52 s |
| 1 ns | +0.8% | 0.30 ns | 34 s |
| 2 ns | +2.9% | 1.16 ns | 28 s |

reltol 2e-3, trtol 1 or 3, and Gear integration moved the error by 0.2% at most; the step limit sets it, because the solver steps over the onset of each regenerative switch. A 0.8% error would use most of the calibrated rows' 3% and put the model's CCO1 centre several tenths of a percent of full scale away from the transistor loop's. Every converter deck, the reduced centre deck and the start-up bench therefore run at 0.5 ns, so the error is the same 0.13% in each of them.

## gm third harmonic far above its budget

The first landing's gm gave HD3 of -56.8 dB at tt and -49.1 dB at ff_hot for a -3 dBFS tone (gm_hd3, schematic), against -80 dB. One DC sweep of the landed design with every device current saved (gm_hd3 deck at tt, ss_cold and ff_hot) found three sources. At tt the out1 copies carried 1.2 nA of third harmonic where their diodes predicted 0.43 nA: the diode current swung 64% at -3 dBFS, so each copy's source moved with its 0.2 V degeneration drop while its drain was held, and it nearly left saturation at the peaks. The diodes' own 0.87 nA came from the pair (0.45 nA) and the sinks (0.42 nA), because the fold node followed the log of the cascode current with the sink only 60 mV above saturation. At ff_hot the pair itself carried 3.1 nA (-55.6 dB), its source only about 0.2 V above the fold node at the low input. At ss_cold the tail and the pair were large and the -87.8 dB figure was a cancellation against the mirror stage.

The fix regulates each fold node with a small common-source amplifier on its cascode gate (loop margin in the gm_loop bench), self-cascodes the PMOS copies from their own diode's gate, and makes the tails and pair long and wide. The pair now sets the figure. Six attempts (schematic, replica load level, tt / ss_cold / ff_hot):

| Attempt | HD3, dB | Noise, uVrms | gm supply, uA |
|---|---|---|---|
| first landing | -56.8 / -87.8 / -49.1 | 38.7 / 36.0 / 40.9 | 32.3 |
| regulated fold, landed mirrors | -68.4 / -64.1 / -63.7 | 40.0 / 37.1 / 42.0 | 31.6 |
| and self-cascoded copies | -76.3 / -62.1 / -70.8 | 40.0 / 37.1 / 41.9 | 31.6 |
| and long wide tails, wide pair | -76.8 / -78.9 / -70.5 | 41.7 / 38.9 / 43.6 | 33.0 |
| kept design, k1 = 0.42 | -73.8 / -81.0 / -70.0 | 36.8 / 34.2 / 38.8 | 35.2 |
| R I_tail of 2 V or more kept, k1 = 0.33, 14.7 uA tails | -74.7 / -72.4 / -70.8 | 34.3 / 31.8 / 36.2 | 43.9 |
| at the 26 uA line of the power table | -65.6 / -68.9 / -62.7 | 32.9 / 30.4 / 34.9 | 26.5 |

With a 0.2 to 0.7 V input at 1.62 V the lvt pair's gate-source voltage moves 0.44 V between ss_cold and ff_hot. At ff_hot about 0.45 V is left under the pair's source, and the pair alone with ideal tails at 14 uA gives -81.6 dB only with its drains held at -0.5 V (-76.8 dB at 0.1 V, -71.5 dB at 0.2 V). Noise squared scales with the tail current over the signal current divided by the transconductance, while the supply scales with their product, so holding the noise while lowering HD3 costs current. gm_distortion stays unmet at its best figures, and the gm draws 35.2 uA against its 26 uA line.

## Centre currents still far from settled when the reset ends

Found while looking at the fault above, in a startup run at tt that saved cco1's inner nodes (12 us, same deck). While rst_n is low the bypass ties the filtered gate ng to the reference diode ib, so the bias bank's small current has to charge the gates of all the long centre and trim devices as well as its own. At the end of the 10 us reset ib had reached only 0.6 V, and ng followed it. When the bypass lets go, ib rises to 0.82 V within about 1 us but ng stays at 0.59 V, and the back-to-back diodes, with 0.23 V across them, close that gap over milliseconds. cco1 then runs at a steady 6.1 MHz at tt from 11 to 25 us, where its code-16 frequency with settled currents and the same inputs is about 17 MHz (trim bench). Its period changes when the bypass lets go, which is why the intact cell's start time is 10.25 us.

The startup bench judged only that the periods were steady, so cco_startup was met while the centre current was wrong. The logic now holds the bypass for 32 clocks after reset, and the startup bench judges each CCO's frequency against its settled value (next entries).

## DAC bias slewed for 20 us after the supply ramp

With the fix above, the startup bench at tt still gave 24 us (the end of the record): cco1 settled toward -2.4% of its settled frequency with a 3 to 4 us time constant and cco2 was still 0.7% away at 24 us. A rerun that saved the bias nodes showed the CCO references settled by 5 us, but the DAC's gate (idac) falling from 1.29 V at 3 us to 0.84 V at 24 us. The DAC's units present about 20 pF of gate, its 0.5 uA reference could only slew it, and the bypass release at 17.7 us froze the filtered CCO1-leg gate before it had arrived. The reference now runs at 2 uA (twelve units, bias leg m=4), which costs 2.7 uW, and start_us fell to 9.2 us at tt (startup bench, schematic).

## res_high_po mult does not divide the resistance

Two attempts built wider resistors as one instance with mult: the trim bits (mult = 2^k) collapsed the trim to a 6% range (trim bench, three corners), and the DAC's bias leg with mult=4 resistors gave 0.7 uA for 2 uA. In the kit's model mult only scales the mismatch of the sheet and head resistance, so each instance keeps the resistance of one segment. Every resistor is now one instance whose length gives its value.

## Trim bits not binary

The second-round CCOs stepped by 2.5 to 2.67% at codes that are multiples of four and by 2.1% elsewhere (trim bench, tt, schematic): bits 0 and 1 were about 4% weak against the larger bits. Their 0.35 um resistors had been sized with an effective width of w - 0.001, where the kit model narrows resistors under 0.69 um by a further 0.0672 (0.69 - w). Every bit is now sized with the model's effective width, and the bits of one CCO use one resistor width, so the steps at tt lie between 2.2 and 2.5% without a pattern.

## Trim changes kick the filtered centre gates

A probe of the second-round CCOs with the filter open (tt) moved the trim from 8 to 16 and saw ng drop 14 mV against its reference diode, about 10% of the centre current, as the switched sinks took their channel charge from the filtered gate. With the filter open the kick stays for milliseconds, so the trim that calibration finds would not hold. The logic now closes the bias bypass while cal is high and for 4 clocks after it, and the logic testbench checks both.

## First-round CCO input too slow for the loop

The first redesign of the CCOs for trim-scaled mirrors (units of w=2 l=20 everywhere) met the trim rows better but put about 36 pF on the mirror input, and the cco_input bench gave input time constants of 902 ns (cco1) and 769 ns (cco2) against 57 and 38 ns for the landed cells. In the converter the loop oscillated with the first integrator over the whole XOR range, and a behavioural model of the loop showed that an input pole beyond about 1.5 us destabilises it. Its calibrate run also found cco1 15% fast after calibration, because the filtered gate drifted about 40 mV as the core started (the cascode gates sat on it) and drooped when the bypass opened. The second round uses w=1 l=4 mirror fingers with 0.1 V degeneration, cascode gates on the unfiltered reference, and the project row cco_input_lag (100 ns). It gives 95 ns (cco1) and 73 ns (cco2) at tt.

## Trim reach and step

A step of at most 2.5% and a reach of ±40% cannot both be had with five bits (design review, first table, case 1). The trim must also span each CCO's corner spread: cco2's code-16 frequency moves by a factor of 2.0 between ss_cold and ff_hot, and 31 steps of 2.5% span a factor of about 2.1 once the frequency's curvature in current is counted. Three recorded attempts (trim bench, schematic, worst of three mismatch samples, tt / ss_cold / ff_hot):

| Attempt | trim_range, % | trim_step, % |
|---|---|---|
| first landing, kit-width binary devices | 28.2 / 25.6 / 30.2 | 4.69 / 6.72 / 2.90 |
| first round of trim-scaled mirrors, l=20 units | 24.6 to 33.6 | 2.40 to 2.51 |
| second round, binary bits, 24 and 22 fixed units | 33.6 / 34.4 / 32.4 | 2.48 / 2.67 / 2.52 |

In the third, cco2 at ff_hot reaches 16.16 to 16.44 MHz at code 0 and at ss_cold 16.66 to 16.85 MHz at code 31, so a larger step would be needed for more reach. The reach that calibration needs is kept, and trim_step stays unmet at its best figure.

## CCO1 node noise far above its budget

The second-round cco1 gave k_n = 288 per V at tt (cco1_noise bench, .noise, schematic), against the project row's 5 and the landed cell's 31. Its contributions at 3 kHz were led by the bias bank's devices and cco1's own reference diode, which the filtered centre gate should have kept out. Attempts, each in the .noise deck of the bench at tt:

| Attempt | k_n, per V |
|---|---|
| as built: cascode gates on ib, centre units w=2 l=2, filter diodes l=1 | 288 |
| filter diodes l=20 and centre units w=8 l=8 | 286 |
| and cascode gates on the filtered node ng | 51 |
| and cascodes w=4 l=1, eight fingers a side | 26 |
| centre units back to w=2 l=2, cascodes kept | 55 |

These are from the schematic.

With the cascode gates on ng, cco1 drifted after the bias bypass opened and was still more than 2% from its settled frequency at the end of the startup bench (21 us at tt and at ss_cold), as the first-round cells had: the core's swing couples into the filtered gate through the cascodes, and nothing but the filter holds it. The w=8 l=8 units also put about 60 pF on ng, which the 1 uA reference slews for some 40 us after the supply ramp. cco_startup was already met, so the cell keeps its cascode gates on ib and its w=2 l=2 units, at 288 per V. Reaching 5 per V needs a centre sink whose output resistance holds at ss_cold, or a separately filtered and held cascode bias, with the start-up shown again. cco1_noise_factor and cco1_jitter stay unmet and are listed in signoff/pending.

## CCO gain after trim low at ff_hot

The trim scales the signal mirror with the centre current, so a CCO's gain after trim should stay at 16.384 MHz over its core current. At ff_hot, where calibration ends at code 0 to 2, the cco_sweep bench measured the gain after trim 15% low for cco1 and 25% low for cco2 (CI reproduction, schematic), against about 4% at tt and ss_cold. The frequency of these cells is not proportional to their current, so a scaled current gives less than a scaled gain. The loop coefficients a, c, g and b fall by about 20% there (doc/blocks.md), the first integrator follows the input to 0.85 cycle, the DC offset is 6.6% FS and dc_linearity is 1.02% FS against 1%. cco1 also calibrated to +3.10% at ff_hot. No fix is made yet, and both rows are in signoff/pending.

## Power over 150 uW

The calibrate bench at tt measured 151.8 uW over 64 clocks after calibration (CI reproduction, schematic). The gm draws 35.2 uA against its 26 uA line, which its distortion fixes cost, and the DAC reference now runs at 2 uA to settle inside the bias hold (2.7 uW). No saving is made yet, and power is in signoff/pending.
