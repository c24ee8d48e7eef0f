// =============================================================================
// counter_reset_tb.sv                   unknown counter outputs after reset
// =============================================================================

`timescale 1ps / 1ps

module counter_reset_tb;

  localparam longint SPIKE_WIDTH      = 197_000;
  localparam longint SAMPLE_PERIOD    = 100_000;
  localparam longint RESET_LENGTH     = 500_000;
  localparam longint RUN_START        = 1_000;
  localparam longint RUN_END          = 3_200_000_000;
  localparam int     REPORTED_UNKNOWN = 20;

  logic       spike = 1'b0;
  logic       frame = 1'b0;
  logic       rst_n = 1'b1;
  logic [9:0] count;
  logic       ovf;

  counter dut (
      .spike (spike),
      .frame (frame),
      .rst_n (rst_n),
      .count (count),
      .ovf   (ovf)
  );

  // ---------------------------------------------------------------------------
  // Spike and frame clocks
  // ---------------------------------------------------------------------------

  longint spike_period = 1_013_000;
  longint frame_period = 50_000_000;

  always begin
    #(spike_period - SPIKE_WIDTH) spike = 1'b1;
    #(SPIKE_WIDTH) spike = 1'b0;
  end

  always begin
    #(frame_period / 2) frame = 1'b1;
    #(frame_period / 2) frame = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Sampling
  // ---------------------------------------------------------------------------
  // Sampling starts with the first reset, since the flip-flops are unknown
  // until then. A frame edge is sampled as it rises and once its update has
  // settled.

  bit sampling = 1'b0;
  int clock_samples = 0;
  int edge_samples = 0;
  int unknown_outputs = 0;
  int reported = 0;

  task sample(input string where);
    int unknown;
    unknown = $countbits({ovf, count}, 1'bx, 1'bz);
    if (unknown != 0 && reported < REPORTED_UNKNOWN) begin
      reported++;
      $display("unknown at %0d ps (%s): count %b ovf %b", $time, where, count, ovf);
    end
    unknown_outputs += unknown;
  endtask

  always #(SAMPLE_PERIOD) begin
    if (sampling) begin
      clock_samples++;
      sample("clock");
    end
  end

  always @(posedge frame) begin
    if (sampling) begin
      edge_samples++;
      sample("frame edge");
      #1 sample("after frame edge");
    end
  end

  // ---------------------------------------------------------------------------
  // Resets
  // ---------------------------------------------------------------------------

  task pulse_reset(input longint length);
    rst_n = 1'b0;
    #(length) rst_n = 1'b1;
  endtask

  initial begin
    // Power-up reset
    #(RUN_START) rst_n = 1'b0;
    sampling = 1'b1;
    #1_000_000 rst_n = 1'b1;

    // Mid-frame, counting at about 1 MHz
    #98_765_432 pulse_reset(RESET_LENGTH);

    // On a frame edge, released on a spike edge
    @(posedge frame) rst_n = 1'b0;
    @(posedge spike) rst_n = 1'b1;

    // Released a picosecond before a frame edge
    #20_000_000 rst_n = 1'b0;
    @(posedge frame) ;
    #(frame_period - 1) rst_n = 1'b1;

    // Mid-frame with OVF set, at the re-fire rate in 500 us frames
    #100_000_000 spike_period = 380_000;
    frame_period = 500_000_000;
    #1_687_654_321 pulse_reset(RESET_LENGTH);

    // On a spike edge, released while SPIKE is high
    @(posedge spike) rst_n = 1'b0;
    #(spike_period + SPIKE_WIDTH / 2) rst_n = 1'b1;

    #(RUN_END - $time);
    sampling = 1'b0;

    // Too few samples means that the sampling never ran.
    if (clock_samples < (RUN_END - RUN_START) / SAMPLE_PERIOD - 1 || edge_samples < 10) begin
      $fatal(1, "%0d clock and %0d frame edge samples, too few", clock_samples, edge_samples);
    end
    $display("reset_samples = %0d", clock_samples + 2 * edge_samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
