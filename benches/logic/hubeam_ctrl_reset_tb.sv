// Slot control reset test
`timescale 1ns/1ps

module hubeam_ctrl_reset_tb;

  localparam real PERIOD_NS = 20.0;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       wr = 1'bx;
  logic [5:0] wr_code = 'x;
  logic       wr_rng = 1'bx;
  logic       req = 1'bx;
  logic       clock_on = 1'b0;
  logic       en;
  logic       rng;
  logic [5:0] d;

  hubeam_ctrl dut (
    .clk(clk), .rst_n(rst_n),
    .wr(wr), .wr_code(wr_code), .wr_rng(wr_rng),
    .req(req),
    .en(en), .rng(rng), .d(d)
  );

  always #(PERIOD_NS / 2) if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

  // count each unknown output bit once
  wire [7:0] outputs = {en, rng, d};
  logic      checking = 1'b0;
  logic [7:0] unknown = '0;
  int        samples = 0;

  task automatic sample(input string when);
    samples++;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1 && !unknown[bit_index]) begin
        unknown[bit_index] = 1'b1;
        $display("FAIL at %0.1f ns (%s): output bit %s is %b",
                 $realtime, when, name(bit_index), outputs[bit_index]);
      end
    end
  endtask

  function automatic string name(input int bit_index);
    if (bit_index == 7)
      return "EN";
    if (bit_index == 6)
      return "RNG";
    return $sformatf("D%0d", bit_index);
  endfunction

  string phase = "before reset";

  // sample every nanosecond and on every output change
  always #1 if (checking) sample(phase);
  always @(outputs) if (checking) sample(phase);

  task automatic unknown_inputs();
    wr = 1'bx;
    wr_code = 'x;
    wr_rng = 1'bx;
    req = 1'bx;
  endtask

  task automatic idle_inputs();
    wr = 1'b0;
    wr_code = '0;
    wr_rng = 1'b0;
    req = 1'b0;
  endtask

  task automatic tick(input int count = 1);
    repeat (count) @(posedge clk);
    #5;
  endtask

  initial begin
    #3;

    // assert reset with the clock and every input unknown
    phase = "reset asserted, clock and inputs unknown";
    $display("%0.1f ns: %s", $realtime, phase);
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    #40;

    // run the clock with the inputs still unknown
    phase = "reset asserted, clock running, inputs unknown";
    $display("%0.1f ns: %s", $realtime, phase);
    clk = 1'b0;
    clock_on = 1'b1;
    tick(10);

    // move the inputs through known and unknown values
    phase = "reset asserted, inputs toggling";
    $display("%0.1f ns: %s", $realtime, phase);
    for (int step = 0; step < 8; step++) begin
      wr = step[0];
      req = step[1];
      wr_rng = step[2];
      wr_code = 6'(step * 9);
      tick();
      unknown_inputs();
      tick();
    end

    // release reset with the inputs idle
    phase = "reset released, inputs idle";
    $display("%0.1f ns: %s", $realtime, phase);
    idle_inputs();
    tick(3);
    rst_n = 1'b1;
    tick(40);

    // assert reset again between clock edges, with the inputs unknown
    phase = "reset asserted again, inputs unknown";
    $display("%0.1f ns: %s", $realtime, phase);
    #2;
    unknown_inputs();
    rst_n = 1'b0;
    tick(10);

    // release it again with the inputs idle
    phase = "reset released again, inputs idle";
    $display("%0.1f ns: %s", $realtime, phase);
    idle_inputs();
    tick(2);
    rst_n = 1'b1;
    tick(40);

    checking = 1'b0;
    $display("hubeam_ctrl_reset_tb done: samples = %0d, unknown = %0d", samples, $countones(unknown));
    $finish;
  end

endmodule
