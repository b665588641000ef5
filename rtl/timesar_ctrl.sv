// TIMESAR conversion controller

module timesar_ctrl #(
    parameter int CHANNELS = 1
) (
    input  logic                      CLK,
    input  logic                      RST_N,
    input  logic                      PD,
    input  logic [CHANNELS-1:0]       OUTP,
    input  logic [CHANNELS-1:0]       OUTN,
    output logic                      PHI1,
    output logic                      PHI2,
    output logic                      PHI2BOOST,
    output logic                      CLKC,
    output logic [CHANNELS-1:0][9:0]  D,
    output logic                      D9SLOW,
    output logic                      CMPD,
    output logic [CHANNELS-1:0][10:0] DOUT,
    output logic                      DVALID
);

  localparam int WAKE_CYCLES = 40;
  localparam int WAKE_TRACK_START = 16;

  // Gate the clock and reset on power-down
  // Nothing is clocked while PD is high, so power-down draws only leakage.
  logic clk_gated;
  logic rst_n_pd;

  assign clk_gated = CLK & ~PD;
  assign rst_n_pd = RST_N & ~PD;

  // Synchronise the release
  // Every other flop takes awake as its asynchronous reset. A pulse too short
  // to clear the synchroniser resets nothing, and one that clears either stage
  // holds every flop in reset through at least one clock edge.
  logic awake_meta;
  logic awake;

  always_ff @(posedge clk_gated or negedge rst_n_pd) begin
    if (!rst_n_pd) begin
      awake_meta <= 1'b0;
      awake <= 1'b0;
    end else begin
      awake_meta <= 1'b1;
      awake <= awake_meta;
    end
  end

  // Shared sequence state
  logic       running;
  logic [5:0] wake_count;
  logic [3:0] cycle;
  logic [9:0] trial;
  logic       compare_enable;

  always_ff @(posedge clk_gated or negedge awake) begin
    if (!awake) begin
      running <= 1'b0;
      wake_count <= '0;
      cycle <= '0;
      trial <= '0;
      compare_enable <= 1'b0;
      PHI1 <= 1'b0;
      PHI2 <= 1'b0;
      PHI2BOOST <= 1'b0;
      CMPD <= 1'b1;
      DVALID <= 1'b0;
    end else if (!running) begin

      // Wait for the buffer, then track ahead of the first conversion
      CMPD <= 1'b0;
      wake_count <= wake_count + 6'd1;
      PHI1 <= (wake_count >= 6'(WAKE_TRACK_START - 1));
      PHI2 <= (wake_count >= 6'(WAKE_TRACK_START - 1));
      PHI2BOOST <= (wake_count >= 6'(WAKE_TRACK_START));
      if (wake_count == 6'(WAKE_CYCLES - 1)) begin
        running <= 1'b1;
        cycle <= 4'd0;
        PHI2BOOST <= 1'b0;
      end
    end else begin
      cycle <= cycle + 4'd1;
      CMPD <= 1'b0;
      DVALID <= 1'b0;
      compare_enable <= 1'b0;

      case (cycle)

        // Track
        4'd0: PHI2BOOST <= 1'b1;

        // Sample and pre-compare
        4'd2: begin
          PHI1 <= 1'b0;
          compare_enable <= 1'b1;
        end

        // Float X
        4'd4: begin
          PHI2 <= 1'b0;
          PHI2BOOST <= 1'b0;
        end

        // Start the search
        4'd5: begin
          trial <= 10'b10_0000_0000;
          compare_enable <= 1'b1;
        end

        // Restart tracking
        4'd15: begin
          DVALID <= 1'b1;
          PHI1 <= 1'b1;
          PHI2 <= 1'b1;
        end

        // Search
        4'd1, 4'd3: ;
        default: begin
          trial <= trial >> 1;
          compare_enable <= 1'b1;
        end
      endcase
    end
  end

  // Search, hold state and result of each channel
  for (genvar channel = 0; channel < CHANNELS; channel++) begin : lane
    logic [9:0] bits;
    logic       compensation;
    logic [8:0] lsb_code;
    logic [10:0] word;
    logic       decision;

    assign decision = OUTP[channel] & ~OUTN[channel];

    // Compute the output word
    // DOUT = Dsar + 512 * (1 - c) - L[n-1], with bit 0 decided in this edge.
    // Bit 0 enters DOUT straight from the comparator to keep DOUT's timing, so a
    // late decision can move this one word by 1 LSB, never the held state.
    logic [9:0]  final_bits;
    logic [10:0] result;

    assign final_bits = {bits[9:1], decision};
    assign result = {1'b0, final_bits} - 11'd512
                  + (compensation ? 11'd0 : 11'd512)
                  - {2'b00, lsb_code};

    always_ff @(posedge clk_gated or negedge awake) begin
      if (!awake) begin
        bits <= 10'b10_0000_0000;
        compensation <= 1'b0;
        lsb_code <= '0;
        word <= '0;
      end else if (running) begin
        case (cycle)

          // Set the compensation step through the slow leg
          4'd3: bits[9] <= ~decision;

          // Return to the reset state and keep the hold state
          // c and L are copied from the DAC flops, never captured again from the
          // comparator, so the arithmetic subtracts exactly what the DAC added.
          4'd5: begin
            compensation <= bits[9];
            lsb_code <= bits[8:0];
            bits <= 10'b10_0000_0000;
          end

          // Resolve the last bit
          4'd15: begin
            bits[0] <= decision;
            word <= result;
          end

          // Keep each trial that the comparator accepts
          4'd0, 4'd1, 4'd2, 4'd4: ;
          default: bits <= (decision ? bits : bits & ~trial) | (trial >> 1);
        endcase
      end
    end

    assign D[channel] = bits;
    assign DOUT[channel] = word;
  end

  // Select bit 9's slow leg from mid-cycle 3 to mid-cycle 4
  // Falling-edge timing keeps both D9SLOW edges half a cycle away from bit 9's
  // move, and gives the strong leg half a cycle to settle before X floats.
  always_ff @(negedge clk_gated or negedge awake) begin
    if (!awake) begin
      D9SLOW <= 1'b0;
    end else begin
      D9SLOW <= running && (cycle == 4'd3);
    end
  end

  // Gate the comparator clock
  // CLKC rises at the falling edge of CLK and falls at the capturing rising edge.
  assign CLKC = compare_enable & ~clk_gated;

endmodule
