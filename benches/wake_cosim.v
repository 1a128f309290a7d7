// Irisum wake-up logic pins for d_cosim

`timescale 1ns / 1ps

// Icarus runs one design in an ngspice process, so a deck with several copies
// of the macro runs them all in one instance of this module, COPIES set when
// it is compiled. ngspice's d_cosim passes the pins as one input and one
// output vector, the first node of each list on the highest bit, and a deck
// lists each copy's pins in turn.
module irisum_wake_cosim #(
  parameter int COPIES = 1
) (
  input  logic [4*COPIES-1:0] pins_in,
  output logic [6*COPIES-1:0] pins_out
);

  for (genvar copy = 0; copy < COPIES; copy++) begin : copies
    localparam int IN  = 4 * (COPIES - 1 - copy);
    localparam int OUT = 6 * (COPIES - 1 - copy);

    irisum_wake gates (
      .CLK    (pins_in[IN + 3]),
      .ENABLE (pins_in[IN + 2]),
      .RESET  (pins_in[IN + 1]),
      .ORDER  (pins_in[IN]),
      .BIAS_EN(pins_out[OUT + 5]),
      .CLK_EN (pins_out[OUT + 4]),
      .INT_RST(pins_out[OUT + 3]),
      .READY  (pins_out[OUT + 2]),
      .ORD3   (pins_out[OUT + 1]),
      .DHOLD  (pins_out[OUT])
    );
  end

endmodule
