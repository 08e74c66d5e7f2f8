// Hubeam model at full scale

`timescale 1ns/1ps

module model_tb;

  // cathode fed from 0.6 V through 1 ohm, as in the transistor decks
  localparam real V_SOURCE = 0.6;
  localparam real R_SOURCE = 1.0;

  // long after the slowest edge of any corner
  localparam real SETTLE = 20000.0;

  logic       en;
  logic       rng;
  logic [5:0] d;
  real        v_out;
  real        i_out;

  hubeam_fitted dut (.en(en), .rng(rng), .d(d), .v_out(v_out), .i_out(i_out));

  task automatic measure(input logic high, input string name);
    real settled;
    rng = high;
    #100;
    en = 1'b1;
    #(SETTLE);

    // solve the cathode voltage through the source resistance
    repeat (20) begin
      v_out = V_SOURCE - R_SOURCE * i_out;
      #10;
    end

    // the current must hold still
    settled = i_out;
    #1000;
    if (i_out != settled)
      $display("error: range %s still moves from %.9e to %.9e A", name, settled, i_out);
    $display("i_%s = %.9e", name, i_out);
    $display("v_%s = %.9f", name, v_out);

    en = 1'b0;
    v_out = V_SOURCE;
    #2000;
  endtask

  initial begin
    en = 1'b0;
    rng = 1'b0;
    d = 6'd63;
    v_out = V_SOURCE;
    #100;
    $display("code 63, low range");
    measure(1'b0, "lo");
    $display("code 63, high range");
    measure(1'b1, "hi");
    $finish;
  end

endmodule
