// One Horner multiply-add over two clk periods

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

  localparam logic signed [39:0] Largest  = 40'sd8388607;
  localparam logic signed [39:0] Smallest = -40'sd8388608;

  logic signed [31:0] low_product;
  logic signed [30:0] high_product;
  logic signed [13:0] difference;
  logic               valid;
  logic signed [39:0] product, sum;

  // Split multiply
  // The product is taken in two halves of the difference so that each
  // period holds about half of the multiply-add at ss_n40C_1v60.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      low_product  <= '0;
      high_product <= '0;
      difference   <= '0;
      valid        <= 1'b0;
    end else begin
      low_product  <= 32'(accumulator_in) * $signed({1'b0, difference_in[6:0]});
      high_product <= 31'(accumulator_in) * $signed(difference_in[13:7]);
      difference   <= difference_in;
      valid        <= valid_in;
    end

  // Combine, scale and add
  assign product = (40'(high_product) <<< 7) + 40'(low_product);
  assign sum     = (product >>> shift) + (40'(coefficient) <<< 5);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      accumulator_out <= '0;
      difference_out  <= '0;
      valid_out       <= 1'b0;
    end else begin
      if (sum > Largest) accumulator_out <= Largest[23:0];
      else if (sum < Smallest) accumulator_out <= Smallest[23:0];
      else accumulator_out <= sum[23:0];
      difference_out <= difference;
      valid_out      <= valid;
    end

endmodule
