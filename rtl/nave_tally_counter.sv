// Six-bit Gray counter on one edge of a tap clock

module nave_tally_counter #(
  parameter bit FALLING = 1'b0
) (
  input  logic       tap,
  input  logic       rst_n,
  output logic [5:0] count
);

  import nave_tally_pkg::*;

  logic [5:0] next_count;

  // The state stays in Gray code and leaves straight from the flip-flops, so
  // a sample taken mid-transition sees at most one bit in flight.
  assign next_count = binary_to_gray(gray_to_binary(count) + 6'd1);

  if (FALLING) begin : falling_edge
    always_ff @(negedge tap or negedge rst_n)
      if (!rst_n) count <= '0;
      else count <= next_count;
  end else begin : rising_edge
    always_ff @(posedge tap or negedge rst_n)
      if (!rst_n) count <= '0;
      else count <= next_count;
  end

endmodule
