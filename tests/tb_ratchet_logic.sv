`timescale 1ns / 1ps

module tb_ratchet_logic;

  localparam real PERIOD = 1.0e9 / 4.096e6;
  localparam real TARGET = 4.0 * 4.096e6;
  localparam real TRIM_STEP = 0.024;

  logic rst_n;
  logic clk = 1'b0, cal_start = 1'b0, cco1 = 1'b0, cco2 = 1'b0;
  logic [3:0] dac_en;
  logic cal, overrange, cal_done, bypass_n, ring0;
  logic [4:0] trim1, trim2;
  logic [2:0] code;

  ratchet_logic dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal_start(cal_start),
      .cco1(cco1),
      .cco2(cco2),
      .ring0(ring0),
      .dac_en(dac_en),
      .cal(cal),
      .trim1(trim1),
      .trim2(trim2),
      .code(code),
      .overrange(overrange),
      .cal_done(cal_done),
      .bypass_n(bypass_n)
  );

  int failures = 0;
  int unknowns = 0;

  // reduction xor, because this Icarus returns 1 from $isunknown on any concatenation
  function automatic bit known(logic [26:0] value);
    return ^value !== 1'bx;
  endfunction

  task automatic check(input bit good, input string what);
    if (!good) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // clock
  always #(PERIOD / 2) clk = ~clk;

  // cco edges issued since reset
  int position2 = 0, position1 = 0;
  bit free_running = 0;
  real ratio1 = 1.0, ratio2 = 1.0;

  function automatic real frequency(real ratio, logic [4:0] trim);
    return ratio * TARGET * (1.0 + TRIM_STEP * (real'(trim) - 16.0));
  endfunction

  // behavioural CCOs, silent while the tests issue edges themselves
  always begin
    #(0.5e9 / frequency(ratio2, trim2));
    if (free_running) begin
      cco2 = ~cco2;
      if (cco2) position2++;
    end
  end

  always begin
    #(0.5e9 / frequency(ratio1, trim1));
    if (free_running) begin
      cco1 = ~cco1;
      if (cco1) position1++;
    end
  end

  task automatic after_fall;
    @(negedge clk);
    #2;
  endtask

  task automatic reset_all;
    free_running = 0;
    cco1 = 1'b0;
    cco2 = 1'b0;
    position1 = 0;
    position2 = 0;
    cal_start = 1'b0;
    rst_n = 1'b0;
    #3;
    check(known({dac_en, cal, trim1, trim2, code, overrange, cal_done, bypass_n, ring0}),
          $sformatf("output unknown during reset: %b %b %b %b %b %b %b %b %b", dac_en, cal, trim1, trim2, code, overrange,
                    cal_done, bypass_n, ring0));
    repeat (2) @(posedge clk);
    #10 rst_n = 1'b1;
  endtask

  // reset
  task automatic test_reset;
    logic [26:0] outputs;
    int released;
    #1;
    outputs = {dac_en, cal, trim1, trim2, code, overrange, cal_done, bypass_n, ring0};
    for (int i = 0; i < 27; i++) unknowns += !known(27'(outputs[i]));
    check(unknowns == 0, "outputs unknown after reset");
    check(dac_en == 4'b0011 && trim1 == 5'd16 && trim2 == 5'd16, "reset values of dac_en and trims");
    check(!cal && !cal_done && !overrange && code == 3'd4, "reset values of cal, cal_done, overrange, code");
    check(!bypass_n, "bias bypass open during reset");
    reset_all();
    repeat (3) after_fall();
    outputs = {dac_en, cal, trim1, trim2, code, overrange, cal_done, bypass_n, ring0};
    check(known(outputs), "outputs unknown after reset release");

    // bypass held for exactly its count of falling edges after reset
    released = 3;
    while (!bypass_n && released < 100) begin
      after_fall();
      released++;
    end
    check(released == dut.BYPASS_CLOCKS, $sformatf("bias bypass released after %0d clocks", released));
    repeat (5) after_fall();
    check(bypass_n, "bias bypass closed again without a reset");
  endtask

  task automatic wait_for_bypass;
    while (!bypass_n) after_fall();
  endtask

  // loop path
  int pointer_model = 0;
  int opening[$] = '{4, 4, 0, 1, 2, 3, 4, 5, 6, 7, 7, 6, 2, 5, 3, 4, 1, 6, 0, 5};

  function automatic logic [3:0] expected_units(int first, int count);
    logic [3:0] units = '0;
    for (int i = 0; i < count; i++) units[(first+i)%4] = 1'b1;
    return units;
  endfunction

  // cco edges for one clock, all before the next rising edge, where the logic samples its rings
  task automatic pulses(int count2, int count1);
    realtime next, spacing;
    int most;
    next = ($floor(($realtime - PERIOD / 2) / PERIOD) + 1) * PERIOD + PERIOD / 2;
    if (next - $realtime < 20.0) next += PERIOD;
    most = count2 > count1 ? count2 : count1;
    if (most > 0) begin
      spacing = (next - $realtime - 4.0) / most;
      for (int i = 0; i < most; i++) begin
        #(spacing / 2);
        if (i < count2) cco2 = 1'b1;
        if (i < count1) cco1 = 1'b1;
        #(spacing / 2);
        cco2 = 1'b0;
        cco1 = 1'b0;
      end
    end
    position2 += count2;
    position1 += count1;
    @(posedge clk);
  endtask

  // cco1 moves the sampled ring1 state by ring1_step, modulo four
  task automatic step_counts(int counts, int ring1_step);
    pulses(counts, ((ring1_step % 4) + 4) % 4);
  endtask

  task automatic step_to(int counts, int ring1_position);
    pulses(counts, (((ring1_position - position1) % 4) + 4) % 4);
  endtask

  task automatic test_loop_path;
    int counts, clamped;
    reset_all();
    repeat (3) step_counts(4, 0);
    after_fall();
    pointer_model = dut.pointer;
    for (int n = 0; n < 220; n++) begin
      counts = n < opening.size() ? opening[n] : $urandom_range(7, 0);
      step_counts(counts, 0);
      after_fall();
      clamped = counts < 2 ? 2 : counts > 6 ? 6 : counts;
      check(code == 3'(clamped), $sformatf("code %0d for %0d counts", code, counts));
      check(dac_en == expected_units(pointer_model, clamped - 2),
            $sformatf("dac_en %b for %0d units from %0d", dac_en, clamped - 2, pointer_model));
      check(!overrange, "overrange with a still ring");
      check(ring0 === dut.ring1[0], "ring0 is not the first bit of the cco1 ring");
      pointer_model = (pointer_model + clamped - 2) % 4;
    end
  endtask

  // over-range
  task automatic settle_still(int clocks, int jitter_from);
    for (int n = 0; n < clocks; n++) step_to(4, jitter_from + (n % 3 == 1));
  endtask

  task automatic test_overrange;
    int flagged_at, released_at, base;
    reset_all();
    base = 40;
    settle_still(40, base);
    after_fall();
    check(!overrange, "overrange while locked after reset");

    // CCO1 slow: the sampled state slides backward one state every third clock
    flagged_at = -1;
    for (int n = 0; n < 36; n++) begin
      step_counts(3, n % 3 == 2 ? -1 : 0);
      after_fall();
      if (overrange && flagged_at < 0) flagged_at = n;
      if (overrange) begin
        check(code == 3'd6, $sformatf("code %0d held during a backward slip", code));
        check($countones(dac_en) == 1, "dac not following the live code during overrange");
      end
    end
    check(flagged_at >= 0 && flagged_at <= 7, $sformatf("backward slip flagged after %0d clocks", flagged_at));

    // recovery at a new phase
    base = position1;
    released_at = -1;
    for (int n = 0; n < 40; n++) begin
      step_to(5, base + (n % 3 == 1));
      after_fall();
      if (!overrange && released_at < 0) released_at = n;
      if (released_at >= 0) begin
        check(!overrange, "overrange again while locked");
        check(code == 3'd5, "code not live after release");
      end
    end
    check(released_at == 15, $sformatf("released on slip-free clock %0d, not 16", released_at + 1));

    // CCO1 fast
    flagged_at = -1;
    for (int n = 0; n < 20; n++) begin
      step_counts(4, n % 2 == 0);
      after_fall();
      if (overrange && flagged_at < 0) flagged_at = n;
      if (overrange) check(code == 3'd2, $sformatf("code %0d held during a forward slip", code));
    end
    check(flagged_at >= 0 && flagged_at <= 5, $sformatf("forward slip flagged after %0d clocks", flagged_at));

    // a jump to the opposite state in one clock
    settle_still(40, position1);
    after_fall();
    check(!overrange, "no release after a forward slip");
    step_counts(4, 2);
    after_fall();
    check(overrange, "opposite-state jump not flagged");
  endtask

  // calibration on the behavioural CCOs
  task automatic test_calibration(real r1, real r2, bit level, bit early);
    int clocks, cal_clocks;
    real error1, error2, step1, step2;
    ratio1 = r1;
    ratio2 = r2;
    reset_all();
    free_running = 1;
    repeat (5) @(posedge clk);
    if (!early) begin
      wait_for_bypass();
      @(posedge clk);
    end
    #20 cal_start = 1'b1;
    if (!level) begin
      @(posedge clk);
      #20 cal_start = 1'b0;
    end
    if (early) begin
      check(!bypass_n, "early start came after the bypass release");
      while (!bypass_n) begin
        after_fall();
        check(!cal, "calibration began with the bias bypass closed");
      end
    end
    clocks = 0;
    cal_clocks = 0;
    while (!cal_done && clocks < 260) begin
      @(posedge clk);
      clocks++;
      // dac_en follows cal one clock later
      if (cal && cal_clocks++ > 0) check($countones(dac_en) == 2, "dac_en not at two units during calibration");
      if (cal && cal_clocks > 2) check(!bypass_n, "bias bypass open during calibration");
    end
    check(clocks <= 200, $sformatf("calibration took %0d clocks", clocks));
    #1;
    check(!cal, "cal still high with cal_done");
    for (int i = 0; i < 8 && !bypass_n; i++) after_fall();
    check(bypass_n, "bias bypass still closed 8 clocks after cal_done");
    // nearest code: half a step plus one count of the 128-count window
    step1 = TRIM_STEP * r1 / 2 + 1.0 / 128;
    step2 = TRIM_STEP * r2 / 2 + 1.0 / 128;
    error1 = frequency(r1, trim1) / TARGET - 1.0;
    error2 = frequency(r2, trim2) / TARGET - 1.0;
    if (frequency(r1, 31) < TARGET) check(trim1 == 5'd31, "cco1 slow beyond reach but trim not at 31");
    else if (frequency(r1, 0) > TARGET) check(trim1 == 5'd0, "cco1 fast beyond reach but trim not at 0");
    else check(error1 <= step1 && error1 >= -step1, $sformatf("cco1 error %.4f with step %.4f", error1, step1));
    if (frequency(r2, 31) < TARGET) check(trim2 == 5'd31, "cco2 slow beyond reach but trim not at 31");
    else if (frequency(r2, 0) > TARGET) check(trim2 == 5'd0, "cco2 fast beyond reach but trim not at 0");
    else check(error2 <= step2 && error2 >= -step2, $sformatf("cco2 error %.4f with step %.4f", error2, step2));
    $display("calibration %.2f %.2f: trims %0d %0d, errors %+.4f %+.4f, %0d clocks", r1, r2, trim1, trim2,
             error1, error2, clocks);

    // the counter clock stays gated, and a held level starts nothing more
    clocks = 0;
    fork
      repeat (40) @(posedge clk);
      forever @(posedge dut.count_clk) clocks++;
    join_any
    disable fork;
    check(clocks == 0, $sformatf("counter clocked %0d times after cal_done", clocks));
    check(cal_done && !cal, "calibration restarted without a new cal_start edge");
    cal_start = 1'b0;
  endtask

  real ratios[$] = '{0.6, 0.7, 0.75, 0.85, 0.94, 1.0, 1.06, 1.2, 1.35, 1.5, 1.6};

  initial begin
    rst_n = 1'b0;
    test_reset();
    test_loop_path();
    test_overrange();
    for (int i = 0; i < ratios.size(); i++)
      test_calibration(ratios[i], ratios[ratios.size()-1-i], i % 2, i % 3 == 1);
    $display("reset_unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
