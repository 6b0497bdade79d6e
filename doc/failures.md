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

With the cascode gates on ng, cco1 drifted after the bias bypass opened and was still more than 2% from its settled frequency at the end of the startup bench (21 us at tt and at ss_cold), as the first-round cells had: the core's swing couples into the filtered gate through the cascodes, and nothing but the filter holds it. The w=8 l=8 units also put about 60 pF on ng, which the 1 uA reference slews for some 40 us after the supply ramp. A further round put the cascode gates on a node of their own (nb), filtered from ib and bypassed like ng, and held by 1.8 pF of MIM capacitor. Attempts (cco1_noise, .noise, schematic; direct runs used signoff's header):

| Attempt | k_n, per V | Outcome |
|---|---|---|
| nb filter, sinks as built | 56.3 / 71.7 / 46.2 | startup met; trim_range 32.1% at ff_hot against 32.4% |
| 0.2 V degeneration, units w=16 l=1, nb 110 mV above the diode | 16.6 at tt | sinks at 48 to 64 mV of Vds, not saturated |
| 0.17 V, nb 165 mV above the diode | 20.4 / 24.1 / 18.6 | cco1_linearity 2.98% at ss_cold, cascodes in triode at 1.5 times ib |
| units w=24 l=1 | 18.2 at tt | startup 24 us at ss_cold, frozen 2.2% slow |
| 0.12 V, units w=4 l=4, cascodes w=64 | 24.1 / 26.3 / 22.8 | startup fails at tt and ss_cold |

At 3 kHz the signal mirror alone gives about 9.5 per V and the DAC 1.4 to 2.2 per V, which is already over 5. On the centre side the ss_cold headroom at 1.5 times ib caps the degeneration near 0.12 V, and ng can charge about four times the present gate area from 1 uA before the bypass opens at ss_cold. The cell keeps the nb filter with the w=2 l=2 units. cco1_noise_factor stays unmet and is listed in signoff/pending.

## CCO gain after trim low at ff_hot

The trim scales the signal mirror with the centre current, so a CCO's gain after trim should stay at 16.384 MHz over its core current. At ff_hot, where calibration ends at code 0 to 2, the cco_sweep bench measured the gain after trim 15% low for cco1 and 25% low for cco2 (CI reproduction, schematic), against about 4% at tt and ss_cold. The loop coefficients a, c, g and b fell by about 20% there, the DC offset was 6.6% FS and dc_linearity 1.02% FS.

A sweep of frequency against core current (±10% about the searched code) gave a relative gain d ln f / d ln I of 0.81 (cco1) and 0.71 (cco2) at ff_hot, 0.90 and 0.86 at tt. The on drain still sat on its clamp, but the resistor pull-up carried the clamp voltage over R, which left the clamp only 52% of cco1's core current at ff_hot (40% in cco2). The clamp voltage, and with it the ramp, then grew with the current: cco1's ramp grew as I^0.20 at ff_hot and I^0.106 at tt, which accounts for the whole deficit. Attempts (cco1's relative gain at ff_hot / tt / ss_cold, private sweep deck):

| Attempt | Relative gain |
|---|---|
| resistor pull-ups twice as long | 0.95 / 1.03 / 1.10, the off drain no longer recovered at ss_cold |
| three and four times as long | 1.15 and 1.60 at ff_hot, off drain 90 and 150 mV short of vdd |
| cross-coupled pfet_01v8_lvt pull-ups, w=1, w=2 and w=4 (l=0.35), resistor four times as long | 0.92 and 0.95 at ff_hot, w=4 latched |
| pull-ups w=2 l=0.5 | cco2's off drain no longer recovered at ss_cold |

The cells keep the w=2 l=0.35 pull-ups in cco1 (w=0.6 in cco2) with a long start-up resistor, and their timing capacitors shrink to 8.06 um and 4.1 um a side to keep code 16 in place. cco_sweep then gave gain errors of -1.3 / +0.5 / +0.3% (cco1) and +1.9 / +3.1 / +0.7% (cco2) at tt / ss_cold / ff_hot on those cells alone (schematic). trim_step at ss_cold rose from 2.87 to 2.92%, because cco2 now follows its current step (1/38) more closely.

## CCO1 threshold jitter

cco1_jitter read 22.7 / 28.6 / 19.6 ps a period (tt / ss_cold / ff_hot) against 12. With the cross-coupled pull-ups the held copy of the cco1_noise bench, which gives the off drain's density, had its drain 1 at 0.9 V, but that node is now the gate of drain 2's pull-up. The bench now takes drain 1's on level from the quiet transient, which it runs first. Attempts, on the jitter transient alone at tt (5 us, seed 1, about ±20% scatter):

| Attempt | Jitter, ps |
|---|---|
| cross-coupled w=2 pull-ups, the bench's old bias | 22.6 |
| w=3 with 100 fF from each drain to vdd | 21.8, relative gain 1.14 at ff_hot |
| w=2 pull-ups, the pull-up's noise at its real bias | 15.4 (18.8 at ss_cold, 22.9 at ff_hot) |

The on drain's share scales as one over the root of core current times ramp. The core current is held by the power line and the ramp by the ss_cold headroom, where the timing nodes already reach down to 0.37 V. The off drain's share falls only as the pull-up current rises, which the latch at ff_hot bounds. cco1_jitter stays unmet.

## Power over 150 uW

The calibrate bench at tt measured 151.8 uW over 64 clocks after calibration (CI reproduction, schematic). The gm draws 35.2 uA against its 26 uA line, which its distortion fixes cost, and the DAC reference now runs at 2 uA to settle inside the bias hold (2.7 uW). The DAC reference was then halved to 1 uA, which still settles the unit gates within 1 mV 4 us before the bypass opens at ss_cold, with a w=0.5 bypass switch whose release no longer kicks the CCO2 legs past the 2% band (startup bench at tt, 11.8 us). An operating point of the startup blocks at tt drew 0.94 uA (1.7 uW) less.

## CI over its CPU budget

The CI reproduction of 2026-12-20 (commit 0617c4e) took 236 CPU-minutes against 160. The cpu_seconds that spice.run writes into every command-bench log put dc_transfer at 69 (its trim search 20), calibrate at 33, loop at 23, cco_sweep at 15 and startup at 13. The cco1_noise bench, a plain deck, ran its two 5 us jitter transients at 50 ps steps with the held copies, the bias bank and the DAC still in the circuit, and cost 1178 s at tt. Steps taken, each at tt (schematic):

| Step | CPU before | CPU after |
|---|---|---|
| cco1_noise: the transients on the free-running copy alone, in their own deck, both at once after .noise | 1178 s | 196 s |
| trim searches of dc_transfer and cco_sweep over 40 cycles, figures still over 100 | 300 s (cco_sweep) | 252 s, same codes and figures |

Two more were tried and not kept. Running the DC levels one after another in one deck saves the reset and bias hold at every level but the first, but the first integrator was still settling 10 clocks after the step to +0.25 V (XOR duty 0.73), and that level's sinc2 mean moved by 0.017 code against its own run. reltol at 3e-3 took a fifth off each clock and left a 20-clock run's codes unchanged, but over a whole DC point it moved the +0.25 V mean by 0.05 code and the gain error from 0.98 to 4.3%. With the current and charge of each block set by millivolts on degenerated gates, the default tolerance is kept. The trim bench over 5 periods instead of 10 saved 17% and moved the steps by up to 0.05%, so it was not kept either. The signoff run after the cell revisions of 2026-12-21 still took 234 CPU-minutes, because the converter benches had grown from 125 to 162 CPU-minutes. The DAC's NOR-pair drivers accounted for 17% of a converter clock and were taken out again (DAC charge error at ff_hot). The CI reproduction of the next commit (fd1e13c) took 181 CPU-minutes and 24 minutes on eight cores, with the converter at 2.0 to 2.5 s a clock, and ci_cpu stays in signoff/pending.

The model bench (nine runs, 32 CPU-minutes), the model's block runs and DC points inside dc_transfer, the flow (4 CPU-minutes), the logic testbench around the model and two more planted faults then took the CI run of commit 0bc308b to 266 CPU-minutes and 44 minutes on eight cores. The planted model fault reruns the model bench at every corner and sample, because the row it moves is judged there. Its reproduction on commit b1ce050, whose planted model fault runs all nine model runs to the end, took 305 CPU-minutes and 54 minutes. Nothing was cut in this step, and ci_cpu stays in signoff/pending. The cco_follow bench (25 CPU-minutes) and the calibrate bench's runs with two mismatch samples at ss_cold and ff_hot (about 45) then took the CI run of commit 4072988 to 358 CPU-minutes and 64 minutes on eight cores, with dc_transfer at 90 and its whole-converter clock at 3.1 to 3.2 s, where the same DC points cost 78 and 2.0 to 2.5 s in the run of 0bc308b. Run again alone on the idle machine, the tt deck of the first DC point took 266 s (1.94 s a clock), and 261 s with cco2 as before, so the rise in CI came from sharing the cores. The CI reproduction on commit 0822001, the only work on the machine, took 204 CPU-minutes with every figure the same and the converter under its 3 s a clock (README, CPU).

## CCO centres move when the bias filter opens

Calibration holds the bias bypass closed, so the logic trims each CCO with its centre gate ng tied to the reference diode. Rerunning the calibrate bench's reduced deck by hand (tt and ff_hot, calibrated trims, CI reproduction cells) with the bypass held closed and then open gave these CCO frequency errors:

| Corner | cco1 closed | cco1 open | cco2 closed | cco2 open |
|---|---|---|---|---|
| tt | -0.69% | +0.56% | +0.24% | +0.64% |
| ff_hot | +1.46% | +3.09% | +1.60% | +2.16% |

With the filter open ng sat on average 2.8 mV above ir at tt (0.3 to 8.1 mV), and the cascode sources under the core swung by 24 mV. The core's switching couples into the filtered gate, and the two diode-connected devices of the filter, whose wells both sit on ir, conduct unequally and rectify it. Through the 0.1 V degeneration 2.8 mV is about 1.3% of the centre current. This is the 1.5% that cco1_calibrated missed by at ff_hot. A 6.8 pF MOS capacitor on cco1's ng (nfet w=20 l=20, two) brought the step on opening to 0.22% at tt and 0.29% at ff_hot, and start_us stayed at 9.5 us (tt) and 11.5 us (ss_cold) in the startup bench.

## DC points move with the simulator's trajectory

The same DC point at +0.25 V and tt gave sinc2 means of 4.855, 4.872 and 4.906 in three runs that differed only in numerical settings or history, while -0.25 V and 0 V stayed within 0.003 code. Each quarter of the 96 codes moved by the same amount, so the shift is in the mean and not in the sinc2 weighting. dc_linearity and the gain rows are therefore uncertain by about 0.02 code (0.6% FS) from one run, which is as large as the margin at ff_hot.

## DAC charge error at ff_hot

dac_charge_error read 1.08 fC at ff_hot against 1 fC (0.92 at tt). A 16-clock copy of the bench at ff_hot with ammeters on unit 0's cascode, switches and dump split its 1.10 fC three ways. About 0.7 fC came from the cascode drain, which sits one switch drop above whichever node the leg steers to. The shared CCO1 dump sat at 0.71 V while the CCO1 input sat at 0.52 V, so the node fell 0.15 V at every turn-on and its 5 fC/V emptied into the CCO. A dump matched to the CCO input, tried first, could not hold because the shared dump carries 4.5 to 6 uA as the code moves, which is why it gave 1.36 fC. About 0.15 fC came from the switch timing, where the dump switch cut off early on en's rising edge and came back late on its falling edge. The remaining 0.2 fC is the bench's own, because out1 is still settling in the on window. Attempts (unit 0, the debug deck at ff_hot, schematic):

| Attempt | charge1, fC |
|---|---|
| as landed (bench: 1.08) | 1.10 |
| CCO1 cascode narrowed to w=1.5 | 0.70 |
| and NOR-pair drivers, own dump w=9 l=1 | 0.39 |
| and own dump w=36 l=4 with 50 kohm, at the CCO1 input's density | 0.30 |

The same on the CCO2 legs completed the fix. The dac_charge bench then gave 0.28 / 0.35 / 0.46 fC at tt / ss_cold / ff_hot. The whole converter, however, took 17% more CPU a clock with the NOR pairs (78 s against 67 s for the same 26-clock run at tt, run side by side), which put the loop bench at 3.6 s a clock. The NOR pairs were taken out and the units are driven by their inverters again, with the narrow cascodes and own dumps kept: 0.69 / 0.73 / 0.66 fC at tt / ss_cold / ff_hot and 0.46 to 0.66 fC at the crossed corners (dac_charge, schematic).

## Model and transistors disagreed on the DC transfer

The first dc_transfer run with the model (tt, signoff sim of 2026-12-21, schematic) put the model's mean codes 0.036 to 0.045 code below the transistor points at -0.25, 0 and +0.25 V, a model_error_pct_fs of 1.35% FS against 0.5%. The offset was the same at the three points, as a CCO1 centre error of 0.29% would give. The model took each CCO's centre from the trim search's reduced deck, which starts from an operating point with the bias filters open. The loop starts with the bypass closed, as calibration does, and the held gates keep that level after the release. A rerun of the reduced deck at the found trims (16 and 15) with the bypass held closed for 8.3 us and then opened gave cco1 at -0.717% before the release and -0.714% after it, against -0.437% with the filters open from the start (cco2 -1.42% and -1.38% against -1.06%). The model in dc_transfer now takes its centres from a reduced-deck run with the bypass closed (model_cco1_error_pct and model_cco2_error_pct). The rerun at tt gave 0.141% FS, and the CI run of commit 0bc308b 0.148, 0.211 and 0.205% FS at tt, ss_cold and ff_hot. The trim search and the calibrate bench's centre run still start with the filters open, so their centre figures read about 0.3% fast for cco1 (signoff/pending, centre_run_bypass).

## Model bench over its CPU line

The model bench must fit three samples at three corners in about 20 CPU-minutes, 133 s a run. A run at tt (signoff sim, nominal sample) took 230 s: 58 s of trim search and 70 s of CCO curves on benches/model_cco.sp, 22 s of DAC transient, 35 to 41 s of jitter transients, 4 s of gm and 13 s of model. The CCO decks run at 1 ns steps and still cost 10 to 14 s a search step, and removing the bias bank or KLU did not lower that (13.2 and 14.5 s for the same step). The jitter transients were cut from 154 s to 27 to 41 s by 200 ps steps and 47 periods, whose figure then scatters by about ±30% from run to run (14.8 ps at tt against the cco1_noise bench's 16.9 ps). The DAC charge per unit is measured over whole CCO cycles, because the dac_charge bench's one-clock windows carry CCO1's ripple, and it reads 0.1 to 0.3 fC below that bench. In the CI run of commit 0bc308b its nine runs took 32.4 CPU-minutes (signoff/pending, ci_cpu).

## Logic power far above its line

The routed logic (flow bench, tt_025C_1v80, clocks at their rates after calibration) drew 95.7 uW with the stock clock trees, against the plan's 3 uW for the synthesised logic. The clock trees alone were 70 uW. Trees of clkbuf_2 and clkbuf_4 without dummy loads gave 84.0 uW, clkbuf_1 and clkbuf_2 gave 78.5 uW, and turning off the latency balancing of the gated counter branch gave 73.2 uW. What is left is in the RTL: 124 flip-flops clocked all the time, about 100 of them on clk, and the popcount and rotation logic switching every clock. The goal power_with_logic_uw reads 224.7 uW against 150. Gating the idle calibration registers after cal_done with the kit's integrated clock gate is the next step.

## SNDR of the model below 70 dB

The model at -3 dBFS (model bench in the CI run of commit 0bc308b, three mismatch samples, parameters from each corner's block runs) gave 63.7 to 64.4 dB at tt, 61.7 to 64.6 dB at ss_cold and 64.1 to 65.2 dB at ff_hot. In the sweeps of make model_sweeps (2026-12-21, nominal sample) the SNDR follows the input about 70 dB above it from -70 to -10 dBFS, so the noise floor alone allows about 67 dB at -3 dBFS, and the gm's third harmonic (-69 to -74 dB from its cubic) takes the rest. The same model with ideal blocks and no noise gave 79.1 dB at tt. The noise floor is the CCO1 node's (k_n of 37 to 48 per V against the 5 of the plan) and the Schmitt threshold jitter, both already on signoff/pending at block level.

## Planted model fault not caught

The first fault planted for the model, the DAC's coupling leg drawn with 28 units in place of 14, was not caught in the CI run of commit 0bc308b. The model's trim search fed cco2 the calibration current with half the doubled coupling, 5.43 uA, and at ff_hot sample 2 cco2 stopped at code 16 with its output stuck at the supply, so that run gave no figure and the row could not be judged. The seven runs that finished gave loop_stability figures of 0.55 to 0.98 cycles, so the slip would not have failed every corner either. The planted fault is now feedforward_sign, the gates of the gm's two feedforward copies swapped, which inverts out2 without moving any calibration current. With it the model bench gave integrator_peak_cycles 1.007 and SNDR 13.3 dB at tt and 1.007 and 12.8 dB at ff_hot (signoff sim of a patched copy, nominal sample). The block run of the gm had refused an out2 of the wrong sign as a measurement error, which would have made the fault a crash and not a catch. It now reports the transconductance it measures, and the model follows it. The stop of cco2 at 5.43 uA and code 16 at ff_hot was its output comparator's (CCO2's output lost its edges at the loop's upper input currents, below).

## CCO2's output lost its edges at the loop's upper input currents

The cco_follow bench (cco_follow runs of 2026-12-21 on commit 3331fce's cells, three mismatch samples at each corner) counted cco2_out's full-swing edges against the core's cycles over 1 to 8 uA into in. At every corner and sample cco2_out stopped at the supply from some level on: from 6 uA at code 31 at tt (28 MHz), from 6 uA at code 27, the calibrated code, at ss_cold sample 2 (20.5 MHz), and from 6 uA at code 16 and 4 uA at code 31 at ff_hot, with 34 to 207 edges lost in a run. The calibrate bench at ss_cold, mismatch sample 1, could not measure cco2 after calibration (24 output edges in 8.5 us). cco1_out followed its core everywhere. The comparator's tail was a fixed 0.5 uA copy of the centre reference, and twice the tail slews its output node, so co fell short of the first inverter's threshold once the core ran above about 20 MHz, while the core runs up to 47 MHz (code 31, 8 uA, ff_hot). Smaller mirror devices in the comparator (every pfet l=0.25, the nfet mirror w=1 l=0.5) changed nothing at ss_cold sample 2. A fixed 1 uA tail followed at ss_cold but left co's top at 0.99 V of 1.98 V at 47 MHz at ff_hot. The tail now adds to the fixed 0.5 uA a copy of the in current through 8 of the in diode's 63 fingers with their own resistor, so the comparator's slew follows the core's frequency. With it (signoff sim runs of 2026-12-21, schematic) neither output lost or added an edge at any level, code, corner or sample, the calibrate bench with mismatch samples 1 and 2 ended with CCO1 at -0.20 to +0.11% and CCO2 at +1.27 to +1.36% at ss_cold and at +0.25 to +1.21% and +1.02 to +1.25% at ff_hot, and the analog core's power at tt rose from 151.5 to 153.2 uW. The transistor loop's return from -150% of full scale (make overrange, tt), flagged in 20 of its last 24 clocks at zero before, was clear from its first clock at zero; the return from +150% was unchanged.

## gm noise above 40 uVrms at 105 C

The locked gm_noise row runs each corner at -40, 27 and 105 C. At 105 C the gm_noise bench (CI run of commit 4072988, schematic, .noise) gave 41.7 uVrms with typical transistors and 44.1 uVrms with slow transistors and high-resistance passives, against 40. Thermal noise rises with temperature, and the degeneration's resistance rises with the passives and with temperature, which lowers the transconductance that the noise is referred through. A .noise run of the same deck at ss, 1.62 V and 105 C with each source's share printed put 38% of the noise power in the fold sinks and their degeneration, 17% in the tails, 23% in the out1 flip, 12% in the out1 copies, 5% in the diodes' degeneration and 3% in the pair's.

Every source is a weak-inversion device over a resistor, so its noise power goes as its current over its degeneration drop, and each drop already takes the room that the 0.2 to 0.7 V input, the 0.45 to 1.0 V CCO node and the 1.62 V supply leave. The sinks are 53 mV above saturation at ff_hot, the tails 99 mV at ss_cold and the out1 flip 58 to 86 mV at ff_hot and tt. The out1 stage's share is set by the out1 transconductance and full scale, whatever the split between the pair and the copies. In the pair and its tails and sinks the noise power goes as their current over the square of the transconductance, while the third harmonic of the pair's own current (-75 dB at tt, which sets the gm's figure) goes as the cube of the transconductance over the current. With the third harmonic held, the front end's noise power falls only as the inverse of its current, and 40 uVrms at ss and 105 C would take about half as much front-end current again, some 15 uA or 27 uW.

Attempts, each a variant of the gm run through the gm_noise, gm_dc and gm_hd3 decks at the locked corners (schematic, 2026-12-21), with noise at 105 C, the gm's supply at tt and the third harmonic at its worst load level:

| Attempt | Noise at 105 C, ss / tt, uVrms | gm supply, uA | HD3, tt / ss_cold / ff_hot, dB | Headroom, tt / ss_cold / ff_hot, mV |
|---|---|---|---|---|
| kept design | 44.1 / 41.7 | 35.2 | -70.9 / -79.9 / -67.0 | 85.7 / 85.9 / 52.7 |
| 1. the out1 flip's diode twice as wide, fed by a copy of twice the current | 42.1 / 39.9 | 36.7 | -70.2 / -81.3 / -66.4 | 83.5 / 85.6 / 52.7 |
| 2. pair degeneration 0.79 times and 72 diode units, so k1 = 1/3, branch at 4.8 uA | 39.6 / 37.5 | 36.1 | -66.9 / -74.6 / -63.9 | 98.3 / 88.3 / 53.8 |
| 3. attempts 1 and 2 with the tails and the branch 1.26 times | 38.7 / 36.6 | 40.8 | -68.4 / -86.8 / -65.0 | 93.3 / 87.9 / 53.7 |
| 4. attempt 1 with the fold level 60 mV higher and the sinks' degeneration 1.6 times | 39.6 / 37.6 | 39.0 | -69.7 / -80.4 / -63.5 | 63.8 / -0.5 / 37.4 |

Attempts 2 and 3 reach 40 uVrms by raising the third harmonic at ff_hot by 2 to 3 dB (26 to 43% in amplitude), and attempt 4 also leaves the fold cascodes out of saturation at ss_cold. With attempt 2 the model bench (signoff sim at tt and ff_hot, three mismatch samples each) gave an SNDR of 63.3 to 64.8 dB at tt and 62.6 to 64.3 dB at ff_hot, against 63.7 to 65.4 dB and 64.2 to 64.5 dB in the CI run of commit 4072988. On attempt 1, a fold level 60 mV higher with the sinks unchanged took 2.3 dB from the third harmonic at ff_hot, because the pair's drains come closer to its sources at the low input. A search of 41 variants over the flip ratio, the diode count with the pair degeneration, the tail and branch currents and the pair and flip widths found none below 40 uVrms at ss and 105 C with its worst third harmonic within 0.8 dB of -67.0 dB (a tenth in amplitude) and at least 50 mV of headroom. The nearest gave 40.06 uVrms and -66.8 dB at 46.4 uA, 20 uW above the kept design and more than a tenth of the converter's power. Each fix trades the third harmonic, which sets the SNDR with the CCO1 node noise, or the power, both of which already miss, so the design is kept and gm_noise stays unmet at 44.1 uVrms.
