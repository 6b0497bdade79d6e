Design review
=============

The architecture has been reviewed five times, and the last table holds a finding filed after the landings. The first review found thirteen faults in the plan, which was fixed before any block was sized, and the second review raised six cases against the fixed plan. The review of the first landing read the circuits, benches and runs and made nine findings, which led to revision 2 of the plan. Revision 2 was reviewed by arithmetic before it was built (six findings), and revision 3, which moved the rings into the synthesised logic (see Revision 3 of the architecture), was reviewed as a proposal (eight findings). Each row names the bench, row or test that covers it today. Rows that are unmet or not yet built stand in signoff/pending. The figures in the failing cases are the reviews' own, worked from the plan or taken from the schematic runs named beside them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Five trim bits give 15 steps up and 16 down. At 2.5% a step the short side reaches 37.5%, below the 40% the specification asks for.
     - blocking, no circuit fix
     - Step designed to 2.4%, untrimmed typical centre about 6% high so both corners calibrate. The range row stays unmet at its best figure.
     - trim bench, rows trim_range and trim_step with three mismatch samples at every corner. trim_range is on signoff/pending while unmet.
   * - 2
     - A search that keeps a bit while the count is below 128 truncates, settling up to 3.2% low.
     - serious
     - Keep a bit while the count is at most 128 plus half a trim step in counts, the step taken from the first window at code 16, so the search ends on the nearest code.
     - logic testbench (tests/tb_ratchet_logic.sv, behavioural CCOs from 0.6 to 1.6 times the target); calibrate bench, rows cco1_calibrated and cco2_calibrated at every corner; the second start phase at tt is the make target calibrate_phase
   * - 3
     - Without feedforward the first integrator peaks at 4.1 a and leaves the XOR's ±1 cycle at ss_cold.
     - blocking
     - Input feedforward into CCO2 (gm out2), a = 0.3, peak budget 0.8 cycle.
     - loop bench at tt, row loop_typical, which also prints integrator_peak_cycles from the XOR duty and converts +0.5 V; dc_transfer, row loop_corners at every corner; row loop_stability on the model bench at every corner with three mismatch samples
   * - 4
     - Trim restores frequency but not K, so g and c would move with CCO2's gain.
     - serious
     - The trim scales each CCO's signal mirror with the same bits as its centre current, so the gain from the CCO input holds after trim. The coupling and DAC legs come from the reference bank.
     - cco_sweep bench, which prints each CCO's gain after trim at every corner; calibrate at every corner; row loop_stability on the model bench
   * - 5
     - Above about 125% of full scale the loop slips and reads mid-range.
     - serious
     - Slip detector on the sampled /4 ring, code clamp to 2..6, overrange flag, output code held at the rail.
     - logic testbench around the model (overload at ±150% of full scale and recovery), and `make overrange`, the transistor loop at ±150% at tt outside CI, whose slow recovery is listed in signoff/pending (overrange_recovery).
   * - 6
     - A pfet_01v8 pair has no headroom at ss_cold with a 0.7 V input.
     - blocking
     - pfet_01v8_lvt pair, single-device tails, folded cascode with low-Vds degenerated sinks.
     - gm_dc bench, project row gm_headroom at every corner
   * - 7
     - At low Gm the HD3 and noise limits conflict.
     - blocking
     - R I_tail of 2 V or more, output attenuated, fold devices 40 um or longer. Each fold node is now regulated by its own small amplifier.
     - gm_noise bench (row gm_noise), gm_hd3 bench (project row gm_distortion) and gm_loop bench (project row gm_regulator_margin) at every corner. gm_distortion is on signoff/pending while unmet, and its attempts are in Design failures, section "gm third harmonic far above its budget".
   * - 8
     - Current-source noise at the CCO1 node and mirrored bias noise take SNR to about 61 dB.
     - blocking
     - Degenerated sources, 1:1 signal mirror, centre current added at the core.
     - cco1_noise bench, project rows cco1_noise_factor and cco1_jitter at every corner; the model bench takes k_n and the jitter from its own short runs of the same decks
   * - 9
     - The first power table left out the coupling current and the ring power.
     - blocking
     - Signal-only mirror branch, CCO2 at 6 uA, calibration counter clock-gated after cal_done.
     - row power from the calibrate bench at tt; goal power_with_logic_uw with the flow bench's logic_power_uw
   * - 10
     - The model's CCO1 centre must agree within about 0.1% or its offset breaks the 0.5% FS agreement.
     - serious
     - The model takes the trim codes found at transistor level and CCO figures from block runs.
     - row model_agreement from dc_transfer at every corner, whose model takes the transistor trims, the reduced deck's CCO centres and the corner's own block runs
   * - 11
     - The transistor loop costs 2 to 4 s of CPU a clock, which puts CI over 30 minutes.
     - serious
     - Seconds per clock are measured first, and calibration and each DC point run as separate processes.
     - seconds_per_clock printed by the loop and calibrate benches, and the CPU of each bench in the README. The whole-converter benches run in CI.
   * - 12
     - Bridges default to a 1.0 V high level and pass mid-rail as unknown.
     - minor
     - Bridge levels and thresholds follow each corner's supply.
     - rings, startup, calibrate and dc_transfer benches at every corner, whose bridges take their levels from the corner's supply
   * - 13
     - A voltage coefficient was claimed for res_high_po.
     - not confirmed
     - The kit's model has none. The resistor is still drawn as series segments.
     - none needed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Status
     - Fix or rule
     - Covered by
   * - 1
     - The feedforward has a fixed ratio while CCO2's trim moves, and a moves with CCO1's trim, so at a fast corner the first integrator can pass 0.8 cycle.
     - fixed
     - The feedforward enters CCO2's trimmed signal mirror, so it scales with trim2 by construction, and CCO1's mirror holds a in the same way. The model must take a and b at both trim extremes.
     - cco_sweep bench (each CCO's gain after trim) and calibrate at every corner; row loop_stability on the model bench
   * - 2
     - Rotation turns a DAC unit's on/off charge error into second harmonic that no row sees.
     - partly covered
     - The charge error per on/off pair must be measured with the real drivers at every corner and enter the model's SNDR.
     - dac_charge bench, project rows dac_charge_error and dac_unit_match at every corner, with the planted fault dac_unit_short; the model bench takes each unit's current and charge from its own run of benches/model_dac.sp into the sndr row
   * - 3
     - The noise budget omits the Schmitt pair's threshold noise, which can take SNDR near 67 dB.
     - partly covered
     - Threshold noise is estimated from .noise at the switching point and must enter the model's noise.
     - cco1_noise bench, project row cco1_jitter at every corner; the model bench adds the jitter to every CCO1 period of the sndr row's run
   * - 4
     - Holding the code at a rail during over-range opens the loop, so it may never recover.
     - fixed
     - The DAC always takes the live clamped code, and only the output code is held. The flag clears after 16 slip-free clocks.
     - logic testbench (overload, recovery, start after calibration)
   * - 5
     - Full scale plus centre and gain errors can exceed the DAC range, so a +0.5 V input slips.
     - partly covered
     - The DAC range must cover full scale with the worst gain and centre errors. Trim-scaled mirrors hold the gains, and standing currents keep both CCO mirrors conducting.
     - loop bench's +0.5 V point at tt, judged by the project row loop_full_scale (no over-range clock among the 96). ±0.5 V at the other corners is not run.
   * - 6
     - The feedforward must have the opposite sign to the CCO1 signal.
     - fixed
     - gm has two difference mirrors, out1 falling and out2 rising with the input.
     - gm_dc bench prints gm1_us and gm2_us with their signs

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kit's flip-flop netlists carry no junction areas, which the specification asks for on every simulated schematic. Their latch nodes hold almost no charge, and clocked by a CCO they miscount unless the step stays at 0.2 ns, about 50 s of CPU a clock (loop bench at tt, schematic), so no whole-converter row fits in CI.
     - blocking
     - Rings of the project's own cells were tried and also miscounted at the converter's steps. Revision 3 moved the rings, samplers and counter clock gate into the synthesised logic, and the detector is built of the project's own cells.
     - rings bench, row quantizer_code at every corner; seconds_per_clock from the loop bench
   * - 2
     - Any XSPICE device holds ngspice's trtol at 1. The same converter deck at 2 ns steps took 15,826 timepoints with trtol at 1 and 3,736 with xtrtol=7 (dc_point at tt, schematic).
     - serious
     - .options xtrtol=7 in every deck with bridges or d_cosim.
     - every XSPICE deck sets xtrtol=7; seconds_per_clock from the loop bench
   * - 3
     - d_cosim with Icarus runs its simulator in a second thread that ngspice's own count leaves out, so the landed cost of a clock was wall time at about 170% CPU.
     - serious
     - d_cosim through Verilator, and CPU counted as user plus sys over every thread.
     - the README's CPU table, counted over every thread
   * - 4
     - The quantizer bench clocked its rings from XSPICE sources, which set a breakpoint at every edge. A CCO edge sets none, and that is where the rings miscounted.
     - serious
     - Clock the rings from transistor CCOs at the converter's step settings.
     - rings bench (the logic's rings clocked by transistor CCOs at 0.5 ns steps), row quantizer_code; planted fault ring_without_twist
   * - 5
     - After the 10 us reset the centre currents took milliseconds to settle, and cco1 ran at 6.1 MHz against about 17 MHz settled (startup bench at tt, schematic), while cco_startup passed on steady periods.
     - serious
     - The logic releases the bias bypass 32 clocks after reset, and the start is judged on each CCO's frequency within 2% of its settled value.
     - startup bench, row cco_startup at every corner
   * - 6
     - cco2 topped out at 15.3 MHz at code 31 at ss_cold (trim bench, schematic), so cco2_calibrated must fail there. Its steps reached 6.7% because the binary devices were not built of units.
     - blocking
     - Each bit is built of 2^k unit devices, and the slow corner's untrimmed frequency is kept above 0.74 of the target.
     - trim bench, rows trim_range and trim_step with three mismatch samples; cco2_calibrated at ss_cold
   * - 7
     - gm HD3 was -57 dB at tt and -49 dB at ff_hot against the -80 dB budget (gm_hd3 bench, schematic), which alone holds SNDR to 49 to 57 dB.
     - blocking
     - Find the stage from each branch current's harmonics and bring it to -80 dB at every corner.
     - gm_hd3 bench, project row gm_distortion at every corner. It is on signoff/pending while unmet, and its attempts are in Design failures, section "gm third harmonic far above its budget".
   * - 8
     - k_n of 28 to 40 per V and Schmitt threshold jitter of 32 to 46 ps a period (cco1_noise bench, .noise estimate on the schematic) hold SNDR near 64 dB before distortion.
     - blocking
     - Budget revised to k_n of 5 per V or less and jitter of 12 ps or less, both met before CCO1 is drawn.
     - cco1_noise bench, project rows cco1_noise_factor and cco1_jitter at every corner
   * - 9
     - The analog blocks alone drew about 82 uA (148 uW) before the rings, gates and logic (block benches at tt, schematic).
     - serious
     - Every block comes back to its line of the power table.
     - row power from the calibrate bench at tt; goal power_with_logic_uw with the flow bench's logic_power_uw

Review of revision 2
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A clock of the whole converter holds at least 18 regenerative edges. At the landed cost of a step, ten steps an edge give 7.4 s a clock and about 300 CPU-minutes of CI, well over the 3 s a clock budgeted.
     - serious
     - Bench lengths are fixed only after a 20-clock run at tt has measured the cost, and devices go before clocks. Revision 3 took the rings and samplers out of the transistor netlist.
     - seconds_per_clock from the loop bench; the README's CPU table
   * - 2
     - The CPU budget had no line for the second calibration start phase, the model's trim search and block runs, the model inside dc_transfer, the logic bench, the flow, or CCO1's DRC, LVS and extraction.
     - serious
     - Every run gets a line. The second start phase runs as a recorded make target unless the measured cost leaves room in CI.
     - the README's CPU table; the second start phase at tt is the make target calibrate_phase, outside CI
   * - 3
     - Keeping a bit while the count is 129 or less leaves a residual of up to +1.6% from count quantisation, and a CCO2 error moves the first integrator by 5.3 e2, not 3.1 e2. At a fast corner's 3.7% step the search can stop at -3.0%.
     - serious
     - Keep a bit while the count is at most 128 plus half a trim step in counts, taken from the code-16 window, and budget a CCO2 error at 5.3 e2.
     - logic testbench (half-step keep rule); cco1_calibrated and cco2_calibrated at every corner
   * - 4
     - With the legs on the reference, a = 4 I_unit1 / I_core1 follows the trimmed core current. Over the trim's reach a runs from 0.20 to 0.44, b moves with CCO2's trim, and the first integrator reaches 0.86 cycle or more.
     - blocking
     - Each signal mirror's output is built of the same fixed and binary parts as its centre sink and switched by the same bits, so the trim scales every current into its CCO. The coupling and DAC legs come from the reference bank.
     - trim-scaled mirrors in cco1 and cco2, whose gain cco_sweep prints; calibrate at every corner; row loop_stability on the model bench
   * - 5
     - With the XOR low, code 2 or 3 and the feedforward at its -3 dBFS peak, CCO2's input would need a negative current, so its mirror diode cuts off and the first integrator moves further at each negative peak. CCO1 can dip below zero at code 3 near positive full scale.
     - serious
     - Standing currents from the DAC, 1 uA into CCO1 and 2 uA into CCO2, taken back out of each centre current.
     - loop bench's +0.5 V point at tt, project row loop_full_scale
   * - 6
     - A set bit adds current, so the codes above 16 serve the slow corner with 15 steps, 36% at 2.4% a step.
     - minor
     - The slow corner's untrimmed frequency must stay above 0.74 of the target with every mismatch sample.
     - trim rows at ss_cold with three mismatch samples; cco2_calibrated at ss_cold

Review of revision 3
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The CCO1 counter runs in CCO1's clock domain while the sequencer reads it on clk, so a read at the end of the window could catch a count still in motion.
     - not confirmed
     - None needed. The count is read two clocks (488 ns) after the window closes, which is more than three CCO1 periods even at 0.4 times the centre frequency.
     - logic testbench (tests/tb_ratchet_logic.sv)
   * - 2
     - A CCO reads 0.8% fast at 1 ns steps and 2.9% fast at 2 ns against a 0.25 ns run (CCO deck at tt, schematic). Trims found at one step setting and used at another would spend most of the 3% calibrated rows and break the model agreement.
     - serious
     - Every run that finds trims or converts uses 0.5 ns steps: the trim search, calibrate, dc_transfer and loop. The model bench finds its trims and measures its CCO curves at 1 ns in the same deck, so its model is consistent with itself, and dc_transfer's model takes the reduced deck's centres at 0.5 ns.
     - the step settings of those benches' own decks
   * - 3
     - The bias bypass is a PMOS switch whose gate drive is small at ss_cold, so the filtered gates may not follow the reference while the bypass is held.
     - serious
     - No change to the plan. The switch is a pfet_01v8_lvt with its well on the unfiltered side, and the start-up is judged at the cold corner.
     - startup bench at ss_cold, row cco_startup
   * - 4
     - A cal_start that arrives during the bias hold would count the CCOs while their centre currents still move, and set the trims from wrong frequencies.
     - serious
     - The logic holds an early cal_start until the bias bypass is released.
     - logic testbench (early cal_start cases)
   * - 5
     - With the rings in the logic, the power row from the calibrate bench no longer includes the ring and sampler power.
     - serious
     - The goal power_with_logic_uw adds the logic's power from the flow at the CCO clock rates.
     - goal power_with_logic_uw with the flow bench's logic_power_uw
   * - 6
     - With the XOR and the calibration multiplexer as XSPICE gates, an ideal element would sit between CCO1 and the DAC's coupling switch, and the XOR's duty cycle is the first integrator's readout.
     - blocking
     - Both stay in the analog core as transistor cells xor2 and mux2 in the detector block.
     - rings bench, row quantizer_code
   * - 7
     - The quantizer bench judged codes alone, so a CCO output edge too slow for the logic's clock pins, or a runt, would pass through the bridge's single threshold unseen.
     - serious
     - The rings bench measures the slowest 10 to 90% edge of each CCO output and counts runts.
     - project rows cco_output_edge (at most 1.5 ns) and cco_output_runts (none) from the rings bench
   * - 8
     - The proposal's 12 fF on cco1_out and 15 fF on cco2_out are lighter than the logic's clock pins and their route.
     - serious
     - 30 fF on cco1_out and 35 fF on cco2_out, in adc_core and in every CCO bench.
     - the loads of adc_core and the CCO benches; project row cco_output_edge

Findings filed after the landings
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - cco2_out stops above about 20 MHz, inside the loop's input range; calibration fails at ss_cold with mismatch.
     - blocking
     - cco2's comparator tail adds a copy of the in current.
     - cco_follow rows cco1_output_follows, cco2_output_follows; calibrate sample rows
   * - 2
     - gm input-referred noise reaches 41.7 uVrms (tt) and 44.1 uVrms (ss) at 105 C.
     - serious
     - None kept. Four attempts and a search of 41 variants found none under 40 uVrms without a worse third harmonic or over a tenth more power.
     - row gm_noise at -40, 27 and 105 C
