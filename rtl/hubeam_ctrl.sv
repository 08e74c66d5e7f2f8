// Hubeam slot control

module hubeam_ctrl #(
  parameter int OFF_CLOCKS = 25
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wr,
  input  logic [5:0] wr_code,
  input  logic       wr_rng,
  input  logic       req,
  output logic       en,
  output logic       rng,
  output logic [5:0] d
);

  typedef enum logic [1:0] {IDLE, ARM, ON, OFF} state_t;

  localparam int COUNT_BITS = $clog2(OFF_CLOCKS + 1);

  state_t               state;
  logic                 req_seen;
  logic [6:0]           shadow;
  logic [6:0]           held;
  logic                 pending;
  logic [COUNT_BITS-1:0] count;

  wire req_rise = req && !req_seen;

  // load the shadow register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      shadow <= '0;
    else if (wr)
      shadow <= {wr_rng, wr_code};
  end

  // track the request edge
  // Reset leaves the request marked as seen, so a request held high through reset
  // is served only after it falls and rises again.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      req_seen <= 1'b1;
    else
      req_seen <= req;
  end

  // sequence the slot
  // A request captures the shadow as it stood before the clock edge. A write in the same
  // clock as the rise therefore misses that request and serves the next one.
  // Reset starts an off window, because it may cut a pulse that the analog side must
  // still turn off.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= OFF;
      en      <= 1'b0;
      rng     <= 1'b0;
      d       <= '0;
      held    <= '0;
      pending <= 1'b0;
      count   <= COUNT_BITS'(OFF_CLOCKS - 1);
    end else begin
      case (state)
        IDLE: begin
          en <= 1'b0;
          if (req_rise) begin
            {rng, d} <= shadow;
            state    <= ARM;
          end
        end

        // load the code one clock ahead of EN
        ARM: begin
          en <= req;
          if (req)
            state <= ON;
          else
            state <= IDLE;
        end

        ON: begin
          if (!req) begin
            en      <= 1'b0;
            pending <= 1'b0;
            count   <= COUNT_BITS'(OFF_CLOCKS - 1);
            state   <= OFF;
          end
        end

        // A request rising in the off window is held with the shadow of that moment, and
        // served only if it is still high when the window ends. A request already high
        // when the window began (held through reset) is not served.
        OFF: begin
          en <= 1'b0;
          if (req_rise) begin
            held    <= shadow;
            pending <= 1'b1;
          end else if (!req) begin
            pending <= 1'b0;
          end
          if (count != '0) begin
            count <= count - 1'b1;
          end else if (req && (pending || req_rise)) begin
            {rng, d} <= req_rise ? shadow : held;
            state    <= ARM;
          end else begin
            state <= IDLE;
          end
        end

        default: begin
          en    <= 1'b0;
          state <= IDLE;
        end
      endcase
    end
  end

endmodule
