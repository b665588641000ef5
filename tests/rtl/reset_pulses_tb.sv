// Reset and power-down pulse test

`timescale 1ns / 1ps

module reset_pulses_tb #(
    parameter int CHANNELS = 1
);

  localparam real PERIOD = 62.5;
  localparam int MAX_REPORTS = 20;
  localparam logic [9:0] DAC_RESET = 10'b10_0000_0000;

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

  integer seed = 5;
  integer checks = 0;
  integer failures = 0;
  integer conversions = 0;
  bit armed = 1'b0;

  // Name a port of one channel as the dual macro does
  function automatic string port(input string name, input int channel);
    if (CHANNELS == 1) return name;
    return {name, channel == 0 ? "A" : "B"};
  endfunction

  task automatic expect_true(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= MAX_REPORTS)
        $display("reset_pulses: FAIL at %0.3f ns: %s", $realtime, message);
      if (failures == MAX_REPORTS)
        $display("reset_pulses: further failures are counted only");
    end
  endtask

  // Behavioural comparator of each channel
  // Y is kept in half LSB with an odd input, so it is never zero. While PHI2 is
  // high X is held and only the input reaches Y; once X floats, setting DAC bit
  // j moves Y down by 2^j LSB from the state at the moment PHI2 fell.
  integer input_code [CHANNELS];
  integer sampled_code [CHANNELS];
  integer dac_at_float [CHANNELS];

  initial begin
    for (int channel = 0; channel < CHANNELS; channel++) begin
      input_code[channel] = 0;
      sampled_code[channel] = 0;
      dac_at_float[channel] = 0;
    end
  end

  function automatic integer dac_value(input logic [9:0] bits);
    integer sum = 0;
    for (int j = 0; j < 10; j++) sum += bits[j] << j;
    return sum;
  endfunction

  function automatic integer y_half(input int channel);
    integer y = 2 * sampled_code[channel] + 1;
    if (!phi2) y -= 2 * (dac_value(d[channel]) - dac_at_float[channel]);
    return y;
  endfunction

  for (genvar channel = 0; channel < CHANNELS; channel++) begin : analog
    always @(negedge phi1) sampled_code[channel] = input_code[channel];
    always @(negedge phi2) if (!$isunknown(d[channel])) dac_at_float[channel] = dac_value(d[channel]);

    always @(posedge clkc) begin
      if (!$isunknown(d[channel])) begin
        outp[channel] <= #4 (y_half(channel) > 0);
        outn[channel] <= #4 !(y_half(channel) > 0);
      end
    end
  end

  // Record the decisions of each conversion
  // A decision is taken at the rising edge that ends a CLKC pulse. The one
  // taken while PHI2 is high is the pre-comparison.
  bit pending = 1'b0;
  bit pending_pre = 1'b0;
  integer pre_count = 0;
  integer search_count = 0;
  logic [CHANNELS-1:0] pre_decision = '0;
  logic [9:0] search_bits [CHANNELS];
  logic [8:0] previous_lsb [CHANNELS];
  bit previous_known = 1'b1;

  initial begin
    for (int channel = 0; channel < CHANNELS; channel++) begin
      search_bits[channel] = '0;
      previous_lsb[channel] = '0;
    end
  end

  always @(posedge clkc) begin
    pending = 1'b1;
    pending_pre = phi2;
  end

  always @(posedge clk) begin
    if (pending) begin
      if (pending_pre) begin
        pre_decision = outp & ~outn;
        pre_count++;
      end else begin
        for (int channel = 0; channel < CHANNELS; channel++)
          if (search_count < 10) search_bits[channel][9 - search_count] = outp[channel] & ~outn[channel];
        search_count++;
      end
      pending = 1'b0;
    end
  end

  always @(negedge phi1) begin
    pre_count = 0;
    search_count = 0;
  end

  // Clear the record when a reset reaches the controller
  always @(posedge cmpd) begin
    pending = 1'b0;
    pre_count = 0;
    search_count = 0;
    for (int channel = 0; channel < CHANNELS; channel++) previous_lsb[channel] = '0;
    previous_known = 1'b1;
  end

  // Check each channel's word against its decisions
  // DOUT = Dsar + 512 * (1 - c) - L[n-1], with c = 0 after a positive
  // pre-comparison and L cleared by every reset.
  integer cut_words = 0;

  task automatic check_word();
    integer dsar, compensation, reference, word;
    conversions += CHANNELS;
    expect_true(pre_count == 1 && search_count == 10,
                $sformatf("DVALID after %0d pre-comparisons and %0d search decisions",
                          pre_count, search_count));
    if (pre_count != 1 || search_count != 10) begin
      previous_known = 1'b0;
      return;
    end

    for (int channel = 0; channel < CHANNELS; channel++) begin
      dsar = dac_value(search_bits[channel]) - 512;
      compensation = pre_decision[channel] ? 0 : 1;
      word = $signed(dout[channel]);
      if (previous_known) begin
        reference = dsar + 512 * (1 - compensation) - previous_lsb[channel];
        expect_true(word == reference,
                    $sformatf("%s %0d, decisions give %0d", port("DOUT", channel), word, reference));
        expect_true(word == sampled_code[channel],
                    $sformatf("%s %0d for a sampled input of %0.1f LSB", port("DOUT", channel),
                              word, sampled_code[channel] + 0.5));
      end
      previous_lsb[channel] = search_bits[channel][8:0];
    end
    previous_known = 1'b1;
  endtask

  // Skip a word that a reset clears in the time step that sets it
  // A reset that reaches the flops just after an edge, as awake does one edge
  // after only the first synchroniser stage is cleared, gives a DVALID of zero
  // width here and a runt in silicon.
  always @(posedge dvalid) begin
    #1;
    if (dvalid) begin
      check_word();
    end else begin
      cut_words++;
      $display("reset_pulses: DVALID at %0.3f ns cleared by a reset in the same time step",
               $realtime - 1.0);
    end
    for (int channel = 0; channel < CHANNELS; channel++)
      input_code[channel] = ($random(seed) & 1023) - 512;
  end

  // Check the outputs against the power state
  // Icarus 13 can answer 1 for $isunknown of a concatenation that holds no x or
  // z, so the outputs are gathered on a net first.
  wire [7 + 21 * CHANNELS - 1:0] outputs = {phi1, phi2, phi2_boost, clkc, d, d9_slow, cmpd, dout,
                                            dvalid};

  task automatic check_state();
    if (!armed) return;
    expect_true(!$isunknown(outputs),
                $sformatf({"unknown output (PHI1 %b PHI2 %b PHI2BOOST %b CLKC %b D %b",
                           " D9SLOW %b CMPD %b DOUT %b DVALID %b)"},
                          phi1, phi2, phi2_boost, clkc, d, d9_slow, cmpd, dout, dvalid));
    expect_true(!(cmpd && (phi2 || clkc || dvalid)),
                $sformatf("CMPD high while converting (PHI2 %b, CLKC %b, DVALID %b)",
                          phi2, clkc, dvalid));
    expect_true(!(pd && !cmpd), "CMPD low while PD is high");
    expect_true(!(pd && dvalid), "DVALID while PD is high");
    expect_true(!(pd && (phi1 || phi2 || clkc || d != {CHANNELS{DAC_RESET}})),
                "outputs not in the power-down state while PD is high");
  endtask

  always @(posedge clk) #1 check_state();
  always @(negedge clk) #1 check_state();
  always @(pd or rst_n) #0.1 check_state();
  always @(outputs) #0.05 check_state();

  // Place an event in the sequence
  task automatic wait_for_conversion_cycle(input int cycle, output bit found);
    found = 1'b0;
    fork
      begin
        @(posedge dvalid);
        found = 1'b1;
      end
      repeat (160) @(posedge clk);
    join_any
    disable fork;
    expect_true(found, "no DVALID within 160 cycles");
    if (found) repeat (cycle) @(posedge clk);
  endtask

  task automatic wait_for_wake_cycle(input int cycle, output bit found);
    found = 1'b0;
    fork
      begin
        @(negedge cmpd);
        found = 1'b1;
      end
      repeat (8) @(posedge clk);
    join_any
    disable fork;
    expect_true(found, "CMPD still high 8 cycles after the event");
    if (found) repeat (cycle) @(posedge clk);
  endtask

  // Convert twice after an event
  task automatic convert_twice();
    int seen = 0;
    for (int count = 0; count < 130 && seen < 2; count++) begin
      @(posedge clk);
      #2;
      if (dvalid) seen++;
    end
    expect_true(seen == 2, $sformatf("%0d of 2 conversions within 130 cycles", seen));
  endtask

  // Pulse the power-down or reset input
  task automatic pulse(input bit on_reset, input real width);
    if (on_reset) begin
      rst_n = 1'b0;
      #(width) rst_n = 1'b1;
    end else begin
      pd = 1'b1;
      #(width) pd = 1'b0;
    end
  endtask

  // Split the hold state of the chosen channels from their DAC flops
  // Each force takes the value once and holds it for 10 ns.
  logic [CHANNELS-1:0] split_lanes = '0;
  event split_compensation;
  event split_lsb_code;

  for (genvar channel = 0; channel < CHANNELS; channel++) begin : split
    logic compensation;
    logic [8:0] lsb_code;

    always @(split_compensation) begin
      if (split_lanes[channel]) begin
        compensation = ~d[channel][9];
        force dut.lane[channel].compensation = compensation;
        #10 release dut.lane[channel].compensation;
      end
    end

    always @(split_lsb_code) begin
      if (split_lanes[channel]) begin
        lsb_code = d[channel][8:0] ^ 9'd1;
        force dut.lane[channel].lsb_code = lsb_code;
        #10 release dut.lane[channel].lsb_code;
      end
    end
  end

  // Take channel A, channel B and both in turn
  function automatic logic [CHANNELS-1:0] split_choice(input int trial);
    return CHANNELS'((trial % ((1 << CHANNELS) - 1)) + 1);
  endfunction

  function automatic string split_name(input logic [CHANNELS-1:0] lanes);
    if (CHANNELS == 1) return "";
    if (&lanes) return " in both channels";
    return lanes[0] ? " in channel A" : " in channel B";
  endfunction

  // Clear one synchroniser flop and leave the others alone
  task automatic force_synchroniser(input bit first_stage, input real width);
    if (first_stage) begin
      force dut.awake_meta = 1'b0;
      #(width) release dut.awake_meta;
    end else begin
      force dut.awake = 1'b0;
      #(width) release dut.awake;
    end
  endtask

  function automatic real phase_delay(input int phase);
    return phase * PERIOD / 8.0;
  endfunction

  function automatic real pulse_width(input int index);
    real widths [8] = '{1.5, 6.0, 13.0, 22.0, 31.25, 40.0, 50.0, 61.0};
    return widths[index % 8];
  endfunction

  function automatic string where(input string place, input int cycle, input int phase);
    return $sformatf("at %0d/8 of %s cycle %0d", phase, place, cycle);
  endfunction

  task automatic report(input string event_name);
    $display("reset_pulses: %s, %0d checks, %0d failures so far", event_name, checks, failures);
  endtask

  int conversion_cycles [5] = '{1, 3, 4, 9, 15};
  int wake_cycles [5] = '{0, 14, 15, 30, 39};
  int forced_cycles [8] = '{0, 2, 3, 5, 8, 11, 14, 15};

  initial begin
    bit found;
    real width;

    // Reset and wake up
    void'($value$plusargs("seed=%d", seed));
    $display("reset_pulses: channels %0d, seed %0d", CHANNELS, seed);
    for (int channel = 0; channel < CHANNELS; channel++)
      input_code[channel] = ($random(seed) & 1023) - 512;
    #10 rst_n = 1'b0;
    armed = 1'b1;
    #100 rst_n = 1'b1;
    convert_twice();
    report("first wake-up");

    // Split the compensation register from bit 9 after the pre-comparison
    // The test leaves the register disagreeing with bit 9's flop, the state
    // that two captures of one late decision can leave.
    for (int trial = 0; trial < 3; trial++) begin
      wait_for_conversion_cycle(4, found);
      split_lanes = split_choice(trial);
      #5 -> split_compensation;
      #10 convert_twice();
      report($sformatf("compensation register split from bit 9%s, trial %0d",
                       split_name(split_lanes), trial));
    end

    // Split the stored LSB code from the DAC after bit 0's decision
    for (int trial = 0; trial < 3; trial++) begin
      wait_for_conversion_cycle(0, found);
      split_lanes = split_choice(trial);
      #5 -> split_lsb_code;
      #10 convert_twice();
      report($sformatf("stored LSB code split from the DAC%s, trial %0d",
                       split_name(split_lanes), trial));
    end

    // Clear one synchroniser flop for part of a cycle
    for (int phase = 0; phase < 8; phase++) begin
      for (int stage = 0; stage < 2; stage++) begin
        width = pulse_width(phase + 3 * stage) * 0.8;
        wait_for_conversion_cycle(forced_cycles[phase], found);
        #(phase_delay(phase));
        force_synchroniser(stage == 0, width);
        convert_twice();
        report($sformatf("%0s forced low for %0.2f ns %s", stage == 0 ? "awake_meta" : "awake",
                         width, where("conversion", forced_cycles[phase], phase)));
      end
    end

    // Pulse RST_N in a conversion and in the wake-up wait
    for (int phase = 0; phase < 8; phase++) begin
      width = pulse_width(phase + 5);
      wait_for_conversion_cycle(7, found);
      #(phase_delay(phase));
      pulse(1'b1, width);
      report($sformatf("RST_N low for %0.2f ns %s", width, where("conversion", 7, phase)));
      wait_for_wake_cycle(20, found);
      #(phase_delay(phase));
      pulse(1'b1, width);
      convert_twice();
      report($sformatf("RST_N low for %0.2f ns %s", width, where("wake-up", 20, phase)));
    end

    // Pulse PD in a conversion and in the wake-up wait
    for (int phase = 0; phase < 8; phase++) begin
      for (int index = 0; index < 5; index++) begin
        width = pulse_width(phase + index);
        wait_for_conversion_cycle(conversion_cycles[index], found);
        #(phase_delay(phase));
        pulse(1'b0, width);
        report($sformatf("PD high for %0.2f ns %s", width,
                         where("conversion", conversion_cycles[index], phase)));
        width = pulse_width(phase + index + 4);
        wait_for_wake_cycle(wake_cycles[index], found);
        #(phase_delay(phase));
        pulse(1'b0, width);
        convert_twice();
        report($sformatf("PD high for %0.2f ns %s", width,
                         where("wake-up", wake_cycles[index], phase)));
      end
    end

    // Hold PD for 2 us in a conversion
    wait_for_conversion_cycle(6, found);
    #20 pulse(1'b0, 2000.0);
    convert_twice();
    report("PD high for 2 us in conversion cycle 6");

    expect_true(conversions > 0, "no conversion checked");
    if (failures == 0) begin
      $display("reset_pulses: pass, %0d checks, %0d failures, %0d conversions, %0d words cleared",
               checks, failures, conversions, cut_words);
      $finish;
    end else begin
      $display("reset_pulses: fail, %0d checks, %0d failures, %0d conversions, %0d words cleared",
               checks, failures, conversions, cut_words);
      $fatal(1, "reset_pulses failed");
    end
  end

endmodule
