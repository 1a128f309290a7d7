// Irisum model run: wake-up sequence, then a counted bitstream

`timescale 1ns / 1ps

module irisum_mod_tb;

  localparam real PERIOD_NS = 1953.125;
  localparam real PI = 3.141592653589793;

  logic CLK = 1'b0;
  logic BIAS_EN = 1'b0;
  logic CLK_EN = 1'b0;
  logic INT_RST = 1'b1;
  logic READY = 1'b0;
  real  VIN = 0.0;
  wire  DOUT, BIAS_OK;

  irisum_mod dut (
    .CLK(CLK), .BIAS_EN(BIAS_EN), .CLK_EN(CLK_EN), .INT_RST(INT_RST),
    .VIN(VIN), .DOUT(DOUT), .BIAS_OK(BIAS_OK)
  );

  always #(PERIOD_NS / 2.0) CLK = ~CLK;

  integer cycles = 256;
  integer bin = 0;
  real    level = 0.0;
  real    amplitude = 0.0;
  string  out_file = "bitstream.txt";
  string  input_kind = "dc";
  integer fd;
  integer edge_count = 0;
  integer captured = 0;
  integer ones = 0;

  // Input for the cycle that starts at this rising edge
  function automatic real input_at(input integer cycle);
    if (input_kind == "tone")
      return amplitude * $sin(2.0 * PI * bin * cycle / cycles);
    return level;
  endfunction

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 256;
    if (!$value$plusargs("input=%s", input_kind)) input_kind = "dc";
    if (!$value$plusargs("out=%s", out_file)) out_file = "bitstream.txt";
    if (input_kind == "dc") begin
      if (!$value$plusargs("u=%f", level)) $fatal(1, "irisum_mod_tb: +u= missing for a DC run");
    end else if (input_kind == "tone") begin
      if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("bin=%d", bin))
        $fatal(1, "irisum_mod_tb: +amplitude= and +bin= needed for a tone run");
    end else begin
      $fatal(1, "irisum_mod_tb: unknown input %s", input_kind);
    end
    fd = $fopen(out_file, "w");
    if (fd == 0) $fatal(1, "irisum_mod_tb: cannot write %s", out_file);
    $display("irisum_mod_tb: %s input, %0d cycles, parameters a1 %g e1 %g l1 %g l2 %g vos1 %g vosc %g q1 %g q2 %g",
             input_kind, cycles, dut.a1, dut.e1, dut.l1, dut.l2, dut.vos1, dut.vosc,
             dut.q1_rms, dut.q2_rms);

    // Bias from the start, as ENABLE rises just after edge 0
    #10 BIAS_EN = 1'b1;
  end

  // Wake-up edges as the logic gives them: clk_en at 5, release at 7, READY at 8
  always @(posedge CLK) begin
    edge_count = edge_count + 1;
    if (READY) begin
      $fwrite(fd, "%0d\n", DOUT);
      ones = ones + DOUT;
      captured = captured + 1;
      if (captured == cycles) begin
        $fclose(fd);
        $display("ones = %0d", ones);
        $display("bits = %0d", captured);
        $finish;
      end
    end
    #5;
    VIN = input_at(edge_count - 7);
    if (edge_count == 5) CLK_EN = 1'b1;
    if (edge_count == 7) INT_RST = 1'b0;
    if (edge_count == 8) READY = 1'b1;
  end

endmodule
