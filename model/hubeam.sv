// Hubeam real-number model

`timescale 1ns/1ps

module hubeam #(
  // DAC bit currents into R
  parameter real I_BIT0 = 4.03493e-6,     // A
  parameter real I_BIT1 = 8.06986e-6,     // A
  parameter real I_BIT2 = 16.1397e-6,     // A
  parameter real I_BIT3 = 32.2794e-6,     // A
  parameter real I_BIT4 = 64.5588e-6,     // A
  parameter real I_BIT5 = 129.118e-6,     // A

  // mirror ratio at V_REF, slice 1 alone and both slices
  parameter real RATIO_LO = 50.013,
  parameter real RATIO_HI = 100.024,

  // current against cathode voltage
  parameter real V_REF = 0.6,             // cathode voltage of the ratios, V
  parameter real SLOPE = -1.452e-4,       // relative change per volt above the knee, 1/V
  parameter real V_TOP = 3.3,             // top of the cathode range, V
  parameter real RISE_TOP = 6.354e-3,     // relative rise at V_TOP
  parameter real V_RISE = 0.2934,         // voltage scale of that rise, V
  parameter real R_SLICE = 10.77,         // drop-out resistance of one slice, ohm
  parameter real KNEE_ORDER = 8.5,        // sharpness of the drop-out knee

  // enable edges
  parameter real T_ON = 330.9,            // EN high to the start of the rise, ns
  parameter real TAU_RISE = 13.60,        // rise time constant, ns
  parameter real TAIL = 0.01677,          // share of the settling tail
  parameter real TAU_TAIL = 189.7,        // tail time constant, ns
  parameter real T_OFF = 1.582,            // EN low to the start of the fall, ns
  parameter real TAU_FALL = 1.536,        // fall time constant, ns

  // disabled output
  parameter real I_OFF = 166.4e-9         // OUT current with EN low, A
) (
  input  logic       en,
  input  logic       rng,
  input  logic [5:0] d,
  input  real        v_out,
  output real        i_out
);

  // update step along an edge, a tenth of its time constant and at most 1 ns
  localparam real STEP_ON = TAU_RISE < 10.0 ? TAU_RISE / 10.0 : 1.0;
  localparam real STEP_OFF = TAU_FALL < 10.0 ? TAU_FALL / 10.0 : 1.0;

  // an edge counts as settled after this many of its slowest time constant
  localparam real SPAN = 40.0;
  localparam real SPAN_ON = SPAN * (TAU_RISE > TAU_TAIL ? TAU_RISE : TAU_TAIL);
  localparam real SPAN_OFF = SPAN * TAU_FALL;

  wire on = (en === 1'b1) && (^d !== 1'bx) && (d != 6'd0);

  logic rising;
  real  edge_time;
  real  edge_from;
  real  envelope;
  event edge_seen;

  initial begin
    rising = 1'b0;
    edge_time = 0.0;
    edge_from = 0.0;
    envelope = 0.0;
  end

  function automatic real dac_current(input logic [5:0] code);
    return (code[0] ? I_BIT0 : 0.0) + (code[1] ? I_BIT1 : 0.0) + (code[2] ? I_BIT2 : 0.0)
         + (code[3] ? I_BIT3 : 0.0) + (code[4] ? I_BIT4 : 0.0) + (code[5] ? I_BIT5 : 0.0);
  endfunction

  // output current fully enabled
  function automatic real static_current(input logic high, input logic [5:0] code, input real v);
    real ratio, slices, programmed, drop;
    if (^code === 1'bx || v <= 0.0)
      return 0.0;
    ratio = high ? RATIO_HI : RATIO_LO;
    slices = high ? 2.0 : 1.0;
    programmed = ratio * dac_current(code) * (1.0 + SLOPE * (v - V_REF) + RISE_TOP * $exp((v - V_TOP) / V_RISE));
    drop = programmed * R_SLICE / (slices * v);
    return programmed * (1.0 + drop ** KNEE_ORDER) ** (-1.0 / KNEE_ORDER);
  endfunction

  // share of the enabled current, 0 off and 1 on
  function automatic real envelope_at(input real t);
    real since;
    if (rising) begin
      since = t - edge_time - T_ON;
      if (since <= 0.0)
        return edge_from;
      if (since > SPAN_ON)
        return 1.0;
      return 1.0 - (1.0 - edge_from) * ((1.0 - TAIL) * $exp(-since / TAU_RISE) + TAIL * $exp(-since / TAU_TAIL));
    end
    since = t - edge_time - T_OFF;
    if (since <= 0.0)
      return edge_from;
    if (since > SPAN_OFF)
      return 0.0;
    return edge_from * $exp(-since / TAU_FALL);
  endfunction

  function automatic logic settled_at(input real t);
    if (rising)
      return t - edge_time - T_ON > SPAN_ON;
    return t - edge_time - T_OFF > SPAN_OFF;
  endfunction

  // start an edge from wherever the last one stands
  always @(on) begin
    edge_from = envelope_at($realtime);
    edge_time = $realtime;
    rising = on;
    -> edge_seen;
  end

  // follow the edge, then wait for the next change
  always begin
    envelope = envelope_at($realtime);
    i_out = envelope * static_current(rng === 1'b1, d, v_out) + (1.0 - envelope) * I_OFF;
    if (settled_at($realtime))
      @(edge_seen or rng or d or v_out);
    else if (rising)
      #(STEP_ON);
    else
      #(STEP_OFF);
  end

endmodule
