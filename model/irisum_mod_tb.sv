// Irisum model run: wake-up sequence, then a counted bitstream

`timescale 1ns / 1ps

module irisum_mod_tb;

  localparam real PERIOD_NS = 1953.125;
  localparam real PI = 3.141592653589793;

  logic CLK = 1'b0;
  logic BIAS_EN = 1'b0;
  logic CLK_EN = 1'b0;
  logic INT_RST = 1'b1;
  logic ORD3 = 1'b0;
  logic DHOLD = 1'b1;
  logic READY = 1'b0;
  logic counting = 1'b0;
  logic from_release = 1'b0;
  real  VIN = 0.0;
  wire  DOUT, BIAS_OK;

  irisum_mod dut (
    .CLK(CLK), .BIAS_EN(BIAS_EN), .CLK_EN(CLK_EN), .INT_RST(INT_RST),
    .ORD3(ORD3), .DHOLD(DHOLD), .VIN(VIN), .DOUT(DOUT), .BIAS_OK(BIAS_OK)
  );

  always #(PERIOD_NS / 2.0) CLK = ~CLK;

  integer cycles = 256;
  integer order = 2;
  integer bin = 0;
  integer step_cycle = 0;
  real    level = 0.0;
  real    level_after = 0.0;
  real    amplitude = 0.0;
  string  out_file = "bitstream.txt";
  string  input_kind = "dc";
  integer fd;
  integer edge_count = 0;
  integer captured = 0;
  integer ones = 0;
  real    x1_peak = 0.0;
  real    x2_peak = 0.0;
  real    x3_peak = 0.0;

  // Input for the cycle that starts at this rising edge
  function automatic real input_at(input integer cycle);
    if (input_kind == "tone")
      return amplitude * $sin(2.0 * PI * bin * cycle / cycles);
    if (input_kind == "step" && cycle >= step_cycle)
      return level_after;
    return level;
  endfunction

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 256;
    if (!$value$plusargs("input=%s", input_kind)) input_kind = "dc";
    if (!$value$plusargs("out=%s", out_file)) out_file = "bitstream.txt";
    if (!$value$plusargs("order=%d", order)) order = 2;
    from_release = $test$plusargs("from_release");
    if (order != 2 && order != 3) $fatal(1, "irisum_mod_tb: +order=%0d, expected 2 or 3", order);
    if (input_kind == "dc") begin
      if (!$value$plusargs("u=%f", level)) $fatal(1, "irisum_mod_tb: +u= missing for a DC run");
    end else if (input_kind == "step") begin
      if (!$value$plusargs("u=%f", level) || !$value$plusargs("u_after=%f", level_after)
          || !$value$plusargs("step_cycle=%d", step_cycle))
        $fatal(1, "irisum_mod_tb: +u=, +u_after= and +step_cycle= needed for a step run");
    end else if (input_kind == "tone") begin
      if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("bin=%d", bin))
        $fatal(1, "irisum_mod_tb: +amplitude= and +bin= needed for a tone run");
    end else begin
      $fatal(1, "irisum_mod_tb: unknown input %s", input_kind);
    end
    fd = $fopen(out_file, "w");
    if (fd == 0) $fatal(1, "irisum_mod_tb: cannot write %s", out_file);
    $display("irisum_mod_tb: order %0d, %s input, %0d cycles, parameters a1 %g e1 %g l1 %g l2 %g vos1 %g vosc %g q1 %g q2 %g",
             order, input_kind, cycles, dut.a1, dut.e1, dut.l1, dut.l2, dut.vos1, dut.vosc,
             dut.q1_rms, dut.q2_rms);
    if (order == 3)
      $display("irisum_mod_tb: third order, c1 %g c2 %g f1 %g f2 %g f3 %g l3 %g q3 %g clips %g %g %g",
               dut.ciff_c1, dut.ciff_c2, dut.ciff_f1, dut.ciff_f2, dut.ciff_f3, dut.l3,
               dut.q3_rms, dut.x1_max, dut.x2_max, dut.x3_max);

    // Bias from the start, as ENABLE rises just after edge 0
    #10 BIAS_EN = 1'b1;
  end

  // Wake-up edges as the logic gives them: clk_en at 5, release at 7, READY at 8.
  // The receiver counts from the decision at edge 8, or with +from_release
  // from the one at edge 7, made on the reset state.
  always @(posedge CLK) begin
    edge_count = edge_count + 1;
    if (counting) begin
      $fwrite(fd, "%0d\n", DOUT);
      ones = ones + DOUT;
      captured = captured + 1;
      if (captured == cycles) begin
        $fclose(fd);
        $display("ones = %0d", ones);
        $display("bits = %0d", captured);
        $display("x1_peak = %.9g", x1_peak);
        $display("x2_peak = %.9g", x2_peak);
        $display("x3_peak = %.9g", x3_peak);
        $finish;
      end
    end
    // DHOLD falls just after edge 8, before the model decides at that edge
    #1;
    if (edge_count == 8) DHOLD = 1'b0;
    #4;
    VIN = input_at(edge_count - 7);
    // ORDER is captured while the logic still sleeps, and with ord3 high
    // there is no hold of the first decision
    if (edge_count == 1 && order == 3) begin
      ORD3 = 1'b1;
      DHOLD = 1'b0;
    end
    if (edge_count == 5) CLK_EN = 1'b1;
    if (edge_count == 7) begin
      INT_RST = 1'b0;
      counting = from_release;
    end
    if (edge_count == 8) begin
      READY = 1'b1;
      counting = 1'b1;
    end
  end

  // States at the end of each phase 1 between the first and last counted edges
  always @(negedge CLK)
    if (captured >= 1) begin
      if ($abs(dut.x1) > x1_peak) x1_peak = $abs(dut.x1);
      if ($abs(dut.x2) > x2_peak) x2_peak = $abs(dut.x2);
      if ($abs(dut.x3) > x3_peak) x3_peak = $abs(dut.x3);
    end

endmodule
