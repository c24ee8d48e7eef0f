// =============================================================================
// counter.sv                          frame-gated spike counter, Gray crossing
// =============================================================================

`timescale 1ns / 1ps

module counter #(
    parameter int GRAY_BITS  = 16,
    parameter int COUNT_BITS = 10
) (
    input  logic                  spike,
    input  logic                  frame,
    input  logic                  rst_n,
    output logic [COUNT_BITS-1:0] count,
    output logic                  ovf
);

  function automatic logic [GRAY_BITS-1:0] gray_to_binary(input logic [GRAY_BITS-1:0] gray);
    for (int bit_index = 0; bit_index < GRAY_BITS; bit_index++) begin
      gray_to_binary[bit_index] = ^(gray >> bit_index);
    end
  endfunction

  // ---------------------------------------------------------------------------
  // Spike domain
  // ---------------------------------------------------------------------------

  // Only the Gray value is held, so SPIKE clocks sixteen flip-flops and not
  // thirty-two: the clock pins are most of the counter's power at 1 MHz.
  // The next value is the Gray code of the decoded value plus one.

  logic [GRAY_BITS-1:0] spike_gray;
  logic [GRAY_BITS-1:0] spike_binary;
  logic [GRAY_BITS-1:0] spike_binary_next;

  assign spike_binary      = gray_to_binary(spike_gray);
  assign spike_binary_next = spike_binary + 1'b1;

  always_ff @(posedge spike or negedge rst_n) begin
    if (!rst_n) begin
      spike_gray <= '0;
    end else begin
      spike_gray <= spike_binary_next ^ (spike_binary_next >> 1);
    end
  end

  // ---------------------------------------------------------------------------
  // Frame domain
  // ---------------------------------------------------------------------------
  // The Gray value changes one bit a spike, so a capture that meets a spike
  // edge settles to either neighbour. It is given one whole frame to settle
  // before it is decoded, which is why a frame's count appears one frame late.

  localparam logic [GRAY_BITS-1:0] FULL_SCALE = GRAY_BITS'((1 << COUNT_BITS) - 1);

  logic [GRAY_BITS-1:0] captured_gray;
  logic [GRAY_BITS-1:0] captured_binary;
  logic [GRAY_BITS-1:0] previous_binary;
  logic [GRAY_BITS-1:0] difference;

  assign captured_binary = gray_to_binary(captured_gray);
  assign difference      = captured_binary - previous_binary;

  always_ff @(posedge frame or negedge rst_n) begin
    if (!rst_n) begin
      captured_gray   <= '0;
      previous_binary <= '0;
      count           <= '0;
      ovf             <= 1'b0;
    end else begin
      captured_gray   <= spike_gray;
      previous_binary <= captured_binary;
      if (difference > FULL_SCALE) begin
        count <= FULL_SCALE[COUNT_BITS-1:0];
        ovf   <= 1'b1;
      end else begin
        count <= difference[COUNT_BITS-1:0];
        ovf   <= 1'b0;
      end
    end
  end

endmodule
