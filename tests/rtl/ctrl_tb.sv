// Controller testbench against a reference model

`timescale 1ns / 1ps

module ctrl_tb #(
    parameter int CHANNELS = 1
);

  localparam real PERIOD = 62.5;
  localparam real CHECK_DELAY = 15.0;
  localparam int CYCLE_LIMIT = 60000;
  localparam int MAX_REPORTS = 30;
  localparam logic [CHANNELS-1:0] ALL_CHANNELS = '1;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd = 1'b0;
  logic [CHANNELS-1:0] outp = '0;
  logic [CHANNELS-1:0] outn = '1;
  logic phi1, phi2, phi2_boost, clkc, d9_slow, cmpd, dvalid;
  logic [CHANNELS-1:0][9:0] d;
  logic [CHANNELS-1:0][10:0] dout;

  timesar_ctrl #(.CHANNELS(CHANNELS)) dut (
    .CLK(clk), .RST_N(rst_n), .PD(pd), .OUTP(outp), .OUTN(outn),
    .PHI1(phi1), .PHI2(phi2), .PHI2BOOST(phi2_boost), .CLKC(clkc), .D(d),
    .D9SLOW(d9_slow), .CMPD(cmpd), .DOUT(dout), .DVALID(dvalid)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Name a port of one channel as the dual macro does
  function automatic string port(input string name, input int channel);
    if (CHANNELS == 1) return name;
    return {name, channel == 0 ? "A" : "B"};
  endfunction

  function automatic logic [CHANNELS-1:0] only(input int channel);
    return CHANNELS'(1) << channel;
  endfunction

  // Stimulus state
  // The input is input_code + 0.5 LSB, so no decision is ever taken at zero.
  // It changes only at falling edges, away from the sampling edge. Channel B
  // draws from its own seed, so channel A sees the same inputs in both builds.
  // A random input of channel B is channel A's negated, moved by up to 128 LSB
  // and wrapped into range, so the two mostly take opposite c.
  integer seed = 11;
  integer seed_b = 23;
  integer input_code [CHANNELS];
  bit sine_on = 1'b0;
  real sine_amplitude [CHANNELS];
  real sine_period [CHANNELS];
  real sine_phase [CHANNELS];

  function automatic integer draw(input int channel, input integer mask);
    if (channel == 0) return $random(seed) & mask;
    return $random(seed_b) & mask;
  endfunction

  task automatic draw_inputs();
    input_code[0] = draw(0, 1023) - 512;
    if (CHANNELS > 1)
      input_code[CHANNELS - 1] = ((-input_code[0] - 1 + draw(1, 255) - 128 + 512) & 1023) - 512;
  endtask

  always @(negedge clk) begin
    if (sine_on)
      for (int channel = 0; channel < CHANNELS; channel++)
        input_code[channel] = $rtoi($floor(sine_amplitude[channel]
                              * $sin(2.0 * 3.14159265358979 * $realtime / sine_period[channel]
                                     + sine_phase[channel])));
  end

  // Analog side of each channel
  // Y is counted in half LSB. While PHI2 is high X is held, so Y carries the
  // sample alone. Once PHI2 falls X floats, and every DAC unit added after that
  // moment takes one LSB off Y.
  integer analog_sample [CHANNELS];
  logic [9:0] analog_floated [CHANNELS];

  for (genvar channel = 0; channel < CHANNELS; channel++) begin : analog
    always @(negedge phi1) analog_sample[channel] = 2 * input_code[channel] + 1;
    always @(negedge phi2) analog_floated[channel] = d[channel];

    always @(posedge clkc) begin
      integer y;
      y = analog_sample[channel];
      if (!phi2)
        y = y - 2 * ($signed({1'b0, d[channel]}) - $signed({1'b0, analog_floated[channel]}));
      outp[channel] <= #4 (y > 0);
      outn[channel] <= #4 !(y > 0);
    end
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

  // Shared reference state
  bit ref_held = 1'b1;
  integer ref_edges = 0;
  bit ref_converting = 1'b0;
  integer ref_cycle = 0;
  bit ref_phi1, ref_phi2, ref_boost, ref_cmpd, ref_dvalid;

  // Reference state of each channel
  logic [9:0] ref_dac [CHANNELS];
  logic [10:0] ref_dout [CHANNELS];
  integer ref_sample [CHANNELS];
  bit ref_compensation [CHANNELS];
  integer ref_lsb [CHANNELS];
  integer ref_hold [CHANNELS];
  integer ref_dsar [CHANNELS];
  integer word_sample [CHANNELS];
  bit word_compensation [CHANNELS];
  integer word_lsb [CHANNELS];

  task automatic reset_reference();
    ref_edges = 0;
    ref_converting = 1'b0;
    ref_cycle = 0;
    ref_phi1 = 1'b0;
    ref_phi2 = 1'b0;
    ref_boost = 1'b0;
    ref_cmpd = 1'b1;
    ref_dvalid = 1'b0;
    for (int channel = 0; channel < CHANNELS; channel++) begin
      ref_dac[channel] = 10'b10_0000_0000;
      ref_dout[channel] = '0;
      ref_compensation[channel] = 1'b0;
      ref_lsb[channel] = 0;
    end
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
    logic [9:0] dac;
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
          ref_dvalid = 1'b1;
          for (int channel = 0; channel < CHANNELS; channel++) begin
            ref_dac[channel] = 10'(ref_dsar[channel] + 512);
            ref_dout[channel] = 11'(ref_dsar[channel] - ref_hold[channel]);
            word_sample[channel] = ref_sample[channel];
            word_compensation[channel] = ref_compensation[channel];
            word_lsb[channel] = ref_lsb[channel];
          end
        end
      end
      1: begin
        ref_dvalid = 1'b0;
        ref_boost = 1'b1;
      end
      2: ;
      3: begin
        ref_phi1 = 1'b0;
        for (int channel = 0; channel < CHANNELS; channel++)
          ref_sample[channel] = input_code[channel];
      end
      4: begin
        for (int channel = 0; channel < CHANNELS; channel++) begin
          ref_compensation[channel] = ref_sample[channel] < 0;
          dac = ref_dac[channel];
          dac[9] = ref_compensation[channel];
          ref_dac[channel] = dac;
        end
      end
      5: begin
        ref_phi2 = 1'b0;
        ref_boost = 1'b0;
        for (int channel = 0; channel < CHANNELS; channel++) begin
          dac = ref_dac[channel];
          ref_lsb[channel] = dac[8:0];
          compensation = ref_compensation[channel];
          ref_hold[channel] = 512 * (compensation - 1) + ref_lsb[channel];
          ref_dsar[channel] = ref_sample[channel] + ref_hold[channel];
          if (ref_dsar[channel] > 511) ref_dsar[channel] = 511;
          if (ref_dsar[channel] < -512) ref_dsar[channel] = -512;
        end
      end
      default:
        for (int channel = 0; channel < CHANNELS; channel++)
          ref_dac[channel] = trial(ref_dsar[channel] + 512, 15 - ref_cycle);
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
  // A conversion is one channel's word, and a failure of a shared output counts
  // against the word of every channel.
  bit armed = 1'b0;
  integer checks = 0;
  integer failures = 0;
  integer mismatches = 0;
  integer conversions = 0;
  integer unknown_outputs = 0;
  integer arithmetic_errors = 0;
  integer saturated_words = 0;
  integer large_hold_words [2 * CHANNELS];
  logic [CHANNELS-1:0] failed_open = '0;
  logic [CHANNELS-1:0] failed_in_cycle = '0;
  event word_closed;

  // Count how far the channels' words differ
  integer pair_words = 0;
  integer pair_word_differs = 0;
  integer pair_compensation_differs = 0;
  integer pair_lsb_differs = 0;
  integer pair_one_beyond_half = 0;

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
                         input bit low_half, input logic [CHANNELS-1:0] channels);
    checks++;
    if (got !== expected) begin
      failures++;
      failed_open |= channels;
      failed_in_cycle |= channels;
      if (failures <= MAX_REPORTS)
        $display("ctrl_tb: FAIL at %0.3f ns (edge %0d after release, %s, %s half): %s is %0h, reference %0h",
                 $realtime, ref_edges, phase_name(), half_name(low_half), name, got, expected);
      if (failures == MAX_REPORTS)
        $display("ctrl_tb: further failures are counted only");
    end
  endtask

  // Count unknown outputs
  // One count for every output that holds an x or z bit at one check, so a
  // bus counts once, and each channel's D and DOUT count as ports of their own.
  task automatic count_unknowns();
    integer count;
    count = 0;
    if ((^phi1) === 1'bx) count++;
    if ((^phi2) === 1'bx) count++;
    if ((^phi2_boost) === 1'bx) count++;
    if ((^clkc) === 1'bx) count++;
    for (int channel = 0; channel < CHANNELS; channel++) begin
      if ((^d[channel]) === 1'bx) count++;
      if ((^dout[channel]) === 1'bx) count++;
    end
    if ((^d9_slow) === 1'bx) count++;
    if ((^cmpd) === 1'bx) count++;
    if ((^dvalid) === 1'bx) count++;
    if (count > 0 && unknown_outputs < MAX_REPORTS)
      $display("ctrl_tb: unknown outputs at %0.3f ns: %0d", $realtime, count);
    unknown_outputs += count;
  endtask

  // Check a word against the input that it sampled
  // In range the word must give back the input exactly. Beyond it the search
  // saturates, and the word must lie between the range's edge and the input.
  task automatic check_arithmetic(input int channel);
    integer word, sample;
    bit good;
    word = $signed(ref_dout[channel]);
    sample = word_sample[channel];
    if (sample > 511) begin
      good = word >= 512 && word <= sample;
      saturated_words++;
    end else if (sample < -512) begin
      good = word <= -512 && word >= sample;
      saturated_words++;
    end else begin
      good = word == sample;
    end
    if (word_lsb[channel] >= 256) large_hold_words[2 * channel + word_compensation[channel]]++;
    if (!good) begin
      arithmetic_errors++;
      failed_open[channel] = 1'b1;
      if (arithmetic_errors <= MAX_REPORTS)
        $display("ctrl_tb: FAIL at %0.3f ns: %s word %0d for input %0d.5 LSB (c %0d, L %0d)",
                 $realtime, port("DOUT", channel), word, sample, word_compensation[channel],
                 word_lsb[channel]);
    end
  endtask

  function automatic bit beyond_half_scale(input integer sample);
    return sample >= 256 || sample < -256;
  endfunction

  task automatic compare_channels();
    localparam int B = CHANNELS - 1;
    if (CHANNELS < 2) return;
    pair_words++;
    if (ref_dout[0] != ref_dout[B]) pair_word_differs++;
    if (word_compensation[0] != word_compensation[B]) pair_compensation_differs++;
    if (word_lsb[0] != word_lsb[B]) pair_lsb_differs++;
    if (beyond_half_scale(word_sample[0]) != beyond_half_scale(word_sample[B])) pair_one_beyond_half++;
  endtask

  // Check every output against the reference
  // A conversion closes at the check in the low half of its DVALID cycle. A
  // failure in that cycle also belongs to the next conversion, whose hold state
  // is on D then, and a failure outside any conversion goes to the next one.
  task automatic check_outputs(input bit low_half);
    if (!armed) return;
    if (!low_half) failed_in_cycle = '0;
    count_unknowns();

    compare("PHI1", 11'(phi1), 11'(ref_phi1), low_half, ALL_CHANNELS);
    compare("PHI2", 11'(phi2), 11'(ref_phi2), low_half, ALL_CHANNELS);
    compare("PHI2BOOST", 11'(phi2_boost), 11'(ref_boost), low_half, ALL_CHANNELS);
    compare("CLKC", 11'(clkc),
            11'(low_half && ref_converting && (ref_cycle == 3 || ref_cycle >= 6)), low_half,
            ALL_CHANNELS);
    compare("D9SLOW", 11'(d9_slow),
            11'(ref_converting && ref_cycle == (low_half ? 3 : 4)), low_half, ALL_CHANNELS);
    compare("CMPD", 11'(cmpd), 11'(ref_cmpd), low_half, ALL_CHANNELS);
    for (int channel = 0; channel < CHANNELS; channel++) begin
      compare(port("D", channel), 11'(d[channel]), 11'(ref_dac[channel]), low_half, only(channel));
      compare(port("DOUT", channel), dout[channel], ref_dout[channel], low_half, only(channel));
    end
    compare("DVALID", 11'(dvalid), 11'(ref_dvalid), low_half, ALL_CHANNELS);

    if (low_half && ref_dvalid) begin
      for (int channel = 0; channel < CHANNELS; channel++) begin
        conversions++;
        check_arithmetic(channel);
        if (failed_open[channel]) mismatches++;
      end
      compare_channels();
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

  // Assert RST_N or PD, change the inputs meanwhile, and release in a low half
  // The release is kept away from the rising edge, because PD gates CLK and a
  // release while CLK is high would clock the synchroniser in the same step.
  task automatic pulse(input bit on_reset, input real delay, input integer cycles_held);
    #(delay - 1.0);
    if (on_reset) rst_n = 1'b0;
    else pd = 1'b1;
    draw_inputs();
    repeat (cycles_held) @(negedge clk);
    #20;
    if (on_reset) rst_n = 1'b1;
    else pd = 1'b0;
  endtask

  int dc_points [18] = '{0, -1, 1, -2, 2, 255, -256, 256, -257, 383, -384, 510, -511, 511, -512,
                         37, -93, 170};
  int over_points [10] = '{512, 513, 700, 1023, 2500, -513, -514, -700, -1024, -2500};
  int wake_edges [12] = '{1, 2, 3, 4, 17, 18, 19, 30, 41, 42, 43, 58};

  function automatic string words_name(input int channel);
    if (CHANNELS == 1) return "words";
    return {"words of ", port("DOUT", channel)};
  endfunction

  // Shift channel B's points, so that it takes other codes and signs
  localparam int DC_SHIFT = 9;
  localparam int OVER_SHIFT = 5;

  initial begin
    integer sign [CHANNELS];

    // Start every channel at zero
    for (int channel = 0; channel < CHANNELS; channel++) begin
      input_code[channel] = 0;
      analog_sample[channel] = 1;
      analog_floated[channel] = 10'd512;
      large_hold_words[2 * channel] = 0;
      large_hold_words[2 * channel + 1] = 0;
    end
    $display("ctrl_tb: channels %0d", CHANNELS);

    // Reset and wake up
    #10 rst_n = 1'b0;
    armed = 1'b1;
    @(negedge clk);
    #20 rst_n = 1'b1;
    words(2);
    report("reset");

    // Hold DC points
    for (int index = 0; index < $size(dc_points); index++) begin
      for (int channel = 0; channel < CHANNELS; channel++)
        input_code[channel] = dc_points[(index + DC_SHIFT * channel) % $size(dc_points)];
      words(5);
    end
    for (int index = 0; index < 40; index++) begin
      draw_inputs();
      words(4);
    end
    report("DC points");

    // Convert a full-scale sine and a small one across zero
    // Channel B runs inverted and 60 degrees behind, so its zero crossings follow
    // channel A's by a sixth of a period and the two take opposite c two thirds
    // of the time.
    for (int channel = 0; channel < CHANNELS; channel++)
      sine_phase[channel] = channel * -3.14159265358979 / 3.0;
    sine_amplitude[0] = 511.9;
    sine_period[0] = 16 * PERIOD * 41.37;
    if (CHANNELS > 1) begin
      sine_amplitude[CHANNELS - 1] = -508.3;
      sine_period[CHANNELS - 1] = sine_period[0];
    end
    sine_on = 1'b1;
    words(320);
    sine_amplitude[0] = 3.7;
    sine_period[0] = 16 * PERIOD * 9.13;
    if (CHANNELS > 1) begin
      sine_amplitude[CHANNELS - 1] = -5.2;
      sine_period[CHANNELS - 1] = sine_period[0];
    end
    words(60);
    sine_on = 1'b0;
    report("sines");

    // Alternate beyond half scale so that large LSB codes are held in both states
    // Channel B takes the other sign, and stays inside half scale at every third
    // word, so one channel is often beyond it while the other is not.
    sign[0] = 1;
    for (int index = 0; index < 200; index++) begin
      input_code[0] = sign[0] * (256 + draw(0, 255)) - (sign[0] < 0);
      if (CHANNELS > 1)
        input_code[CHANNELS - 1] = (index % 3 == 1) ? draw(1, 511) - 256
                                   : -sign[0] * (256 + draw(1, 255)) - (sign[0] > 0);
      sign[0] = -sign[0];
      if ((index % 7) == 3) sign[0] = -sign[0];
      words(1);
    end
    report("beyond half scale");

    // Drive beyond full scale
    for (int index = 0; index < $size(over_points); index++) begin
      for (int channel = 0; channel < CHANNELS; channel++)
        input_code[channel] = over_points[(index + OVER_SHIFT * channel) % $size(over_points)];
      words(3);
    end
    for (int channel = 0; channel < CHANNELS; channel++) sign[channel] = channel == 0 ? 1 : -1;
    for (int index = 0; index < 60; index++) begin
      for (int channel = 0; channel < CHANNELS; channel++) begin
        input_code[channel] = ((index + channel) % 3 == 2)
                              ? sign[channel] * (draw(channel, 511) - 256)
                              : sign[channel] * (513 + draw(channel, 1023)) - (sign[channel] < 0);
        sign[channel] = -sign[channel];
      end
      words(1);
    end
    report("over range");

    // Convert random inputs
    for (int index = 0; index < 150; index++) begin
      draw_inputs();
      words(1);
    end
    report("random inputs");

    // Power down in every conversion cycle, in both halves
    for (int cycle = 0; cycle < 16; cycle++) begin
      for (int half = 0; half < 2; half++) begin
        draw_inputs();
        wait_conversion_cycle(cycle);
        pulse(1'b0, half ? 40.0 : 7.0, 1 + (cycle + half) % 4);
        draw_inputs();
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
    for (int channel = 0; channel < CHANNELS; channel++)
      if (failed_open[channel]) mismatches++;
    $display("ctrl_tb: %0d output checks, %0d failed", checks, failures);
    $display("ctrl_tb: %0d words checked against their input, %0d wrong, %0d saturated",
             conversions, arithmetic_errors, saturated_words);
    for (int channel = 0; channel < CHANNELS; channel++)
      $display("ctrl_tb: %0d %s with c = 0 and %0d with c = 1 held an LSB code of 256 or more",
               large_hold_words[2 * channel], words_name(channel), large_hold_words[2 * channel + 1]);
    if (CHANNELS > 1)
      $display({"ctrl_tb: of %0d word pairs, %0d differ in DOUT, %0d in c and %0d in L, and in %0d ",
                "one channel is beyond half scale while the other is not"},
               pair_words, pair_word_differs, pair_compensation_differs, pair_lsb_differs,
               pair_one_beyond_half);
    $display("channels = %0d", CHANNELS);
    $display("mismatches = %0d", mismatches);
    $display("conversions = %0d", conversions);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
