// Irisum sinc-squared decimator

module irisum_sinc2 (
  input  logic        CLK,
  input  logic        RESET,
  input  logic        DIN,
  output logic        VALID,
  output logic [15:0] WORD
);

  localparam int WIDTH = 16;
  localparam int RATIO = 128;

  // The integrators wrap freely. Every word is the sum of 255 inputs of +-1
  // weighted 1, 2, ..., 128, ..., 2, 1, which lies within +-16384 and so fits
  // in 16 bits. The combs subtract in the same modulo-2^16 arithmetic, so the
  // wraps cancel and the word is exact.
  logic signed [WIDTH-1:0] sample;
  logic signed [WIDTH-1:0] integral1, integral1_next;
  logic signed [WIDTH-1:0] integral2, integral2_next;
  logic signed [WIDTH-1:0] held, comb1, comb1_held, comb2;
  logic [$clog2(RATIO)-1:0] phase;
  logic last;

  // Map DIN to +1 and -1
  assign sample = DIN ? WIDTH'(1) : -WIDTH'(1);

  // Integrate at the CLK rate
  assign integral1_next = integral1 + sample;
  assign integral2_next = integral2 + integral1_next;

  // Differentiate at the output rate
  assign comb1 = integral2_next - held;
  assign comb2 = comb1 - comb1_held;

  // The sample taken with phase at RATIO - 1 completes a word. The first
  // word after reset is completed by the 128th rising edge after RESET falls
  // and covers only those 128 samples. Every later word covers 255.
  assign last = (phase == RATIO - 1);

  always_ff @(posedge CLK or posedge RESET) begin
    if (RESET) begin
      integral1 <= '0;
      integral2 <= '0;
      phase     <= '0;
    end else begin
      integral1 <= integral1_next;
      integral2 <= integral2_next;
      phase     <= phase + 1'b1;
    end
  end

  always_ff @(posedge CLK or posedge RESET) begin
    if (RESET) begin
      held       <= '0;
      comb1_held <= '0;
      WORD       <= '0;
      VALID      <= 1'b0;
    end else begin
      VALID <= last;
      if (last) begin
        held       <= integral2_next;
        comb1_held <= comb1;
        WORD       <= comb2;
      end
    end
  end

endmodule
