// Irisum wake-up sequencer testbench

`timescale 1ns / 1ps

module irisum_wake_tb;

  localparam real PERIOD_NS = 1953.125;
  localparam real READY_MAX_NS = 8.0 * PERIOD_NS;
  localparam integer DC_BITS = 256;
  localparam integer OUTPUT_COUNT = 6;

  // Output patterns {BIAS_EN, CLK_EN, INT_RST, READY}, without the loop order pins
  localparam logic [3:0] OFF      = 4'b0010;
  localparam logic [3:0] ASLEEP   = 4'b1010;
  localparam logic [3:0] BIASED   = 4'b1010;
  localparam logic [3:0] SETTLE   = 4'b1110;
  localparam logic [3:0] RELEASED = 4'b1100;
  localparam logic [3:0] RUN      = 4'b1101;

  // Loop order pins {ORD3, DHOLD}
  localparam logic [1:0] HELD     = 2'b01;
  localparam logic [1:0] SECOND   = 2'b00;
  localparam logic [1:0] THIRD    = 2'b10;

  // All six outputs asleep
  localparam logic [OUTPUT_COUNT-1:0] OFF_PINS = {OFF, HELD};

  logic CLK = 1'b0;
  logic ENABLE = 1'bx;
  logic RESET = 1'bx;
  logic ORDER = 1'bx;
  wire  BIAS_EN, CLK_EN, INT_RST, READY, ORD3, DHOLD;
  real  VIN = 0.0;
  wire  DOUT, BIAS_OK;

  // Loop order that the outputs must show for the wake-up in progress
  logic order_expected = 1'b0;

  integer failures = 0;
  integer unknown_outputs = 0;
  integer checks = 0;
  realtime enable_time;

  irisum_wake dut (
    .CLK(CLK), .ENABLE(ENABLE), .RESET(RESET), .ORDER(ORDER),
    .BIAS_EN(BIAS_EN), .CLK_EN(CLK_EN), .INT_RST(INT_RST), .READY(READY),
    .ORD3(ORD3), .DHOLD(DHOLD)
  );

  irisum_mod modulator (
    .CLK(CLK), .BIAS_EN(BIAS_EN), .CLK_EN(CLK_EN), .INT_RST(INT_RST),
    .ORD3(ORD3), .DHOLD(DHOLD), .VIN(VIN), .DOUT(DOUT), .BIAS_OK(BIAS_OK)
  );

  always #(PERIOD_NS / 2.0) CLK = ~CLK;

  wire [OUTPUT_COUNT-1:0] outputs = {BIAS_EN, CLK_EN, INT_RST, READY, ORD3, DHOLD};

  // Compare the outputs with a pattern
  task automatic expect_outputs(input logic [OUTPUT_COUNT-1:0] expected, input string label);
    checks = checks + 1;
    if (outputs !== expected) begin
      failures = failures + 1;
      $display("FAIL %s at %0t: BIAS_EN CLK_EN INT_RST READY ORD3 DHOLD = %b, expected %b",
               label, $realtime, outputs, expected);
    end
  endtask

  // Count unknown outputs
  task automatic expect_known(input string label);
    integer bit_index;
    for (bit_index = 0; bit_index < OUTPUT_COUNT; bit_index = bit_index + 1) begin
      checks = checks + 1;
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
        unknown_outputs = unknown_outputs + 1;
        $display("UNKNOWN %s at %0t: BIAS_EN CLK_EN INT_RST READY ORD3 DHOLD = %b",
                 label, $realtime, outputs);
      end
    end
  endtask

  // Wait for a rising edge and let the flops settle
  task automatic next_edge;
    @(posedge CLK);
    #50;
  endtask

  // Set the ORDER pin and the order that the next wake-up must show
  task automatic set_order(input logic level);
    ORDER = level;
    order_expected = level;
  endtask

  // Put the block to sleep and let it rest for a few cycles
  task automatic go_to_sleep;
    #100;
    RESET = 1'b0;
    ENABLE = 1'b0;
    repeat (3) next_edge();
  endtask

  // Raise ENABLE just after a rising edge (edge 0) and step to edge count
  task automatic wake_to_edge(input integer edge_count, input string label);
    @(posedge CLK);
    #20;
    ENABLE = 1'b1;
    enable_time = $realtime;
    #10;
    expect_outputs(pattern_after(0), {label, ", edge 0"});
    step_edges(1, edge_count, label);
  endtask

  // Step from edge first to edge last, checking the pattern after each
  task automatic step_edges(input integer first, input integer last, input string label);
    integer edge_index;
    for (edge_index = first; edge_index <= last; edge_index = edge_index + 1) begin
      next_edge();
      expect_outputs(pattern_after(edge_index),
                     $sformatf("%s, edge %0d", label, edge_index));
    end
  endtask

  // Edge table, with the order loaded at edge 3 and the second-order hold to edge 8
  function automatic logic [OUTPUT_COUNT-1:0] pattern_after(input integer edge_index);
    logic [1:0] order_pins;
    if (edge_index < 3)       order_pins = HELD;
    else if (order_expected)  order_pins = THIRD;
    else if (edge_index < 8)  order_pins = HELD;
    else                      order_pins = SECOND;
    if (edge_index < 3)      return {ASLEEP, order_pins};
    else if (edge_index < 5) return {BIASED, order_pins};
    else if (edge_index < 7) return {SETTLE, order_pins};
    else if (edge_index < 8) return {RELEASED, order_pins};
    else                     return {RUN, order_pins};
  endfunction

  // Stop points: SLEEP with the synchroniser part full, BIAS, SETTLE, RUN
  integer stop_edge_list [0:7] = '{1, 2, 3, 4, 5, 7, 8, 11};

  // ORDER change points: both synchroniser cycles, BIAS, every SETTLE cycle, RUN
  integer order_change_list [0:8] = '{1, 2, 3, 4, 5, 6, 7, 8, 11};

  // Unreachable {state, count} codes
  logic [3:0] unused_codes [0:6] = '{
    4'b0001, 4'b0010, 4'b0011,
    4'b0110, 4'b0111,
    4'b1111,
    4'b1001
  };

  // Check that READY falls no later than CLK_EN and INT_RST change
  realtime ready_fall_time, clk_en_fall_time, int_rst_rise_time;
  always @(negedge READY)   ready_fall_time = $realtime;
  always @(negedge CLK_EN)  clk_en_fall_time = $realtime;
  always @(posedge INT_RST) int_rst_rise_time = $realtime;

  // Count output changes away from rising clock edges
  integer stray_changes = 0;
  logic   quiet_window = 1'b0;
  always @(CLK_EN or INT_RST or ORD3 or DHOLD)
    if (quiet_window && !$isunknown({CLK_EN, INT_RST, ORD3, DHOLD}))
      stray_changes = stray_changes + 1;

  // Count and report a failure
  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL %s at %0t", message, $realtime);
  endtask

  // Phases run from a falling edge with CLK_EN high until CLK_EN leaves high
  logic phases_running = 1'b0;
  always @(negedge CLK) phases_running = (CLK_EN === 1'b1);
  always @(CLK_EN) if (CLK_EN !== 1'b1) phases_running = 1'b0;

  // Check that the comparator decides only while the phases run
  integer decisions_checked = 0;
  always @(modulator.decisions) begin
    decisions_checked = decisions_checked + 1;
    checks = checks + 1;
    if (!phases_running) fail("model decision with the phases stopped (CLK_EN low)");
  end

  // Check that the integrators stay at 0 under INT_RST and move only in a phase,
  // and count their steps since the release
  integer steps_since_release = 0;
  realtime first_step_time;
  always @(modulator.x1 or modulator.x2) begin
    checks = checks + 1;
    if (INT_RST === 1'b1) begin
      if (modulator.x1 != 0.0 || modulator.x2 != 0.0)
        fail($sformatf("model integrators at x1 %g, x2 %g with INT_RST high",
                       modulator.x1, modulator.x2));
    end else if (!phases_running) begin
      fail("model integrator step with the phases stopped (CLK_EN low)");
    end else begin
      if (steps_since_release == 0) first_step_time = $realtime;
      steps_since_release = steps_since_release + 1;
    end
  end

  // Check that INT_RST rising clears the integrators
  always @(posedge INT_RST) begin
    steps_since_release = 0;
    #1;
    if (INT_RST === 1'b1 && (modulator.x1 != 0.0 || modulator.x2 != 0.0))
      fail($sformatf("model integrators not cleared by INT_RST (x1 %g, x2 %g)",
                     modulator.x1, modulator.x2));
  end

  // Note INT_RST at each falling edge, where the integrators step
  logic released_at_fall = 1'b0;
  always @(negedge CLK) begin
    released_at_fall = (INT_RST === 1'b0);
    if (!released_at_fall) steps_since_release = 0;
  end

  // Check every READY rise against the bias and the integrator release
  realtime bias_ok_time;
  integer ready_rises = 0;
  always @(posedge BIAS_OK) bias_ok_time = $realtime;
  always @(posedge READY) begin
    ready_rises = ready_rises + 1;
    checks = checks + 1;
    if (BIAS_OK !== 1'b1)
      fail("READY rose before the model's BIAS_OK");
    else if (!released_at_fall)
      fail("READY rose with INT_RST high at the falling edge before");
    else if (steps_since_release < 1)
      fail("READY rose before the model's integrators took a step");
    else if (ready_rises == 1)
      $display("  first READY rise %0.1f ns after BIAS_OK, %0.1f ns after the first integrator step",
               $realtime - bias_ok_time, $realtime - first_step_time);
  end

  // Count an unknown modulator output once READY has risen
  integer unknown_dout = 0;
  always @(posedge CLK)
    if (ready_rises > 0) begin
      checks = checks + 1;
      if ($isunknown(DOUT)) begin
        unknown_outputs = unknown_outputs + 1;
        unknown_dout = unknown_dout + 1;
        if (unknown_dout <= 10) $display("UNKNOWN DOUT at %0t after READY", $realtime);
      end
    end

  // Ideal loop from the reset state, keeping decisions 2 to DC_BITS + 1,
  // because the receiver's first capture after READY holds the second decision.
  // Decision 1 is taken at edge 7 on the reset states. The second-order loop
  // holds it at v = -1, and the third-order loop decides it on y = u.
  logic [DC_BITS-1:0] ideal_bits;
  task automatic run_ideal_loop(input real level, input logic third_order);
    real x1, x2, x3, x1_next, y, v;
    integer decision;
    x1 = 0.0;
    x2 = 0.0;
    x3 = 0.0;
    for (decision = 1; decision <= DC_BITS + 1; decision = decision + 1) begin
      if (third_order) begin
        y = level + 3.20 * x1 + 2.30 * x2 + 0.704 * x3;
        v = (y >= 0.0) ? 1.0 : -1.0;
      end else begin
        v = (decision == 1 || x2 < 0.0) ? -1.0 : 1.0;
      end
      if (decision >= 2) ideal_bits[decision - 2] = (v > 0.0);

      // Step each state from the others' old values. The states stay inside
      // the OTAs' range at the levels converted here, so no clip is modelled.
      x1_next = x1 + 0.25 * (level - v);
      if (third_order) begin
        x3 = x3 + 0.5 * x2;
        x2 = x2 + 0.5 * x1;
      end else begin
        x2 = x2 + 0.5 * x1 - 0.25 * v;
      end
      x1 = x1_next;
    end
  endtask

  // Wake with VIN at a DC level and compare DC_BITS captured bits with the ideal
  // loop. The second-order loop is compared bit for bit as well as by its mean,
  // because a window one edge off moves the mean by one count at most. The
  // third-order loop is held to its count of ones only.
  task automatic convert_dc(input real level, input logic third_order);
    logic [DC_BITS-1:0] model_bits;
    integer bit_index, ones, ideal_ones, mismatches;
    real mean, ideal_mean;
    string label;
    if (third_order) label = $sformatf("DC %0.2f, third order", level);
    else             label = $sformatf("DC %0.2f, second order", level);
    set_order(third_order);
    VIN = level;
    run_ideal_loop(level, third_order);
    @(posedge CLK);
    #20;
    ENABLE = 1'b1;
    fork
      @(posedge READY);
      #(12.0 * PERIOD_NS);
    join_any
    disable fork;
    checks = checks + 1;
    if (READY !== 1'b1) begin
      fail($sformatf("%s: READY did not rise, no bit captured", label));
    end else begin
      for (bit_index = 0; bit_index < DC_BITS; bit_index = bit_index + 1) begin
        @(posedge CLK);
        model_bits[bit_index] = DOUT;
      end
      ones = 0;
      ideal_ones = 0;
      mismatches = 0;
      for (bit_index = 0; bit_index < DC_BITS; bit_index = bit_index + 1) begin
        ones = ones + (model_bits[bit_index] === 1'b1);
        ideal_ones = ideal_ones + ideal_bits[bit_index];
        mismatches = mismatches + (model_bits[bit_index] !== ideal_bits[bit_index]);
      end
      mean = 2.0 * ones / DC_BITS - 1.0;
      ideal_mean = 2.0 * ideal_ones / DC_BITS - 1.0;
      $display("  %s: %0d ones, ideal %0d, mean %0.5f, ideal %0.5f, %0d of %0d bits differ",
               label, ones, ideal_ones, mean, ideal_mean, mismatches, DC_BITS);

      // Allow two counts, 2 x 2 / DC_BITS, on the mean
      checks = checks + 1;
      if (ones - ideal_ones > 2 || ideal_ones - ones > 2)
        fail($sformatf("%s: %0d ones, more than two counts from the ideal %0d",
                       label, ones, ideal_ones));
      if (!third_order) begin
        checks = checks + 1;
        if (mismatches != 0)
          fail($sformatf("%s: %0d bits differ from the ideal loop, first at bit %0d",
                         label, mismatches, first_mismatch(model_bits)));
      end
    end
    go_to_sleep();
  endtask

  function automatic integer first_mismatch(input logic [DC_BITS-1:0] model_bits);
    integer bit_index;
    for (bit_index = 0; bit_index < DC_BITS; bit_index = bit_index + 1)
      if (model_bits[bit_index] !== ideal_bits[bit_index]) return bit_index;
    return -1;
  endfunction

  // Stop a hung run
  initial begin
    #12_000_000;
    failures = failures + 1;
    $display("FAIL watchdog: the run did not finish");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    integer stop_edge;
    integer code;
    integer order_index;
    string  order_name;
    $display("irisum_wake_tb: start");

    // Reset from an unknown start, ORDER unknown too
    $display("test: reset from unknown start");
    #300;
    RESET = 1'b1;
    #10;
    expect_known("reset from X, before any clock");
    expect_outputs(OFF_PINS, "reset from X, before any clock");
    repeat (3) begin
      next_edge();
      expect_known("reset from X, clock running");
      expect_outputs(OFF_PINS, "reset from X, clock running");
    end
    ENABLE = 1'b0;
    #10;
    RESET = 1'b0;
    next_edge();
    expect_known("reset released, ENABLE low");
    expect_outputs(OFF_PINS, "reset released, ENABLE low");
    set_order(1'b0);

    for (order_index = 0; order_index < 2; order_index = order_index + 1) begin
      set_order(order_index[0]);
      order_name = order_index ? "ORDER high" : "ORDER low";
      repeat (2) next_edge();

      // Edge table
      $display("test: edge table, %s", order_name);
      wake_to_edge(10, {"edge table, ", order_name});
      if (dut.READY !== 1'b1) fail({"edge table, ", order_name, ": READY not high after edge 10"});
      go_to_sleep();

      // READY rises at edge 8 and within the wake-up budget
      $display("test: ENABLE to READY time, %s", order_name);
      wake_to_edge(7, {"ready time, ", order_name});
      fork
        @(posedge READY);
        #(2.0 * PERIOD_NS);
      join_any
      disable fork;
      checks = checks + 1;
      if ($realtime - enable_time > READY_MAX_NS)
        fail($sformatf("ready time, %s: %0.1f ns from ENABLE", order_name, $realtime - enable_time));
      else
        $display("  READY %0.1f ns after ENABLE", $realtime - enable_time);
      go_to_sleep();

      // Registered outputs change only on rising clock edges
      $display("test: no output change between clock edges, %s", order_name);
      stray_changes = 0;
      fork
        wake_to_edge(12, {"quiet outputs, ", order_name});
        // Open the window after the gate-level flops' unit delays, which
        // would otherwise race it
        forever begin
          @(posedge CLK);
          #10 quiet_window = 1'b1;
          @(negedge CLK);
          @(posedge CLK) quiet_window = 1'b0;
        end
      join_any
      disable fork;
      quiet_window = 1'b0;
      checks = checks + 1;
      if (stray_changes != 0)
        fail($sformatf("quiet outputs, %s: %0d changes away from rising edges",
                       order_name, stray_changes));
      go_to_sleep();

      // ENABLE falling in each state
      $display("test: ENABLE falling in each state, %s", order_name);
      foreach (stop_edge_list[index]) begin
        stop_edge = stop_edge_list[index];
        wake_to_edge(stop_edge, $sformatf("enable drop after edge %0d, %s", stop_edge, order_name));
        #400;
        ENABLE = 1'b0;
        #5;
        expect_outputs(OFF_PINS, $sformatf("enable drop after edge %0d, %s", stop_edge, order_name));
        if (stop_edge >= 8) begin
          checks = checks + 1;
          if (ready_fall_time > clk_en_fall_time || ready_fall_time > int_rst_rise_time)
            fail($sformatf("enable drop, %s: READY fell after CLK_EN or INT_RST", order_name));
        end
        repeat (2) begin
          next_edge();
          expect_outputs(OFF_PINS, $sformatf("asleep after enable drop at edge %0d, %s",
                                             stop_edge, order_name));
        end
        wake_to_edge(9, $sformatf("wake after enable drop at edge %0d, %s", stop_edge, order_name));
        go_to_sleep();
      end

      // RESET in each state
      $display("test: RESET in each state, %s", order_name);
      foreach (stop_edge_list[index]) begin
        stop_edge = stop_edge_list[index];
        wake_to_edge(stop_edge, $sformatf("reset after edge %0d, %s", stop_edge, order_name));
        #400;
        RESET = 1'b1;
        #5;
        expect_outputs(OFF_PINS, $sformatf("reset after edge %0d, %s", stop_edge, order_name));
        repeat (2) begin
          next_edge();
          expect_outputs(OFF_PINS, $sformatf("held in reset from edge %0d, %s", stop_edge, order_name));
        end

        // Release RESET with ENABLE high, which restarts the sequence
        @(posedge CLK);
        #20;
        RESET = 1'b0;
        #10;
        expect_outputs(pattern_after(0), $sformatf("reset released after edge %0d, %s",
                                                   stop_edge, order_name));
        step_edges(1, 9, $sformatf("restart after reset at edge %0d, %s", stop_edge, order_name));
        go_to_sleep();
      end
    end

    // ORDER toggling while asleep, with the clock running, in RESET and with ENABLE low
    $display("test: ORDER while asleep");
    repeat (2) begin
      set_order(~ORDER);
      next_edge();
      expect_outputs(OFF_PINS, $sformatf("asleep, ORDER %b", ORDER));
      #500;
      expect_outputs(OFF_PINS, $sformatf("asleep, ORDER %b, between edges", ORDER));
    end
    ENABLE = 1'b1;
    RESET = 1'b1;
    repeat (2) begin
      set_order(~ORDER);
      next_edge();
      expect_outputs(OFF_PINS, $sformatf("in reset with ENABLE high, ORDER %b", ORDER));
    end
    go_to_sleep();

    // ORDER changing after it is read: no effect before the next wake-up
    $display("test: ORDER changing in each state");
    for (order_index = 0; order_index < 2; order_index = order_index + 1) begin
      foreach (order_change_list[index]) begin
        stop_edge = order_change_list[index];
        set_order(order_index[0]);
        order_name = order_index ? "ORDER high" : "ORDER low";
        repeat (2) next_edge();
        wake_to_edge(stop_edge, $sformatf("ORDER change after edge %0d, %s", stop_edge, order_name));
        #400;
        ORDER = ~ORDER;
        #5;
        expect_outputs(pattern_after(stop_edge),
                       $sformatf("ORDER changed after edge %0d, %s", stop_edge, order_name));
        step_edges(stop_edge + 1, 12,
                   $sformatf("ORDER changed after edge %0d, %s", stop_edge, order_name));
        go_to_sleep();

        // Take up the new value at the next wake-up
        order_expected = ORDER;
        wake_to_edge(9, $sformatf("wake after ORDER change at edge %0d, %s", stop_edge, order_name));
        go_to_sleep();
      end
    end

    // ORDER is read at edge 1, the first rising edge after ENABLE
    $display("test: ORDER read at edge 1");
    for (order_index = 0; order_index < 2; order_index = order_index + 1) begin
      set_order(order_index[0]);
      repeat (2) next_edge();
      @(posedge CLK);
      #20;
      ENABLE = 1'b1;
      #(PERIOD_NS - 40.0);
      set_order(~ORDER);
      step_edges(1, 9, $sformatf("ORDER set to %b 20 ns before edge 1", ORDER));
      go_to_sleep();
    end

    // DC conversion on the loop model in both orders
    $display("test: DC conversion on the model, second order");
    convert_dc(0.8, 1'b0);
    convert_dc(-0.5, 1'b0);
    $display("test: DC conversion on the model, third order");
    convert_dc(0.7, 1'b1);
    VIN = 0.0;
    set_order(1'b0);

`ifndef GATE_LEVEL
    // Unused state codes
    $display("test: unused state codes");
    foreach (unused_codes[index]) begin
      wake_to_edge(9, "before unused code");
      @(negedge CLK);
      dut.state = unused_codes[index][3:2];
      dut.count = unused_codes[index][1:0];
      next_edge();
      checks = checks + 1;
      if (dut.state !== dut.SLEEP || dut.count !== 2'd0)
        fail($sformatf("unused code %b: state %b count %b after one edge",
                       unused_codes[index], dut.state, dut.count));
      go_to_sleep();
    end
`endif

    // Fail when the model checks saw nothing to check
    if (ready_rises == 0) fail("READY never rose");
    if (decisions_checked == 0) fail("the model made no decision");
    $display("irisum_wake_tb: %0d READY rises and %0d model decisions checked",
             ready_rises, decisions_checked);

    $display("irisum_wake_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
