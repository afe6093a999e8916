// Six-bit Gray counter on one edge of a tap clock. Bit 0 toggles on every
// even count. On an odd count the bit above the lowest set bit toggles, which
// is bit 1 when bit 0 is set. The choice for the next edge is registered one
// edge ahead, so every flip-flop sees at most one gate and an XOR in front of
// it and the counter keeps up with the ring's shortest period at ss.

module nave_tally_counter #(
  parameter bit FALLING = 1'b0
) (
  input  logic       tap,
  input  logic       rst_n,
  output logic [5:0] count
);

  logic       odd;
  logic       step_one;
  logic       step_high;
  logic [5:2] lowest;
  logic [5:0] next_count;
  logic [5:2] next_lowest;

  // Lowest set bit of count[5:1], ahead of the odd count that uses it
  // Bits 5 to 1 change only on odd counts, so the value registered on an even
  // count is still right on the odd count that follows.
  assign next_lowest[2] = count[1];
  assign next_lowest[3] = ~count[1] & count[2];
  assign next_lowest[4] = ~count[1] & ~count[2] & count[3];
  assign next_lowest[5] = ~count[1] & ~count[2] & ~count[3] & (count[4] | count[5]);

  // Toggles
  assign next_count[0]   = count[0] ^ ~odd;
  assign next_count[1]   = count[1] ^ step_one;
  assign next_count[5:2] = count[5:2] ^ ({4{step_high}} & lowest);

  // The state leaves straight from the flip-flops, so a sample taken
  // mid-transition sees at most one bit in flight.
  if (FALLING) begin : falling_edge
    always_ff @(negedge tap or negedge rst_n)
      if (!rst_n) begin
        count     <= '0;
        odd       <= 1'b0;
        step_one  <= 1'b0;
        step_high <= 1'b0;
        lowest    <= '0;
      end else begin
        count     <= next_count;
        odd       <= ~odd;
        step_one  <= ~odd & ~count[0];
        step_high <= ~odd & count[0];
        lowest    <= next_lowest;
      end
  end else begin : rising_edge
    always_ff @(posedge tap or negedge rst_n)
      if (!rst_n) begin
        count     <= '0;
        odd       <= 1'b0;
        step_one  <= 1'b0;
        step_high <= 1'b0;
        lowest    <= '0;
      end else begin
        count     <= next_count;
        odd       <= ~odd;
        step_one  <= ~odd & ~count[0];
        step_high <= ~odd & count[0];
        lowest    <= next_lowest;
      end
  end

endmodule
