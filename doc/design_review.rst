Design review
=============

The plan was reviewed twice before circuit work. The first review found the thirteen faults in the first table, and the plan was fixed before any block was sized. The second review, read from the fixed plan, raised the six cases in the second table. Each row names the bench, row or test that covers it, or says plainly that nothing covers it yet. The pending rows named here are in signoff/pending. Benches marked as outside CI are in benches/converter.toml and run with make. Every figure here is from the schematic, in the bench or run named beside it.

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
     - trim bench, rows trim_range and trim_step, three mismatch samples at each corner
   * - 2
     - A search that keeps a bit while the count is below 128 truncates, settling up to 3.2% low.
     - serious
     - Keep a bit while the count is 129 or less.
     - logic bench (tests/tb_ratchet_logic.sv in Icarus, behavioural CCOs from 0.6 to 1.6 times the target); the transistor calibrate bench, with two start phases at tt, is outside CI and has not been run yet
   * - 3
     - Without feedforward the first integrator peaks at 4.1 a and leaves the XOR's ±1 cycle at ss_cold.
     - blocking
     - Input feedforward into CCO2 (gm out2), a = 0.3, peak budget 0.8 cycle.
     - the loop bench (outside CI) prints duty_min, duty_max and integrator_peak_cycles. Its run at tt gave XOR duty 0.32 to 0.44 at -0.25 V and 0.56 to 0.66 at 0 V, but 0.01 to 0.995 with over-range at +0.25 V, so the first integrator still overruns at +0.5 FS (doc/failures.md, pending loop_typical); row loop_stability on the model is pending
   * - 4
     - Trim restores frequency but not K, so g and c would move with CCO2's gain.
     - serious
     - The DAC's CCO2 legs and the coupling leg mirror cco2's trimmed centre current (icopy). The CCO1 legs stay on the reference.
     - dac and cco2 share the trimmed replica in every transistor deck; no run yet checks g and c at the corners, which waits for the model (pending)
   * - 5
     - Above about 125% of full scale the loop slips and reads mid-range.
     - serious
     - Slip detector on the sampled /4 ring, code clamp to 2..6, overrange flag, output code held at the rail.
     - tests/tb_ratchet_logic.sv (overload and recovery); a transistor run at ±150% of full scale is pending
   * - 6
     - A pfet_01v8 pair has no headroom at ss_cold with a 0.7 V input.
     - blocking
     - pfet_01v8_lvt pair, single-device tails, folded cascode with low-Vds degenerated sinks.
     - gm_dc bench, project row gm_headroom at every corner
   * - 7
     - At low Gm the HD3 and noise limits conflict.
     - blocking
     - R I_tail of 2 V or more, output attenuated, fold devices 40 um or longer.
     - rows gm_noise and gm_distortion (gm_hd3 bench) at every corner
   * - 8
     - Current-source noise at the CCO1 node and mirrored bias noise take SNR to about 61 dB.
     - blocking
     - Degenerated sources, 1:1 signal mirror, centre current added at the core.
     - cco1_noise bench, project row cco1_noise_factor (not met, 31 per V at tt); the model's noise input is pending
   * - 9
     - The first power table left out the coupling current and the ring power.
     - blocking
     - Signal-only mirror branch, CCO2 at 6 uA, calibration counter idle after cal_done.
     - row power from the calibrate bench, outside CI and not run yet; goal power_with_logic_uw is pending with the logic flow
   * - 10
     - The model's CCO1 centre must agree within about 0.1% or its offset breaks the 0.5% FS agreement.
     - serious
     - The model takes the trim codes found at transistor level and CCO figures from block runs.
     - row model_agreement, pending with the model
   * - 11
     - The transistor loop costs 2 to 4 s of CPU a clock, which puts CI over 30 minutes.
     - serious
     - Seconds per clock measured first; calibration and each DC point run as separate processes.
     - measured: with the 0.2 ns step limit that the kit flip-flops need (doc/failures.md), one clock of the whole converter costs about 53 s of CPU at tt (a loop run of 38 clocks on the schematic; the three 140-clock points of make loop took 49 to 51 s), so the whole-converter benches are outside CI; the rings bench prints seconds_per_clock for the rings and logic, and the CPU time of each bench is in the README
   * - 12
     - Bridges default to a 1.0 V high level and pass mid-rail as unknown.
     - minor
     - Bridge levels and thresholds follow each corner's supply.
     - rings bench, row quantizer_code at every corner, with bridge levels from each corner's supply; the calibrate bench at ff_hot is outside CI and has not been run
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
     - still open
     - The feedforward must scale with trim2 (a switched mirror), and the model must take a and b at both trim extremes.
     - pending row review2_feedforward_trim
   * - 2
     - Rotation turns a DAC unit's on/off charge error into second harmonic that no row sees.
     - not built yet
     - The charge error per on/off pair must be measured with the real drivers at every corner and enter the model's SNDR.
     - pending row review2_dac_charge
   * - 3
     - The noise budget omits the Schmitt pair's threshold noise, which can take SNDR near 67 dB.
     - partly covered
     - Threshold noise is estimated from .noise at the switching point and must enter the model's noise.
     - cco1_noise bench prints jitter_ps; pending row review2_threshold_noise for the model
   * - 4
     - Holding the code at a rail during over-range opens the loop, so it may never recover.
     - fixed
     - The DAC always takes the live clamped code, and only the output code is held. The flag clears after 16 slip-free clocks.
     - tests/tb_ratchet_logic.sv (overload, recovery, start after calibration)
   * - 5
     - Full scale plus centre and gain errors can exceed the DAC range, so a +0.5 V input slips.
     - still open
     - The DAC range must cover full scale with the worst gain and centre errors, shown by ±0.5 V DC points at every corner.
     - pending row review2_full_scale; the loop run at tt already slips at +0.25 V, whose cause is not yet separated from this case and case 1
   * - 6
     - The feedforward must have the opposite sign to the CCO1 signal.
     - fixed
     - gm has two difference mirrors, out1 falling and out2 rising with the input.
     - gm_dc bench prints gm1_us and gm2_us with their signs
