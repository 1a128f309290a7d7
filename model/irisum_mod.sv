// Irisum real-number loop model

`timescale 1ns / 1ps

module irisum_mod (
  input  logic CLK,
  input  logic BIAS_EN,
  input  logic CLK_EN,
  input  logic INT_RST,
  input  logic ORD3,
  input  logic DHOLD,
  input  real  VIN,
  output logic DOUT,
  output logic BIAS_OK
);

  // Loop coefficients and circuit errors, ideal unless a parameter file is given
  real a1 = 0.25;
  real c2 = 0.5;
  real b2 = 0.25;
  real e1 = 0.0;
  real e2 = 0.0;
  real l1 = 0.0;
  real l2 = 0.0;
  real vos1 = 0.0;
  real vosc = 0.0;
  real q1_rms = 0.0;
  real q2_rms = 0.0;

  // Third-order loop: INT2's gain with its DAC parked, INT3, the adder's
  // weights, comparator 2's tie and each state's clip at its OTA's range
  real ciff_c1 = 0.5;
  real ciff_c2 = 0.5;
  real ciff_f1 = 3.20;
  real ciff_f2 = 2.30;
  real ciff_f3 = 0.704;
  real l3 = 0.0;
  real vosc2 = 0.0;
  real q3_rms = 0.0;
  real x1_max = 0.8;
  real x2_max = 0.8;
  real x3_max = 0.8;
  real bias_settle_ns = 6000.0;
  real dout_delay_ns = 40.0;
  integer seed = 1;

  // Integrator states and the held decision, in units of full scale
  real x1 = 0.0;
  real x2 = 0.0;
  real x3 = 0.0;
  real v = -1.0;
  real q1, q2, q3;
  logic enable_q = 1'b0;
  integer decisions = 0;

  // Read the parameter file named by +params=FILE
  string params_file;
  initial begin
    integer fd, status;
    logic [8*32-1:0] name_bits;
    real value;
    if ($value$plusargs("params=%s", params_file)) begin
      fd = $fopen(params_file, "r");
      if (fd == 0) $fatal(1, "irisum_mod: cannot open %s", params_file);
      while (!$feof(fd)) begin
        // Icarus reads %s only into a vector
        status = $fscanf(fd, "%s %f\n", name_bits, value);
        if (status == 2) set_parameter(name_bits, value);
        else if (status > 0 || !$feof(fd))
          $fatal(1, "irisum_mod: %s: unreadable line after %0s", params_file, name_bits);
      end
      $fclose(fd);
    end
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
  end

  // Compare the name as a vector, because Icarus's case on strings misreads it
  task automatic set_parameter(input logic [8*32-1:0] name, input real value);
    if      (name == "a1")             a1 = value;
    else if (name == "c2")             c2 = value;
    else if (name == "b2")             b2 = value;
    else if (name == "e1")             e1 = value;
    else if (name == "e2")             e2 = value;
    else if (name == "l1")             l1 = value;
    else if (name == "l2")             l2 = value;
    else if (name == "vos1")           vos1 = value;
    else if (name == "vosc")           vosc = value;
    else if (name == "q1_rms")         q1_rms = value;
    else if (name == "q2_rms")         q2_rms = value;
    else if (name == "ciff_c1")        ciff_c1 = value;
    else if (name == "ciff_c2")        ciff_c2 = value;
    else if (name == "ciff_f1")        ciff_f1 = value;
    else if (name == "ciff_f2")        ciff_f2 = value;
    else if (name == "ciff_f3")        ciff_f3 = value;
    else if (name == "l3")             l3 = value;
    else if (name == "vosc2")          vosc2 = value;
    else if (name == "q3_rms")         q3_rms = value;
    else if (name == "x1_max")         x1_max = value;
    else if (name == "x2_max")         x2_max = value;
    else if (name == "x3_max")         x3_max = value;
    else if (name == "bias_settle_ns") bias_settle_ns = value;
    else if (name == "dout_delay_ns")  dout_delay_ns = value;
    else $fatal(1, "irisum_mod: unknown parameter %0s", name);
  endtask

  // Gaussian sample of unit variance (Box-Muller on the seeded generator)
  function automatic real gaussian();
    real uniform1, uniform2;
    uniform1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    uniform2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(uniform1)) * $cos(6.283185307179586 * uniform2);
  endfunction

  function automatic real clip(input real x, input real limit);
    if (x > limit)  return limit;
    if (x < -limit) return -limit;
    return x;
  endfunction

  // Bias settles a fixed time after BIAS_EN rises and drops with it
  integer bias_epoch = 0;
  always @(BIAS_EN) begin
    bias_epoch = bias_epoch + 1;
    BIAS_OK = 1'b0;
    if (BIAS_EN === 1'b1) fork
      settle_bias(bias_epoch);
    join_none
  end

  task automatic settle_bias(input integer epoch);
    #(bias_settle_ns);
    if (epoch == bias_epoch) BIAS_OK = 1'b1;
  endtask

  // Phases run only while clk_en, resampled on the falling CLK edge, is high
  always @(negedge CLK or negedge CLK_EN)
    if (!CLK_EN) enable_q <= 1'b0;
    else         enable_q <= 1'b1;

  // Integrators held at common mode while INT_RST is high
  always @(posedge INT_RST) begin
    x1 = 0.0;
    x2 = 0.0;
    x3 = 0.0;
  end

  // Phase 1: a comparator decides at its start. While DHOLD is high in the
  // second-order loop comparator 1 is not clocked and D stays low. The
  // adder took VIN in the phase 2 before, and the states at its end.
  // Decide a few ns after the edge, as the comparators' clocks follow P1, so
  // that DHOLD falling at edge 8 releases the decision of that edge.
  always @(posedge CLK) begin
    #3;
    if (enable_q) begin
      if (ORD3)       v = (VIN + ciff_f1 * x1 + ciff_f2 * x2 + ciff_f3 * x3 + vosc2 >= 0.0) ? 1.0 : -1.0;
      else if (DHOLD) v = -1.0;
      else            v = (x2 + vosc >= 0.0) ? 1.0 : -1.0;
      decisions = decisions + 1;
      DOUT <= #(dout_delay_ns) (v > 0.0);
    end
  end

  // Phase 2: the integrators take their charge
  always @(negedge CLK) begin
    #1;
    if (INT_RST) begin
      x1 = 0.0;
      x2 = 0.0;
      x3 = 0.0;
    end else if (enable_q && ORD3) begin
      q1 = q1_rms * gaussian();
      q2 = q2_rms * gaussian();
      q3 = q3_rms * gaussian();
      x3 = clip(x3 * (1.0 - l3) + ciff_c2 * x2 + q3, x3_max);
      x2 = clip(x2 * (1.0 - l2) + ciff_c1 * x1 + q2, x2_max);
      x1 = clip(x1 * (1.0 - l1) + a1 * (1.0 - e1) * (VIN + vos1 + q1 - v), x1_max);
    end else if (enable_q) begin
      q1 = q1_rms * gaussian();
      q2 = q2_rms * gaussian();
      x2 = x2 * (1.0 - l2) + c2 * (1.0 - e2) * x1 - b2 * v + q2;
      x1 = x1 * (1.0 - l1) + a1 * (1.0 - e1) * (VIN + vos1 + q1 - v);
    end
  end

  initial begin
    DOUT = 1'b0;
    BIAS_OK = 1'b0;
  end

endmodule
