// =============================================================================
// counter_cosim.sv                     counter with vector ports for d_cosim
// =============================================================================

`timescale 1ns / 1ps

// d_cosim keeps the port order only with one input and one output vector.
// A deck lists each vector's nodes MSB first: [rst_n frame spike] and
// [ovf count9 .. count0].
module counter_cosim (
    input  logic [2:0]  digital_in,
    output logic [10:0] digital_out
);

  counter counter (
      .spike (digital_in[0]),
      .frame (digital_in[1]),
      .rst_n (digital_in[2]),
      .count (digital_out[9:0]),
      .ovf   (digital_out[10])
  );

endmodule
