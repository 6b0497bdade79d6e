`timescale 1ns / 1ps

module ratchet_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       cco1,
    input  logic       cco2,
    output logic       ring0,
    output logic [3:0] dac_en,
    output logic       cal,
    output logic [4:0] trim1,
    output logic [4:0] trim2,
    output logic [2:0] code,
    output logic       overrange,
    output logic       cal_done,
    output logic       bypass_n
);

  localparam int BYPASS_CLOCKS = 32;
  localparam int SETTLE_CLOCKS = 4;
  localparam int WINDOW_CLOCKS = 32;
  localparam int READ_CLOCKS = 2;
  localparam int TARGET_COUNT = 128;
  localparam int HALF_STEP_256 = 3;
  localparam int QUIET_CLOCKS = 16;

  // The samplers take the rings on the rising edge of clk and every register
  // here runs on the falling edge, so the DAC switches half a clock after
  // sampling. The loop coefficients assume exactly this half-period delay.

  // twisted rings, each in its own cco clock domain
  // ring1 divides cco1 by four (00 01 11 10) and ring2 counts cco2 modulo 14,
  // one bit moving on every rising edge
  logic [1:0] ring1;
  logic [6:0] ring2;

  always_ff @(posedge cco1 or negedge rst_n) begin
    if (!rst_n) ring1 <= '0;
    else ring1 <= {ring1[0], ~ring1[1]};
  end

  always_ff @(posedge cco2 or negedge rst_n) begin
    if (!rst_n) ring2 <= '0;
    else ring2 <= {ring2[5:0], ~ring2[6]};
  end

  // ring samplers
  // Only the bit in motion can go metastable, and either way it resolves to a
  // neighbouring state, which the next difference corrects. The falling edge
  // that first uses a sample is half a clock later.
  logic [6:0] s;
  logic [1:0] rs;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s <= '0;
      rs <= '0;
    end else begin
      s <= ring2;
      rs <= ring1;
    end
  end

  // divided cco1 for the phase detector, which is a transistor cell
  assign ring0 = ring1[0];

  // bias filter bypass
  // Held closed after reset until the bias bank and every filtered gate have
  // settled at the slow, cold corner. Calibration waits for the release.
  // It closes again while cal is high and for SETTLE_CLOCKS after, because each
  // trim change kicks the filtered gates and an open filter would keep the kick
  // for milliseconds.
  logic [6:0] bypass_timer;
  logic released;
  logic [2:0] hold;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bypass_timer <= '0;
      released <= 1'b0;
      hold <= '0;
      bypass_n <= 1'b0;
    end else begin
      if (!released) begin
        bypass_timer <= bypass_timer + 7'd1;
        if (bypass_timer == 7'(BYPASS_CLOCKS - 1)) released <= 1'b1;
      end
      if (cal) hold <= 3'(SETTLE_CLOCKS);
      else if (hold != '0) hold <= hold - 3'd1;
      bypass_n <= (released || bypass_timer == 7'(BYPASS_CLOCKS - 1)) && !cal && hold == '0;
    end
  end

  // ring difference and code
  logic [6:0] s_last;
  logic [2:0] raw;
  logic [2:0] live;

  always_comb begin
    raw = '0;
    for (int i = 0; i < 7; i++) raw = raw + 3'(s[i] ^ s_last[i]);
    live = raw < 3'd2 ? 3'd2 : raw > 3'd6 ? 3'd6 : raw;
  end

  // natural rotation
  logic [1:0] pointer;
  logic [2:0] units;
  logic [3:0] fill;
  logic [7:0] turned;

  assign units = cal ? 3'd2 : live - 3'd2;
  assign fill = units[2] ? 4'b1111 : 4'((5'd1 << units) - 5'd1);
  assign turned = {fill, fill} << pointer;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s_last <= '0;
      pointer <= '0;
      dac_en <= 4'b0011;
    end else begin
      s_last <= s;
      pointer <= pointer + units[1:0];
      dac_en <= turned[7:4];
    end
  end

  // slip detector
  // The reference state is taken from the first sample after reset or
  // calibration, again at every slip, and again when the flag releases after
  // 16 slip-free clocks. A stale reference therefore costs one false flag at
  // most, never a flag for ever.
  logic [1:0] position, position_last, reference;
  logic [1:0] from_reference, from_last;
  logic armed, slip, fast;
  logic [4:0] quiet;
  logic [2:0] rail;

  assign position = {rs[1], rs[1] ^ rs[0]};
  assign from_reference = position - reference;
  assign from_last = position - position_last;
  assign slip = armed && (from_reference == 2'd2 || from_last == 2'd2);

  always_comb begin
    // CCO1 running fast moves the sampled state forward, which means a low input
    case (from_last)
      2'd1: fast = 1'b1;
      2'd3: fast = 1'b0;
      2'd2: fast = position_last - reference == 2'd1 || (position_last == reference && live < 3'd4);
      default: fast = live < 3'd4;
    endcase
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      armed <= 1'b0;
      reference <= '0;
      position_last <= '0;
      quiet <= 5'(QUIET_CLOCKS);
      overrange <= 1'b0;
      rail <= 3'd6;
      code <= 3'd4;
    end else begin
      position_last <= position;
      if (cal) begin
        armed <= 1'b0;
        quiet <= 5'(QUIET_CLOCKS);
        overrange <= 1'b0;
        code <= live;
      end else if (!armed) begin
        armed <= 1'b1;
        reference <= position;
        code <= live;
      end else if (slip) begin
        reference <= position;
        quiet <= '0;
        overrange <= 1'b1;
        rail <= fast ? 3'd2 : 3'd6;
        code <= fast ? 3'd2 : 3'd6;
      end else if (quiet == 5'(QUIET_CLOCKS - 1)) begin
        reference <= position;
        quiet <= 5'(QUIET_CLOCKS);
        overrange <= 1'b0;
        code <= live;
      end else begin
        if (quiet != 5'(QUIET_CLOCKS)) quiet <= quiet + 5'd1;
        code <= overrange ? rail : live;
      end
    end
  end

  // calibration sequencer
  // cal_start is taken on its rising edge, so a pulse of one clock or more,
  // or a level, starts exactly one calibration. An edge seen before the bias
  // bypass opens waits for it.
  // A bit is kept while its count is at most 128 plus half a trim step, the
  // step taken as 2.34% of the first window's count at code 16 (HALF_STEP_256
  // in 256ths), so the search ends on the code nearest the target.
  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    COUNT,
    READ
  } step_t;

  step_t step;
  logic [2:0] start_sync;
  logic start_pending;
  logic [2:0] bit_index;
  logic [4:0] timer;
  logic [7:0] count2;
  logic [8:0] count1;
  logic [8:0] first1;
  logic [7:0] first2;
  logic window;
  logic keep1, keep2;
  logic [4:0] trial, cleared1, cleared2;
  logic [8:0] step1_count;
  logic [7:0] step2_count;

  always_comb begin
    step1_count = bit_index == 3'd4 ? count1 : first1;
    step2_count = bit_index == 3'd4 ? count2 : first2;
    keep1 = {count1, 8'd0} <= 17'(TARGET_COUNT * 256) + 17'(HALF_STEP_256) * 17'(step1_count);
    keep2 = {1'b0, count2, 8'd0} <= 17'(TARGET_COUNT * 256) + 17'(HALF_STEP_256) * 17'(step2_count);
    trial = 5'd1 << bit_index;
    cleared1 = keep1 ? trim1 : trim1 & ~trial;
    cleared2 = keep2 ? trim2 : trim2 & ~trial;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= '0;
      start_pending <= 1'b0;
      step <= IDLE;
      bit_index <= 3'd4;
      timer <= '0;
      count2 <= '0;
      first1 <= '0;
      first2 <= '0;
      window <= 1'b0;
      cal <= 1'b0;
      cal_done <= 1'b0;
      trim1 <= 5'd16;
      trim2 <= 5'd16;
    end else begin
      start_sync <= {start_sync[1:0], cal_start};
      if (start_sync[1] && !start_sync[2]) start_pending <= 1'b1;
      case (step)
        IDLE:
        if (start_pending && released) begin
          start_pending <= 1'b0;
          step <= SETTLE;
          bit_index <= 3'd4;
          timer <= '0;
          cal <= 1'b1;
          cal_done <= 1'b0;
          trim1 <= 5'd16;
          trim2 <= 5'd16;
        end
        SETTLE:
        if (timer == 5'(SETTLE_CLOCKS - 1)) begin
          step <= COUNT;
          timer <= '0;
          count2 <= '0;
          window <= 1'b1;
        end else timer <= timer + 5'd1;
        COUNT: begin
          count2 <= count2 + 8'(raw);
          timer <= timer + 5'd1;
          if (timer == 5'(WINDOW_CLOCKS - 1)) begin
            step <= READ;
            timer <= '0;
            window <= 1'b0;
          end
        end
        READ:
        // CCO1's count settles within three of its cycles after the window
        // closes, and the slowest CCO1 still fits that in two clocks
        if (timer == 5'(READ_CLOCKS - 1)) begin
          timer <= '0;
          if (bit_index == 3'd4) begin
            first1 <= count1;
            first2 <= count2;
          end
          if (bit_index == 3'd0) begin
            step <= IDLE;
            cal <= 1'b0;
            cal_done <= 1'b1;
            trim1 <= cleared1;
            trim2 <= cleared2;
          end else begin
            step <= SETTLE;
            bit_index <= bit_index - 3'd1;
            trim1 <= cleared1 | (trial >> 1);
            trim2 <= cleared2 | (trial >> 1);
          end
        end else timer <= timer + 5'd1;
        default: step <= IDLE;
      endcase
    end
  end

  // CCO1 counter
  // The counter's clock is gated off outside calibration. The gate's latch
  // opens only while cco1 is low, so the gated clock cannot glitch.
  logic gate_open, count_clk;
  logic [1:0] window_sync;
  logic window_seen;

  always_latch begin
    if (!rst_n) gate_open = 1'b0;
    else if (!cco1) gate_open = cal;
  end

  assign count_clk = cco1 & gate_open;

  always_ff @(posedge count_clk or negedge rst_n) begin
    if (!rst_n) begin
      window_sync <= '0;
      window_seen <= 1'b0;
      count1 <= '0;
    end else begin
      window_sync <= {window_sync[0], window};
      window_seen <= window_sync[1];
      if (window_sync[1]) count1 <= window_seen ? count1 + 9'd1 : 9'd1;
    end
  end

endmodule
