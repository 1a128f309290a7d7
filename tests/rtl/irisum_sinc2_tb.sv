// Irisum sinc-squared decimator testbench

`timescale 1ns / 1ps

module irisum_sinc2_tb;

  localparam real PERIOD_NS = 1953.125;
  localparam int RATIO = 128;
  localparam int SPAN = 2 * RATIO - 1;
  localparam int FULL_SCALE = RATIO * RATIO;

  // The first word after reset sums 1 + 2 + ... + 128 of one sign
  localparam int FIRST_RAIL_WORD = RATIO * (RATIO + 1) / 2;

  // Run the rail streams past 32768 bits, where the first integrator wraps
  localparam int RAIL_BITS = 264 * RATIO;

  // The word weighs its 255 bits 1, 2, ..., 128, ..., 2, 1 and the mean weighs
  // them alike. The uniform mean of a delta-sigma stream is off its input by
  // 4 (x1[end] - x1[start]) / 255, a few of its 128.5-LSB steps, while the word
  // is within a few LSB of the input. Allow 2% of full scale, the limit that the
  // dc_mean row sets on a bitstream mean.
  localparam real DC_TOLERANCE = 0.02 * FULL_SCALE;

  // The first two words cover the loop's start from reset
  localparam int DC_FIRST_CHECKED = 2;

  logic        CLK = 1'b0;
  logic        RESET = 1'bx;
  logic        DIN = 1'bx;
  wire         VALID;
  wire  [15:0] WORD;

  integer failures = 0;
  integer unknown_outputs = 0;
  integer words = 0;
  integer cycles = 0;
  integer cycle_limit = 1000;
  logic   watching = 1'b0;

  bit          stream_bits [$];
  logic [15:0] expected_words [$];
  logic [15:0] last_word;

  irisum_sinc2 dut (
    .CLK(CLK), .RESET(RESET), .DIN(DIN), .VALID(VALID), .WORD(WORD)
  );

  always #(PERIOD_NS / 2.0) CLK = ~CLK;

  // Count unknown output bits in the middle of every cycle after the first reset
  always @(negedge CLK) begin
    cycles = cycles + 1;
    if (watching) count_unknown("mid-cycle");
    if (cycles > cycle_limit) begin
      failures = failures + 1;
      $display("FAIL watchdog: the run did not finish in %0d cycles", cycle_limit);
      summary();
    end
  end

  task automatic count_unknown(input string label);
    integer bit_index;
    integer unknown;
    logic [16:0] outputs;
    outputs = {VALID, WORD};
    unknown = 0;
    for (bit_index = 0; bit_index < 17; bit_index = bit_index + 1)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown = unknown + 1;
    if (unknown != 0) begin
      unknown_outputs = unknown_outputs + unknown;
      $display("UNKNOWN %s at %0t: VALID %b WORD %b", label, $realtime, VALID, WORD);
    end
  endtask

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL %s", message);
  endtask

  task automatic summary;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("words = %0d", words);
    if (failures != 0 || unknown_outputs != 0)
      $fatal(1, "irisum_sinc2_tb: %0d failures, %0d unknown outputs", failures, unknown_outputs);
    $finish;
  endtask

  // Read a bitstream file of one 0 or 1 a line
  task automatic load_stream(input string path);
    integer handle;
    integer number;
    string  line;
    stream_bits.delete();
    handle = $fopen(path, "r");
    if (handle == 0) begin
      fail($sformatf("cannot open bitstream %s", path));
      summary();
    end
    number = 0;
    while ($fgets(line, handle) > 0) begin
      number = number + 1;
      if (line == "0\n" || line == "0\r\n" || line == "0") begin
        stream_bits.push_back(1'b0);
      end else if (line == "1\n" || line == "1\r\n" || line == "1") begin
        stream_bits.push_back(1'b1);
      end else begin
        if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
        fail($sformatf("%s:%0d: expected 0 or 1, found \"%s\"", path, number, line));
        summary();
      end
    end
    $fclose(handle);
    if (stream_bits.size() < 2 * RATIO) begin
      fail($sformatf("%s: %0d bits, too few", path, stream_bits.size()));
      summary();
    end
    cycle_limit = cycle_limit + stream_bits.size() + 100;
    $display("  %s: %0d bits", path, stream_bits.size());
  endtask

  // Read the expected words, four hex digits a line
  task automatic load_words(input string path);
    integer handle;
    integer code;
    logic [15:0] value;
    expected_words.delete();
    handle = $fopen(path, "r");
    if (handle == 0) begin
      fail($sformatf("cannot open expected words %s", path));
      summary();
    end
    code = $fscanf(handle, "%h\n", value);
    while (code == 1) begin
      expected_words.push_back(value);
      code = $fscanf(handle, "%h\n", value);
    end
    if (!$feof(handle)) begin
      fail($sformatf("%s: unparsed line after word %0d", path, expected_words.size()));
      summary();
    end
    $fclose(handle);
    $display("  %s: %0d words", path, expected_words.size());
  endtask

  // Assert RESET between edges and check that it clears the outputs at once
  task automatic reset_block(input string label);
    @(negedge CLK);
    #100;
    RESET = 1'b1;
    #10;
    if (VALID !== 1'b0 || WORD !== 16'd0)
      fail($sformatf("%s: VALID %b WORD %h just after RESET, expected 0 and 0000",
                     label, VALID, WORD));
    repeat (2) @(negedge CLK);
    #100;
    RESET = 1'b0;
    last_word = 16'd0;
  endtask

  // Drive one bit between a falling and a rising edge and check the outputs
  // after the rising edge. Each call starts and ends just after a falling edge.
  task automatic step(input logic bit_value, input integer index, output logic strobe);
    DIN = bit_value;
    @(posedge CLK);
    #50;
    strobe = (index % RATIO == RATIO - 1);
    if (VALID !== strobe)
      fail($sformatf("VALID %b after bit %0d, expected %b", VALID, index, strobe));
    if (!strobe && WORD !== last_word)
      fail($sformatf("WORD changed from %h to %h between strobes, after bit %0d",
                     last_word, WORD, index));
    last_word = WORD;
    @(negedge CLK);
    #100;
  endtask

  // Feed a stream from reset and compare every word with the reference
  task automatic run_reference(input string label);
    integer index;
    integer word_index;
    logic   strobe;
    if (expected_words.size() != stream_bits.size() / RATIO)
      fail($sformatf("%s: %0d expected words for %0d bits, expected %0d",
                     label, expected_words.size(), stream_bits.size(),
                     stream_bits.size() / RATIO));
    reset_block(label);
    word_index = 0;
    for (index = 0; index < stream_bits.size(); index = index + 1) begin
      step(stream_bits[index], index, strobe);
      if (strobe && word_index < expected_words.size()) begin
        words = words + 1;
        if (WORD !== expected_words[word_index])
          fail($sformatf("%s word %0d: %0d, expected %0d", label, word_index,
                         $signed(WORD), $signed(expected_words[word_index])));
        word_index = word_index + 1;
        if (word_index % 64 == 0)
          $display("  %s: %0d of %0d words", label, word_index, expected_words.size());
      end
    end
  endtask

  // Feed a DC stream and check each settled word against the mean of its 255 bits
  task automatic run_dc(input string label);
    integer index;
    integer first;
    integer ones;
    integer word_index;
    integer checked;
    real    mean_word;
    real    error;
    real    worst;
    logic   strobe;
    reset_block(label);
    word_index = 0;
    checked = 0;
    worst = 0.0;
    for (index = 0; index < stream_bits.size(); index = index + 1) begin
      step(stream_bits[index], index, strobe);
      if (strobe) begin
        if (word_index >= DC_FIRST_CHECKED) begin
          ones = 0;
          for (first = index - SPAN + 1; first <= index; first = first + 1)
            ones = ones + stream_bits[first];
          mean_word = FULL_SCALE * (2.0 * ones - SPAN) / SPAN;
          error = $itor($signed(WORD)) - mean_word;
          if (error < 0.0) error = -error;
          if (error > worst) worst = error;
          words = words + 1;
          checked = checked + 1;
          if (error > DC_TOLERANCE)
            fail($sformatf("%s word %0d: %0d, mean of its bits %0.1f, off by more than %0.1f",
                           label, word_index, $signed(WORD), mean_word, DC_TOLERANCE));
        end
        word_index = word_index + 1;
      end
    end
    if (checked == 0)
      fail($sformatf("%s: no settled word", label));
    $display("  %s: %0d words, largest distance from the mean %0.1f LSB (tolerance %0.1f)",
             label, checked, worst, DC_TOLERANCE);
  endtask

  // Feed a constant stream and check the rail words
  task automatic run_rail(input logic bit_value, input string label);
    integer index;
    integer word_index;
    integer expected;
    logic   strobe;
    cycle_limit = cycle_limit + RAIL_BITS + 100;
    reset_block(label);
    word_index = 0;
    for (index = 0; index < RAIL_BITS; index = index + 1) begin
      step(bit_value, index, strobe);
      if (strobe) begin
        expected = word_index == 0 ? FIRST_RAIL_WORD : FULL_SCALE;
        if (!bit_value) expected = -expected;
        words = words + 1;
        if ($signed(WORD) !== expected)
          fail($sformatf("%s word %0d: %0d, expected %0d", label, word_index,
                         $signed(WORD), expected));
        word_index = word_index + 1;
      end
    end
    $display("  %s: %0d words", label, word_index);
  endtask

  initial begin
    string tone_stream, tone_words, dc_stream;
    $display("irisum_sinc2_tb: start");
    if (!$value$plusargs("tone_stream=%s", tone_stream)
        || !$value$plusargs("tone_words=%s", tone_words)
        || !$value$plusargs("dc_stream=%s", dc_stream)) begin
      fail("give +tone_stream=, +tone_words= and +dc_stream=");
      summary();
    end

    // Reset from an unknown start, with DIN unknown while RESET is high
    $display("test: reset from unknown start");
    repeat (3) @(negedge CLK);
    #100;
    RESET = 1'b1;
    watching = 1'b1;
    #10;
    count_unknown("reset from X, before any clock");
    if (VALID !== 1'b0 || WORD !== 16'd0)
      fail($sformatf("reset from X: VALID %b WORD %h, expected 0 and 0000", VALID, WORD));
    repeat (4) @(negedge CLK);
    DIN = 1'b0;
    #100;
    RESET = 1'b0;

    // Tone, word for word against the reference
    $display("test: tone against the reference words");
    load_stream(tone_stream);
    load_words(tone_words);
    run_reference("tone");

    // DC, each settled word against the mean of its bits
    $display("test: DC against the bitstream mean");
    load_stream(dc_stream);
    run_dc("dc");

    // Rails
    $display("test: all ones");
    run_rail(1'b1, "all ones");
    $display("test: all zeros");
    run_rail(1'b0, "all zeros");

    summary();
  end

endmodule
