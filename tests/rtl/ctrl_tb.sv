// Controller testbench against a reference model

`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD = 62.5;
  localparam real CHECK_DELAY = 15.0;
  localparam int CYCLE_LIMIT = 60000;
  localparam int MAX_REPORTS = 30;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd = 1'b0;
  logic outp = 1'b0;
  logic outn = 1'b1;
  logic phi1, phi2, phi2_boost, clkc, d9_slow, cmpd, dvalid;
  logic [9:0] d;
  logic [10:0] dout;

  timesar_ctrl dut (
    .CLK(clk), .RST_N(rst_n), .PD(pd), .OUTP(outp), .OUTN(outn),
    .PHI1(phi1), .PHI2(phi2), .PHI2BOOST(phi2_boost), .CLKC(clkc), .D(d),
    .D9SLOW(d9_slow), .CMPD(cmpd), .DOUT(dout), .DVALID(dvalid)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Stimulus state
  // The input is input_code + 0.5 LSB, so no decision is ever taken at zero.
  // It changes only at falling edges, away from the sampling edge.
  integer seed = 11;
  integer input_code = 0;
  bit sine_on = 1'b0;
  real sine_amplitude = 0.0;
  real sine_period = 1.0;

  always @(negedge clk) begin
    if (sine_on)
      input_code = $rtoi($floor(sine_amplitude * $sin(2.0 * 3.14159265358979 * $realtime / sine_period)));
  end

  // Analog side of the macro
  // Y is counted in half LSB. While PHI2 is high X is held, so Y carries the
  // sample alone. Once PHI2 falls X floats, and every DAC unit added after that
  // moment takes one LSB off Y.
  integer analog_sample = 1;
  logic [9:0] analog_floated = 10'd512;

  always @(negedge phi1) analog_sample = 2 * input_code + 1;
  always @(negedge phi2) analog_floated = d;

  always @(posedge clkc) begin
    integer y;
    y = analog_sample;
    if (!phi2) y = y - 2 * ($signed({1'b0, d}) - $signed({1'b0, analog_floated}));
    outp <= #4 (y > 0);
    outn <= #4 !(y > 0);
  end

  // Reference timing
  // Edges are counted from the release of RST_N and PD. The synchroniser clears
  // at the second edge, which starts the wait of 40 cycles, and the released
  // flops first move (CMPD falls) at the third. Tracking takes the last 24 cycles
  // of the wait, so the first conversion starts at edge 42 and its word comes
  // at edge 58.
  localparam int SYNCHRONISER_EDGES = 2;
  localparam int WAIT_CYCLES = 40;
  localparam int TRACK_CYCLES = 24;
  localparam int FIRST_CONVERSION_EDGE = SYNCHRONISER_EDGES + WAIT_CYCLES;
  localparam int TRACK_EDGE = FIRST_CONVERSION_EDGE - TRACK_CYCLES;

  // Reference state
  bit ref_held = 1'b1;
  integer ref_edges = 0;
  bit ref_converting = 1'b0;
  integer ref_cycle = 0;
  bit ref_phi1, ref_phi2, ref_boost, ref_cmpd, ref_dvalid;
  logic [9:0] ref_dac;
  logic [10:0] ref_dout;
  integer ref_sample = 0;
  bit ref_compensation = 1'b0;
  integer ref_lsb = 0;
  integer ref_hold = 0;
  integer ref_dsar = 0;
  integer word_sample = 0;
  bit word_compensation = 1'b0;
  integer word_lsb = 0;

  task automatic reset_reference();
    ref_edges = 0;
    ref_converting = 1'b0;
    ref_cycle = 0;
    ref_phi1 = 1'b0;
    ref_phi2 = 1'b0;
    ref_boost = 1'b0;
    ref_cmpd = 1'b1;
    ref_dvalid = 1'b0;
    ref_dac = 10'b10_0000_0000;
    ref_dout = '0;
    ref_compensation = 1'b0;
    ref_lsb = 0;
  endtask

  // Set the trial of one bit on the search's path to target
  function automatic logic [9:0] trial(input integer target, input integer bit_index);
    logic [9:0] above;
    above = target[9:0] & ~((10'd1 << (bit_index + 1)) - 10'd1);
    return above | (10'd1 << bit_index);
  endfunction

  // Advance the reference by one rising edge
  // The search is taken in closed form. With Y = input + 0.5 + H after the
  // transfer, the search keeps every trial that leaves Y positive, so Dsar is
  // the input plus H rounded down and clipped to the DAC's range.
  task automatic advance_reference();
    integer compensation;
    ref_edges++;
    if (ref_edges <= SYNCHRONISER_EDGES) return;
    ref_cmpd = 1'b0;

    // Wait for the buffer and track
    if (ref_edges < FIRST_CONVERSION_EDGE) begin
      ref_phi1 = ref_edges >= TRACK_EDGE;
      ref_phi2 = ref_edges >= TRACK_EDGE;
      ref_boost = ref_edges > TRACK_EDGE;
      return;
    end

    ref_converting = 1'b1;
    ref_cycle = (ref_edges - FIRST_CONVERSION_EDGE) % 16;
    case (ref_cycle)
      0: begin
        ref_phi1 = 1'b1;
        ref_phi2 = 1'b1;
        ref_boost = 1'b0;
        if (ref_edges >= FIRST_CONVERSION_EDGE + 16) begin
          ref_dac = 10'(ref_dsar + 512);
          ref_dout = 11'(ref_dsar - ref_hold);
          ref_dvalid = 1'b1;
          word_sample = ref_sample;
          word_compensation = ref_compensation;
          word_lsb = ref_lsb;
        end
      end
      1: begin
        ref_dvalid = 1'b0;
        ref_boost = 1'b1;
      end
      2: ;
      3: begin
        ref_phi1 = 1'b0;
        ref_sample = input_code;
      end
      4: begin
        ref_compensation = ref_sample < 0;
        ref_dac[9] = ref_compensation;
      end
      5: begin
        ref_phi2 = 1'b0;
        ref_boost = 1'b0;
        ref_lsb = ref_dac[8:0];
        compensation = ref_compensation;
        ref_hold = 512 * (compensation - 1) + ref_lsb;
        ref_dsar = ref_sample + ref_hold;
        if (ref_dsar > 511) ref_dsar = 511;
        if (ref_dsar < -512) ref_dsar = -512;
      end
      default: ref_dac = trial(ref_dsar + 512, 15 - ref_cycle);
    endcase
  endtask

  always @(posedge clk) if (!ref_held) advance_reference();

  // Follow RST_N and PD
  always @(posedge pd or negedge rst_n) begin
    ref_held = 1'b1;
    reset_reference();
  end

  always @(negedge pd or posedge rst_n) begin
    if (ref_held && rst_n === 1'b1 && pd === 1'b0) begin
      ref_held = 1'b0;
      ref_edges = 0;
    end
  end

  // Counters
  bit armed = 1'b0;
  integer checks = 0;
  integer failures = 0;
  integer mismatches = 0;
  integer conversions = 0;
  integer unknown_outputs = 0;
  integer arithmetic_errors = 0;
  integer saturated_words = 0;
  integer large_hold_words [2] = '{0, 0};
  bit failed_open = 1'b0;
  bit failed_in_cycle = 1'b0;
  event word_closed;

  function automatic string phase_name();
    if (ref_held) return "held in reset";
    if (!ref_converting) return "waking up";
    return $sformatf("conversion cycle %0d", ref_cycle);
  endfunction

  function automatic string half_name(input bit low_half);
    if (low_half) return "low";
    return "high";
  endfunction

  task automatic compare(input string name, input logic [10:0] got, input logic [10:0] expected,
                         input bit low_half);
    checks++;
    if (got !== expected) begin
      failures++;
      failed_open = 1'b1;
      failed_in_cycle = 1'b1;
      if (failures <= MAX_REPORTS)
        $display("ctrl_tb: FAIL at %0.3f ns (edge %0d after release, %s, %s half): %s is %0h, reference %0h",
                 $realtime, ref_edges, phase_name(), half_name(low_half), name, got, expected);
      if (failures == MAX_REPORTS)
        $display("ctrl_tb: further failures are counted only");
    end
  endtask

  // Count unknown outputs
  // One count for every output that holds an x or z bit at one check, so a
  // bus counts once.
  task automatic count_unknowns();
    integer count;
    count = 0;
    if ((^phi1) === 1'bx) count++;
    if ((^phi2) === 1'bx) count++;
    if ((^phi2_boost) === 1'bx) count++;
    if ((^clkc) === 1'bx) count++;
    if ((^d) === 1'bx) count++;
    if ((^d9_slow) === 1'bx) count++;
    if ((^cmpd) === 1'bx) count++;
    if ((^dout) === 1'bx) count++;
    if ((^dvalid) === 1'bx) count++;
    if (count > 0 && unknown_outputs < MAX_REPORTS)
      $display("ctrl_tb: unknown outputs at %0.3f ns: %0d", $realtime, count);
    unknown_outputs += count;
  endtask

  // Check a word against the input that it sampled
  // In range the word must give back the input exactly. Beyond it the search
  // saturates, and the word must lie between the range's edge and the input.
  task automatic check_arithmetic();
    integer word;
    bit good;
    word = $signed(ref_dout);
    if (word_sample > 511) begin
      good = word >= 512 && word <= word_sample;
      saturated_words++;
    end else if (word_sample < -512) begin
      good = word <= -512 && word >= word_sample;
      saturated_words++;
    end else begin
      good = word == word_sample;
    end
    if (word_lsb >= 256) large_hold_words[word_compensation]++;
    if (!good) begin
      arithmetic_errors++;
      failed_open = 1'b1;
      if (arithmetic_errors <= MAX_REPORTS)
        $display("ctrl_tb: FAIL at %0.3f ns: word %0d for input %0d.5 LSB (c %0d, L %0d)",
                 $realtime, word, word_sample, word_compensation, word_lsb);
    end
  endtask

  // Check every output against the reference
  // A conversion closes at the check in the low half of its DVALID cycle. A
  // failure in that cycle also belongs to the next conversion, whose hold state
  // is on D then, and a failure outside any conversion goes to the next one.
  task automatic check_outputs(input bit low_half);
    if (!armed) return;
    if (!low_half) failed_in_cycle = 1'b0;
    count_unknowns();

    compare("PHI1", 11'(phi1), 11'(ref_phi1), low_half);
    compare("PHI2", 11'(phi2), 11'(ref_phi2), low_half);
    compare("PHI2BOOST", 11'(phi2_boost), 11'(ref_boost), low_half);
    compare("CLKC", 11'(clkc),
            11'(low_half && ref_converting && (ref_cycle == 3 || ref_cycle >= 6)), low_half);
    compare("D9SLOW", 11'(d9_slow),
            11'(ref_converting && ref_cycle == (low_half ? 3 : 4)), low_half);
    compare("CMPD", 11'(cmpd), 11'(ref_cmpd), low_half);
    compare("D", 11'(d), 11'(ref_dac), low_half);
    compare("DOUT", dout, ref_dout, low_half);
    compare("DVALID", 11'(dvalid), 11'(ref_dvalid), low_half);

    if (low_half && ref_dvalid) begin
      conversions++;
      check_arithmetic();
      if (failed_open) mismatches++;
      failed_open = failed_in_cycle;
      -> word_closed;
    end
  endtask

  always @(posedge clk) begin
    #(CHECK_DELAY);
    check_outputs(1'b0);
  end

  always @(negedge clk) begin
    #(CHECK_DELAY);
    check_outputs(1'b1);
  end

  // Stop a bench that runs away
  integer cycles = 0;

  always @(posedge clk) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) $fatal(1, "ctrl_tb: %0d cycles without finishing", CYCLE_LIMIT);
  end

  task automatic words(input integer count);
    repeat (count) @(word_closed);
  endtask

  task automatic report(input string section);
    $display("ctrl_tb: %s, %0d conversions, %0d mismatches, %0d failed checks, %0d unknown outputs",
             section, conversions, mismatches, failures, unknown_outputs);
  endtask

  // Place an event at a cycle of a conversion or at an edge after release
  task automatic wait_conversion_cycle(input integer cycle);
    for (int count = 0; count < 200; count++) begin
      @(posedge clk);
      #1;
      if (!ref_held && ref_converting && ref_cycle == cycle) return;
    end
    $fatal(1, "ctrl_tb: conversion cycle %0d not reached", cycle);
  endtask

  task automatic wait_release_edge(input integer edge_count);
    for (int count = 0; count < 200; count++) begin
      @(posedge clk);
      #1;
      if (!ref_held && ref_edges == edge_count) return;
    end
    $fatal(1, "ctrl_tb: edge %0d after release not reached", edge_count);
  endtask

  // Assert RST_N or PD, change the input meanwhile, and release in a low half
  // The release is kept away from the rising edge, because PD gates CLK and a
  // release while CLK is high would clock the synchroniser in the same step.
  task automatic pulse(input bit on_reset, input real delay, input integer cycles_held);
    #(delay - 1.0);
    if (on_reset) rst_n = 1'b0;
    else pd = 1'b1;
    input_code = ($random(seed) & 1023) - 512;
    repeat (cycles_held) @(negedge clk);
    #20;
    if (on_reset) rst_n = 1'b1;
    else pd = 1'b0;
  endtask

  int dc_points [18] = '{0, -1, 1, -2, 2, 255, -256, 256, -257, 383, -384, 510, -511, 511, -512,
                         37, -93, 170};
  int over_points [10] = '{512, 513, 700, 1023, 2500, -513, -514, -700, -1024, -2500};
  int wake_edges [12] = '{1, 2, 3, 4, 17, 18, 19, 30, 41, 42, 43, 58};

  initial begin
    integer sign;

    // Reset and wake up
    #10 rst_n = 1'b0;
    armed = 1'b1;
    @(negedge clk);
    #20 rst_n = 1'b1;
    words(2);
    report("reset");

    // Hold DC points
    for (int index = 0; index < $size(dc_points); index++) begin
      input_code = dc_points[index];
      words(5);
    end
    for (int index = 0; index < 40; index++) begin
      input_code = ($random(seed) & 1023) - 512;
      words(4);
    end
    report("DC points");

    // Convert a full-scale sine and a small one across zero
    sine_amplitude = 511.9;
    sine_period = 16 * PERIOD * 41.37;
    sine_on = 1'b1;
    words(320);
    sine_amplitude = 3.7;
    sine_period = 16 * PERIOD * 9.13;
    words(60);
    sine_on = 1'b0;
    report("sines");

    // Alternate beyond half scale so that large LSB codes are held in both states
    sign = 1;
    for (int index = 0; index < 200; index++) begin
      input_code = sign * (256 + ($random(seed) & 255)) - (sign < 0);
      sign = -sign;
      if ((index % 7) == 3) sign = -sign;
      words(1);
    end
    report("beyond half scale");

    // Drive beyond full scale
    for (int index = 0; index < $size(over_points); index++) begin
      input_code = over_points[index];
      words(3);
    end
    sign = 1;
    for (int index = 0; index < 60; index++) begin
      input_code = (index % 3 == 2) ? sign * (($random(seed) & 511) - 256)
                                    : sign * (513 + ($random(seed) & 1023)) - (sign < 0);
      sign = -sign;
      words(1);
    end
    report("over range");

    // Convert random inputs
    for (int index = 0; index < 150; index++) begin
      input_code = ($random(seed) & 1023) - 512;
      words(1);
    end
    report("random inputs");

    // Power down in every conversion cycle, in both halves
    for (int cycle = 0; cycle < 16; cycle++) begin
      for (int half = 0; half < 2; half++) begin
        input_code = ($random(seed) & 1023) - 512;
        wait_conversion_cycle(cycle);
        pulse(1'b0, half ? 40.0 : 7.0, 1 + (cycle + half) % 4);
        input_code = ($random(seed) & 1023) - 512;
        words(3);
      end
    end
    report("PD in conversions");

    // Power down in the wake-up wait
    for (int index = 0; index < $size(wake_edges); index++) begin
      pulse(1'b0, 1.0, 1);
      wait_release_edge(wake_edges[index]);
      pulse(1'b0, (index % 2) ? 40.0 : 7.0, 2);
      words(2);
    end
    report("PD in the wake-up wait");

    // Reset in conversions and in the wake-up wait
    for (int cycle = 0; cycle < 16; cycle += 5) begin
      wait_conversion_cycle(cycle);
      pulse(1'b1, 25.0, 2);
      words(2);
    end
    for (int index = 0; index < 4; index++) begin
      pulse(1'b1, 1.0, 1);
      wait_release_edge(wake_edges[3 * index + 1]);
      pulse(1'b1, 50.0, 1);
      words(2);
    end
    report("RST_N pulses");

    // Close the run
    repeat (4) @(posedge clk);
    if (failed_open) mismatches++;
    $display("ctrl_tb: %0d output checks, %0d failed", checks, failures);
    $display("ctrl_tb: %0d words checked against their input, %0d wrong, %0d saturated",
             conversions, arithmetic_errors, saturated_words);
    $display("ctrl_tb: %0d words with c = 0 and %0d with c = 1 held an LSB code of 256 or more",
             large_hold_words[0], large_hold_words[1]);
    $display("mismatches = %0d", mismatches);
    $display("conversions = %0d", conversions);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
