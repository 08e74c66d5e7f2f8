// Slot control for the sequence bench

`timescale 1ns / 1ps

// d_cosim takes one input vector and one output vector, with the first node as the MSB.
module sequence_ctrl (
  input  logic [10:0] pins_in,
  output logic [7:0]  pins_out
);

  hubeam_ctrl control (
    .clk     (pins_in[10]),
    .rst_n   (pins_in[9]),
    .wr      (pins_in[8]),
    .wr_code (pins_in[7:2]),
    .wr_rng  (pins_in[1]),
    .req     (pins_in[0]),
    .en      (pins_out[7]),
    .rng     (pins_out[6]),
    .d       (pins_out[5:0])
  );

endmodule
