// Hubeam model edges

`timescale 1ns/1ps

module edge_tb;

  logic       en;
  logic       rng;
  logic [5:0] d;
  real        v_out;
  real        i_out;
  real        start;
  real        full;

  hubeam #(
    .I_BIT0(2e-6), .I_BIT1(4e-6), .I_BIT2(8e-6), .I_BIT3(16e-6), .I_BIT4(32e-6), .I_BIT5(64e-6),
    .RATIO_LO(100.0), .RATIO_HI(200.0),
    .SLOPE(0.0), .RISE_TOP(0.0), .R_SLICE(10.0), .KNEE_ORDER(8.0),
    .T_ON(300.0), .TAU_RISE(40.0), .TAIL(0.0), .TAU_TAIL(40.0),
    .T_OFF(2.0), .TAU_FALL(0.5), .I_OFF(1e-9)
  ) dut (.en(en), .rng(rng), .d(d), .v_out(v_out), .i_out(i_out));

  // report the first time the current passes a share of full after start
  task automatic crossing(input string name, input real share, input logic up);
    while (up ? i_out < share * full : i_out > share * full)
      #0.1;
    $display("%s = %.3f", name, $realtime - start);
  endtask

  initial begin
    en = 1'b0;
    rng = 1'b1;
    d = 6'd63;
    v_out = 0.6;
    #10;
    $display("off_a = %.6e", i_out);

    // the full-scale level, long after an edge
    en = 1'b1;
    #5000;
    full = i_out;
    $display("full_a = %.9e", full);
    en = 1'b0;
    #1000;

    // rise
    en = 1'b1;
    start = $realtime;
    crossing("rise10_ns", 0.1, 1'b1);
    crossing("rise90_ns", 0.9, 1'b1);
    #2000;

    // fall
    en = 1'b0;
    start = $realtime;
    crossing("fall90_ns", 0.9, 1'b0);
    crossing("fall10_ns", 0.1, 1'b0);
    #1000;

    // code 0 is off as EN low is
    en = 1'b1;
    d = 6'd0;
    #2000;
    $display("zero_a = %.6e", i_out);
    $finish;
  end

endmodule
