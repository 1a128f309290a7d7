// Irisum wake-up sequencer

module irisum_wake (
  input  logic CLK,
  input  logic ENABLE,
  input  logic RESET,
  input  logic ORDER,
  output logic BIAS_EN,
  output logic CLK_EN,
  output logic INT_RST,
  output logic READY,
  output logic ORD3,
  output logic DHOLD
);

  // State codes
  localparam logic [1:0] SLEEP  = 2'b00;
  localparam logic [1:0] BIAS   = 2'b01;
  localparam logic [1:0] SETTLE = 2'b11;
  localparam logic [1:0] RUN    = 2'b10;

  localparam logic [1:0] BIAS_LAST   = 2'd1;
  localparam logic [1:0] SETTLE_LAST = 2'd2;

  logic   awake;
  logic   clear;
  logic   enable_meta, enable_sync;
  logic   order_sample;
  logic [1:0] state, state_next;
  logic [1:0] count, count_next;
  logic   ord3_next;
  logic   clk_en_q, int_rst_q, ready_q, ord3_q, dhold_q;

  // Start the bias while ENABLE is synchronised
  assign awake   = ENABLE & ~RESET;
  assign BIAS_EN = awake;

  // Clear everything while asleep. ENABLE low acts as an asynchronous reset,
  // so the block returns to SLEEP without waiting for a clock edge.
  assign clear = ~awake;

  // Synchronise ENABLE
  always_ff @(posedge CLK or posedge clear) begin
    if (clear) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= ENABLE;
      enable_sync <= enable_meta;
    end
  end

  // Sample ORDER up to the edge at which the first synchroniser stage rises,
  // then hold it. This flop has no clear, so its input never changes as the
  // clear is released and it cannot miss a recovery time.
  always_ff @(posedge CLK)
    if (!enable_meta) order_sample <= ORDER;

  // Sequence SLEEP, BIAS, SETTLE, RUN
  always_comb begin
    state_next = SLEEP;
    count_next = 2'd0;
    case (state)
      SLEEP:
        if (count == 2'd0 && enable_sync) state_next = BIAS;
      BIAS:
        if (count < BIAS_LAST) begin
          state_next = BIAS;
          count_next = count + 2'd1;
        end else if (count == BIAS_LAST) begin
          state_next = SETTLE;
        end
      SETTLE:
        if (count < SETTLE_LAST) begin
          state_next = SETTLE;
          count_next = count + 2'd1;
        end else if (count == SETTLE_LAST) begin
          state_next = RUN;
        end
      RUN:
        if (count == 2'd0) state_next = RUN;
      default:
        state_next = SLEEP;
    endcase
  end

  // Load the loop order as SLEEP hands over to BIAS, and hold it to the next sleep
  assign ord3_next = (state == SLEEP && state_next == BIAS) ? order_sample : ord3_q;

  // Register the state and every output that gates analog clocks or resets
  always_ff @(posedge CLK or posedge clear) begin
    if (clear) begin
      state     <= SLEEP;
      count     <= 2'd0;
      clk_en_q  <= 1'b0;
      int_rst_q <= 1'b1;
      ready_q   <= 1'b0;
      ord3_q    <= 1'b0;
      dhold_q   <= 1'b1;
    end else begin
      state     <= state_next;
      count     <= count_next;
      clk_en_q  <= (state_next == SETTLE) || (state_next == RUN);
      int_rst_q <= !(state_next == RUN || (state_next == SETTLE && count_next == SETTLE_LAST));
      ready_q   <= (state_next == RUN);
      ord3_q    <= ord3_next;
      dhold_q   <= !ord3_next && (state_next != RUN);
    end
  end

  assign CLK_EN  = clk_en_q;
  assign INT_RST = int_rst_q;
  assign ORD3    = ord3_q;
  assign DHOLD   = dhold_q;

  // Release the integrators one cycle before READY, in the last SETTLE cycle,
  // so READY follows the release by a clock period rather than a gate delay.
  // READY drops combinationally, ahead of CLK_EN and INT_RST.
  assign READY = ready_q & awake;

endmodule
