// One Horner multiply-add over six clk periods. The difference is cut into
// two-bit slices whose products are taken alone and then summed in pairs, in
// fours and in full. The full product is scaled by 2^-shift, and the coefficient
// is added and the result saturated in the last two periods. Each period holds
// one adder at most, which is what ss_n40C_1v60 allows at 100 MS/s.

module nave_tally_horner_step (
  input  logic               clk,
  input  logic               rst_n,
  input  logic signed [23:0] accumulator_in,
  input  logic signed [13:0] difference_in,
  input  logic               valid_in,
  input  logic signed [11:0] coefficient,
  input  logic [3:0]         shift,
  output logic signed [23:0] accumulator_out,
  output logic signed [13:0] difference_out,
  output logic               valid_out
);

  localparam int Stages = 6;
  localparam logic signed [23:0] Largest  = 24'sh7fffff;
  localparam logic signed [23:0] Smallest = -24'sh800000;

  logic signed [26:0] slice_product [7];
  logic signed [28:0] nibble_product [4];
  logic signed [32:0] pair_sum [2];
  logic signed [39:0] product, scaled;
  logic signed [25:0] sum;
  logic               beyond, beyond_sign;
  logic signed [13:0] difference [Stages];
  logic               valid [Stages];

  // Slice products
  // Slices 0 to 5 are unsigned bit pairs of the difference, slice 6 its signed top pair.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < 7; k++) slice_product[k] <= '0;
    end else begin
      for (int k = 0; k < 6; k++)
        slice_product[k] <= 27'(accumulator_in) * $signed({1'b0, difference_in[2*k +: 2]});
      slice_product[6] <= 27'(accumulator_in) * $signed(difference_in[13:12]);
    end

  // Nibble products, then pair sums
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < 4; k++) nibble_product[k] <= '0;
      pair_sum[0] <= '0;
      pair_sum[1] <= '0;
    end else begin
      for (int k = 0; k < 3; k++)
        nibble_product[k] <= 29'(slice_product[2*k]) + (29'(slice_product[2*k + 1]) <<< 2);
      nibble_product[3] <= 29'(slice_product[6]);
      pair_sum[0] <= 33'(nibble_product[0]) + (33'(nibble_product[1]) <<< 4);
      pair_sum[1] <= 33'(nibble_product[2]) + (33'(nibble_product[3]) <<< 4);
    end

  // Full product, scaled
  assign product = 40'(pair_sum[0]) + (40'(pair_sum[1]) <<< 8);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) scaled <= '0;
    else scaled <= product >>> shift;

  // Add, then saturate
  // The coefficient term stays below 2^16, so a scaled product outside 25 bits
  // saturates on its own sign and only the low 25 bits need the adder.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sum         <= '0;
      beyond      <= 1'b0;
      beyond_sign <= 1'b0;
    end else begin
      sum         <= 26'($signed(scaled[24:0])) + (26'(coefficient) <<< 5);
      beyond      <= scaled[39:24] != {16{scaled[39]}};
      beyond_sign <= scaled[39];
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) accumulator_out <= '0;
    else if (beyond) accumulator_out <= beyond_sign ? Smallest : Largest;
    else if (sum[25:23] != {3{sum[25]}}) accumulator_out <= sum[25] ? Smallest : Largest;
    else accumulator_out <= sum[23:0];

  // Difference and valid alongside
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < Stages; k++) begin
        difference[k] <= '0;
        valid[k]      <= 1'b0;
      end
    end else begin
      difference[0] <= difference_in;
      valid[0]      <= valid_in;
      for (int k = 1; k < Stages; k++) begin
        difference[k] <= difference[k - 1];
        valid[k]      <= valid[k - 1];
      end
    end

  assign difference_out = difference[Stages - 1];
  assign valid_out      = valid[Stages - 1];

endmodule
