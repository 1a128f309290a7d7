// Irisum wake-up sequencer testbench

`timescale 1ns / 1ps

module irisum_wake_tb;

  localparam real PERIOD_NS = 1953.125;
  localparam real READY_MAX_NS = 8.0 * PERIOD_NS;

  // Output patterns {BIAS_EN, CLK_EN, INT_RST, READY}
  localparam logic [3:0] OFF    = 4'b0010;
  localparam logic [3:0] ASLEEP = 4'b1010;
  localparam logic [3:0] BIASED = 4'b1010;
  localparam logic [3:0] SETTLE = 4'b1110;
  localparam logic [3:0] RELEASED = 4'b1100;
  localparam logic [3:0] RUN    = 4'b1101;

  logic CLK = 1'b0;
  logic ENABLE = 1'bx;
  logic RESET = 1'bx;
  wire  BIAS_EN, CLK_EN, INT_RST, READY;

  integer failures = 0;
  integer unknown_outputs = 0;
  integer checks = 0;
  realtime enable_time;

  irisum_wake dut (
    .CLK(CLK), .ENABLE(ENABLE), .RESET(RESET),
    .BIAS_EN(BIAS_EN), .CLK_EN(CLK_EN), .INT_RST(INT_RST), .READY(READY)
  );

  always #(PERIOD_NS / 2.0) CLK = ~CLK;

  wire [3:0] outputs = {BIAS_EN, CLK_EN, INT_RST, READY};

  // Compare the outputs with a pattern
  task automatic expect_outputs(input logic [3:0] expected, input string label);
    checks = checks + 1;
    if (outputs !== expected) begin
      failures = failures + 1;
      $display("FAIL %s at %0t: BIAS_EN CLK_EN INT_RST READY = %b, expected %b",
               label, $realtime, outputs, expected);
    end
  endtask

  // Count unknown outputs
  task automatic expect_known(input string label);
    integer bit_index;
    for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin
      checks = checks + 1;
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
        unknown_outputs = unknown_outputs + 1;
        $display("UNKNOWN %s at %0t: BIAS_EN CLK_EN INT_RST READY = %b",
                 label, $realtime, outputs);
      end
    end
  endtask

  // Wait for a rising edge and let the flops settle
  task automatic next_edge;
    @(posedge CLK);
    #50;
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
    integer edge_index;
    @(posedge CLK);
    #20;
    ENABLE = 1'b1;
    enable_time = $realtime;
    #10;
    expect_outputs(ASLEEP, {label, ", edge 0"});
    for (edge_index = 1; edge_index <= edge_count; edge_index = edge_index + 1) begin
      next_edge();
      expect_outputs(pattern_after(edge_index),
                     $sformatf("%s, edge %0d", label, edge_index));
    end
  endtask

  function automatic logic [3:0] pattern_after(input integer edge_index);
    if (edge_index < 3)      return ASLEEP;
    else if (edge_index < 5) return BIASED;
    else if (edge_index < 7) return SETTLE;
    else if (edge_index < 8) return RELEASED;
    else                     return RUN;
  endfunction

  // Stop points: SLEEP with the synchroniser part full, BIAS, SETTLE, RUN
  integer stop_edge_list [0:7] = '{1, 2, 3, 4, 5, 7, 8, 11};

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
  always @(CLK_EN or INT_RST)
    if (quiet_window && !$isunknown({CLK_EN, INT_RST})) stray_changes = stray_changes + 1;

  // Stop a hung run
  initial begin
    #2_000_000;
    failures = failures + 1;
    $display("FAIL watchdog: the run did not finish");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    integer stop_edge;
    integer code;
    $display("irisum_wake_tb: start");

    // Reset from an unknown start
    $display("test: reset from unknown start");
    #300;
    RESET = 1'b1;
    #10;
    expect_known("reset from X, before any clock");
    expect_outputs(OFF, "reset from X, before any clock");
    repeat (3) begin
      next_edge();
      expect_known("reset from X, clock running");
      expect_outputs(OFF, "reset from X, clock running");
    end
    ENABLE = 1'b0;
    #10;
    RESET = 1'b0;
    next_edge();
    expect_known("reset released, ENABLE low");
    expect_outputs(OFF, "reset released, ENABLE low");

    // Edge table
    $display("test: edge table");
    wake_to_edge(10, "edge table");
    if (dut.READY !== 1'b1) begin
      failures = failures + 1;
      $display("FAIL edge table: READY not high after edge 10");
    end
    go_to_sleep();

    // READY rises at edge 8 and within the wake-up budget
    $display("test: ENABLE to READY time");
    wake_to_edge(7, "ready time");
    fork
      @(posedge READY);
      #(2.0 * PERIOD_NS);
    join_any
    disable fork;
    checks = checks + 1;
    if ($realtime - enable_time > READY_MAX_NS) begin
      failures = failures + 1;
      $display("FAIL ready time: %0.1f ns from ENABLE", $realtime - enable_time);
    end else begin
      $display("  READY %0.1f ns after ENABLE", $realtime - enable_time);
    end
    go_to_sleep();

    // Phase outputs change only on rising clock edges
    $display("test: no output change between clock edges");
    fork
      wake_to_edge(12, "quiet outputs");
      forever begin
        @(posedge CLK);
        #1 quiet_window = 1'b1;
        @(negedge CLK);
        @(posedge CLK) quiet_window = 1'b0;
      end
    join_any
    disable fork;
    quiet_window = 1'b0;
    checks = checks + 1;
    if (stray_changes != 0) begin
      failures = failures + 1;
      $display("FAIL quiet outputs: %0d changes away from rising edges", stray_changes);
    end
    go_to_sleep();

    // ENABLE falling in each state
    $display("test: ENABLE falling in each state");
    foreach (stop_edge_list[index]) begin
      stop_edge = stop_edge_list[index];
      wake_to_edge(stop_edge, $sformatf("enable drop after edge %0d", stop_edge));
      #400;
      ENABLE = 1'b0;
      #5;
      expect_outputs(OFF, $sformatf("enable drop after edge %0d", stop_edge));
      if (stop_edge >= 8) begin
        checks = checks + 1;
        if (ready_fall_time > clk_en_fall_time || ready_fall_time > int_rst_rise_time) begin
          failures = failures + 1;
          $display("FAIL enable drop: READY fell after CLK_EN or INT_RST");
        end
      end
      repeat (2) begin
        next_edge();
        expect_outputs(OFF, $sformatf("asleep after enable drop at edge %0d", stop_edge));
      end
      wake_to_edge(9, $sformatf("wake after enable drop at edge %0d", stop_edge));
      go_to_sleep();
    end

    // RESET in each state
    $display("test: RESET in each state");
    foreach (stop_edge_list[index]) begin
      stop_edge = stop_edge_list[index];
      wake_to_edge(stop_edge, $sformatf("reset after edge %0d", stop_edge));
      #400;
      RESET = 1'b1;
      #5;
      expect_outputs(OFF, $sformatf("reset after edge %0d", stop_edge));
      repeat (2) begin
        next_edge();
        expect_outputs(OFF, $sformatf("held in reset from edge %0d", stop_edge));
      end
      // Release RESET with ENABLE high, which restarts the sequence
      @(posedge CLK);
      #20;
      RESET = 1'b0;
      #10;
      expect_outputs(ASLEEP, $sformatf("reset released after edge %0d", stop_edge));
      for (code = 1; code <= 9; code = code + 1) begin
        next_edge();
        expect_outputs(pattern_after(code),
                       $sformatf("restart after reset at edge %0d, edge %0d", stop_edge, code));
      end
      go_to_sleep();
    end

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
      if (dut.state !== dut.SLEEP || dut.count !== 2'd0) begin
        failures = failures + 1;
        $display("FAIL unused code %b: state %b count %b after one edge",
                 unused_codes[index], dut.state, dut.count);
      end
      go_to_sleep();
    end
`endif

    $display("irisum_wake_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
