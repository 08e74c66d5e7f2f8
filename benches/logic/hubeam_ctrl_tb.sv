// Slot control testbench around the Hubeam model
`timescale 1ns/1ps

module hubeam_ctrl_tb;

  localparam real PERIOD_NS = 20.0;
  localparam int  OFF_CLOCKS = 25;
  localparam real LSB_LO = 0.2e-3;
  localparam real LSB_HI = 0.4e-3;
  localparam real GAIN_TOLERANCE = 0.04;
  localparam int  SETTLE_CLOCKS = 50;
  localparam int  OFF_CHECK_CLOCKS = 24;
  localparam real OFF_LIMIT = 0.1e-3;
  localparam int  WATCHDOG_CLOCKS = 20000;

  typedef enum {IDLE, ARMED, ON, WINDOW} mode_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       wr = 1'b0;
  logic [5:0] wr_code = '0;
  logic       wr_rng = 1'b0;
  logic       req = 1'b0;
  logic       en;
  logic       rng;
  logic [5:0] d;
  real        v_cathode = 1.0;
  real        i_out;

  hubeam_ctrl dut (
    .clk(clk), .rst_n(rst_n),
    .wr(wr), .wr_code(wr_code), .wr_rng(wr_rng),
    .req(req),
    .en(en), .rng(rng), .d(d)
  );

  hubeam model (
    .en(en), .rng(rng), .d(d),
    .v_out(v_cathode), .i_out(i_out)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // count failed checks
  int    checks = 0;
  int    failures = 0;
  string slot_name = "reset";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns (%s): %s", $realtime, slot_name, what);
    end
  endtask

  function automatic string setting(input logic [6:0] value);
    if (value[6])
      return $sformatf("code %0d high range", value[5:0]);
    return $sformatf("code %0d low range", value[5:0]);
  endfunction

  function automatic real ideal(input logic [6:0] value);
    return value[5:0] * (value[6] ? LSB_HI : LSB_LO);
  endfunction

  function automatic real margin(input logic [6:0] value);
    return GAIN_TOLERANCE * ideal(value) + (value[6] ? LSB_HI : LSB_LO);
  endfunction

  // hold the expectations of each directed slot
  int          slot_pulses = 0;
  int          slot_seen = 0;
  logic [6:0]  slot_value = '0;

  task automatic slot(input string name, input int pulses, input int code = 0, input bit range = 1'b0);
    check(slot_seen == slot_pulses,
          $sformatf("%0d EN pulses in the slot, expected %0d", slot_seen, slot_pulses));
    slot_name = name;
    slot_pulses = pulses;
    slot_seen = 0;
    slot_value = {range, code[5:0]};
    $display("%0.1f ns: %s", $realtime, name);
  endtask

  // predict the outputs one clock at a time
  mode_t       mode = WINDOW;
  logic        seen = 1'b1;
  logic [6:0]  shadow = '0;
  logic [6:0]  held = '0;
  logic        pending = 1'b0;
  int          window_left = OFF_CLOCKS;
  logic        expect_en = 1'b0;
  logic [6:0]  expect_value = '0;

  task automatic predict(input logic request, input logic write, input logic [6:0] written);
    logic rise;
    rise = request && !seen;
    case (mode)
      IDLE: begin
        expect_en = 1'b0;
        if (rise) begin
          expect_value = shadow;
          mode = ARMED;
        end
      end
      ARMED: begin
        expect_en = request;
        if (request)
          mode = ON;
        else
          mode = IDLE;
      end
      ON: begin
        if (!request) begin
          expect_en = 1'b0;
          window_left = OFF_CLOCKS;
          pending = 1'b0;
          mode = WINDOW;
        end
      end
      WINDOW: begin
        window_left--;
        if (rise) begin
          held = shadow;
          pending = 1'b1;
        end else if (!request) begin
          pending = 1'b0;
        end
        if (window_left == 0) begin
          if (request && pending) begin
            expect_value = held;
            mode = ARMED;
          end else begin
            mode = IDLE;
          end
        end
      end
    endcase
    seen = request;
    if (write)
      shadow = written;
  endtask

  // check the rules and the model at every clock
  int          edge_count = 0;
  int          fall_edge = -1000;
  logic        last_en = 1'b0;
  logic [6:0]  last_value = '0;
  logic        last_request = 1'b0;
  int          on_clocks = 0;
  int          off_clocks = 0;
  logic [6:0]  pulse_value = '0;
  logic        en_wrong = 1'b0;
  logic        value_wrong = 1'b0;

  always @(posedge clk) begin : monitor
    logic        request, write, reset;
    logic [6:0]  written, value;

    // sample inputs at the edge, outputs 1 ns after it
    request = req;
    write = wr;
    written = {wr_rng, wr_code};
    reset = !rst_n;
    #1;
    edge_count++;
    value = {rng, d};

    if (reset) begin
      check(en === 1'b0 && value === '0,
            $sformatf("EN %b RNG %b D %b in reset, expected all low", en, rng, d));
    end else begin
      // compare with the prediction, counting each run of wrong clocks once
      predict(request, write, written);
      if (en === expect_en || !en_wrong)
        check(en === expect_en, $sformatf("EN %b, expected %b", en, expect_en));
      if (value === expect_value || !value_wrong)
        check(value === expect_value, $sformatf("RNG %b D %b, expected %s", rng, d, setting(expect_value)));
      en_wrong = en !== expect_en;
      value_wrong = value !== expect_value;

      // clear EN on a clock with the request low
      if (!request)
        check(en === 1'b0, "EN high on a clock with the request low, expected low");

      // demand a captured request and a full off window before EN rises
      if (en === 1'b1 && last_en === 1'b0) begin
        check(request && last_request, "EN rose without the request high on this clock and the one before");
        check(edge_count - fall_edge >= OFF_CLOCKS,
              $sformatf("EN rose after %0d clocks low, expected at least %0d", edge_count - fall_edge, OFF_CLOCKS));
        slot_seen++;
        check(slot_seen <= slot_pulses, "EN rose where the slot expects no further pulse");
        check(value === slot_value, $sformatf("EN rose with %s, expected %s", setting(value), setting(slot_value)));
        pulse_value = slot_value;
        on_clocks = 0;
      end
      if (en === 1'b0 && last_en === 1'b1) begin
        fall_edge = edge_count;
        off_clocks = 0;
      end

      // hold code and range while EN is high and through the off window
      if (value !== last_value)
        check(en === 1'b0 && last_en === 1'b0 && edge_count - fall_edge >= OFF_CLOCKS,
              $sformatf("code changed to %s while EN was high or in its off window", setting(value)));
    end

    // check the LED current 1 us after EN rises, and after it falls
    if (en === 1'b1) begin
      if (on_clocks == SETTLE_CLOCKS)
        check(i_out >= ideal(pulse_value) - margin(pulse_value) && i_out <= ideal(pulse_value) + margin(pulse_value),
              $sformatf("LED current %0.4f mA 1 us after EN rose, expected %0.4f mA (%s)",
                        i_out * 1e3, ideal(pulse_value) * 1e3, setting(pulse_value)));
      on_clocks++;
    end else begin
      if (off_clocks == OFF_CHECK_CLOCKS)
        check(i_out > -OFF_LIMIT && i_out < OFF_LIMIT,
              $sformatf("LED current %0.4f mA %0d clocks after EN fell, expected below %0.2f mA",
                        i_out * 1e3, OFF_CHECK_CLOCKS, OFF_LIMIT * 1e3));
      off_clocks++;
    end

    last_en = en;
    last_value = value;
    last_request = request;
  end

  // follow the asynchronous reset, which starts an off window
  always @(negedge rst_n) begin
    mode = WINDOW;
    window_left = OFF_CLOCKS;
    pending = 1'b0;
    seen = 1'b1;
    shadow = '0;
    held = '0;
    expect_en = 1'b0;
    expect_value = '0;
    fall_edge = edge_count;
    #1;
    check(en === 1'b0 && {rng, d} === '0,
          $sformatf("EN %b RNG %b D %b 1 ns after reset, expected all low", en, rng, d));
    last_en = 1'b0;
    last_value = '0;
    off_clocks = 0;
  end

  // drive the inputs 5 ns after each rising clock edge
  task automatic tick(input int count = 1);
    repeat (count) @(posedge clk);
    #5;
  endtask

  task automatic write(input int code, input bit range);
    wr = 1'b1;
    wr_code = code[5:0];
    wr_rng = range;
    tick();
    wr = 1'b0;
  endtask

  task automatic write_and_request(input int code, input bit range);
    req = 1'b1;
    write(code, range);
  endtask

  task automatic pulse(input int clocks);
    req = 1'b1;
    tick(clocks);
    req = 1'b0;
  endtask

  task automatic single(input string name, input int code, input bit range);
    write(code, range);
    slot(name, 1, code, range);
    pulse(70);
    tick(40);
  endtask

  // end a request and raise the next after low_clocks
  task automatic fall_then_rise(input int low_clocks);
    req = 1'b0;
    tick(low_clocks);
    req = 1'b1;
  endtask

  initial begin : watchdog
    repeat (WATCHDOG_CLOCKS) @(posedge clk);
    $display("FAIL at %0.1f ns: the sequence did not finish within %0d clocks", $realtime, WATCHDOG_CLOCKS);
    $fatal(1, "watchdog");
  end

  initial begin : directed
    tick(5);
    rst_n = 1'b1;
    tick(OFF_CLOCKS + 5);

    // send single pulses in both ranges
    single("single pulse, code 63, low range", 63, 1'b0);
    single("single pulse, code 1, low range", 1, 1'b0);
    single("single pulse, code 31, low range", 31, 1'b0);
    single("single pulse, code 0, low range", 0, 1'b0);
    single("single pulse, code 63, high range", 63, 1'b1);
    single("single pulse, code 1, high range", 1, 1'b1);
    single("single pulse, code 32, high range", 32, 1'b1);

    // run back-to-back slots
    write(20, 1'b0);
    slot("back-to-back, first", 1, 20, 1'b0);
    req = 1'b1;
    tick(60);
    write(45, 1'b1);
    slot("back-to-back, one clock low", 1, 45, 1'b1);
    fall_then_rise(1);
    tick(85);
    write(7, 1'b0);
    slot("back-to-back, four clocks low", 1, 7, 1'b0);
    fall_then_rise(4);
    tick(80);
    write(50, 1'b1);
    slot("back-to-back, rising on the last clock of the window", 1, 50, 1'b1);
    fall_then_rise(OFF_CLOCKS);
    tick(60);
    write(13, 1'b0);
    slot("back-to-back, rising on the first clock after the window", 1, 13, 1'b0);
    fall_then_rise(OFF_CLOCKS + 1);
    tick(60);
    req = 1'b0;
    tick(40);

    // send short requests
    write(50, 1'b1);
    slot("short request, one clock from idle", 0);
    pulse(1);
    tick(40);
    slot("short request, two clocks from idle", 1, 50, 1'b1);
    pulse(2);
    tick(40);
    slot("short request, pulse before the window", 1, 50, 1'b1);
    pulse(60);
    tick(3);
    slot("short request, rising and falling inside the window", 0);
    pulse(5);
    tick(40);
    slot("short request, pulse before the window", 1, 50, 1'b1);
    pulse(60);
    tick(2);
    slot("short request, falling on the last clock of the window", 0);
    pulse(OFF_CLOCKS - 2);
    tick(40);
    slot("short request, pulse before the window", 1, 50, 1'b1);
    pulse(60);
    tick(2);
    slot("short request, falling one clock after the window", 0);
    pulse(OFF_CLOCKS - 1);
    tick(40);

    // write while a request is held in the off window
    write(9, 1'b0);
    slot("held write, first pulse", 1, 9, 1'b0);
    req = 1'b1;
    tick(60);
    write(40, 1'b1);
    slot("held write, held request", 1, 40, 1'b1);
    fall_then_rise(3);
    tick(5);
    write(12, 1'b0);
    tick(80);
    slot("held write, next request takes the write", 1, 12, 1'b0);
    fall_then_rise(40);
    tick(60);
    write(30, 1'b1);
    slot("held write, write on the clock of the held rise", 1, 30, 1'b1);
    req = 1'b0;
    tick(3);
    write_and_request(61, 1'b0);
    tick(80);
    req = 1'b0;
    tick(40);
    slot("held write, write on the clock of the held rise, next request", 1, 61, 1'b0);
    pulse(60);
    tick(40);

    // write in the same clock as a rise from idle
    write(5, 1'b1);
    slot("write in the clock of the rise", 1, 5, 1'b1);
    write_and_request(44, 1'b0);
    tick(60);
    req = 1'b0;
    tick(40);
    slot("write in the clock of the rise, next request", 1, 44, 1'b0);
    pulse(60);
    tick(40);

    // write while the pulse is on, and on the clock the request falls
    write(25, 1'b1);
    slot("write while on", 1, 25, 1'b1);
    req = 1'b1;
    tick(30);
    write(60, 1'b0);
    tick(40);
    req = 1'b0;
    write(17, 1'b1);
    tick(40);
    slot("write while on, next request takes the last write", 1, 17, 1'b1);
    pulse(60);
    tick(40);

    // reset in the middle of a pulse
    write(63, 1'b1);
    slot("reset in a pulse", 1, 63, 1'b1);
    req = 1'b1;
    tick(60);
    #2;
    rst_n = 1'b0;
    tick(3);
    slot("request held through reset", 0);
    rst_n = 1'b1;
    tick(40);
    req = 1'b0;
    tick(2);
    slot("first request after reset, shadow cleared", 1, 0, 1'b0);
    pulse(60);
    tick(40);
    write(33, 1'b0);
    slot("first write after reset", 1, 33, 1'b0);
    pulse(60);
    tick(40);

    // cut a pulse by reset and request again at once: served when the window ends
    write(41, 1'b1);
    slot("reset in a pulse, before a new request", 1, 41, 1'b1);
    req = 1'b1;
    tick(60);
    #2;
    rst_n = 1'b0;
    tick(1);
    rst_n = 1'b1;
    slot("new request right after reset", 1, 22, 1'b1);
    write(22, 1'b1);
    req = 1'b0;
    tick(1);
    req = 1'b1;
    tick(60);
    req = 1'b0;
    tick(40);

    slot("end", 0);
    $display("hubeam_ctrl_tb done: checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

endmodule
