`timescale 1ns / 1ps

// d_cosim takes one input vector and one output vector, most significant bit
// first in rtl/logic.spice, because vlnggen reorders separate ports
module ratchet_cosim (
    input  logic [4:0]  in_bits,
    output logic [21:0] out_bits
);

  ratchet_logic core (
      .clk(in_bits[4]),
      .rst_n(in_bits[3]),
      .cal_start(in_bits[2]),
      .cco1(in_bits[1]),
      .cco2(in_bits[0]),
      .ring0(out_bits[21]),
      .dac_en(out_bits[20:17]),
      .cal(out_bits[16]),
      .trim1(out_bits[15:11]),
      .trim2(out_bits[10:6]),
      .code(out_bits[5:3]),
      .overrange(out_bits[2]),
      .cal_done(out_bits[1]),
      .bypass_n(out_bits[0])
  );

endmodule
