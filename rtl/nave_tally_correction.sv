// Adds a degree-4 correction to raw, evaluated by Horner's rule in integers with
// two registers per multiply-add, so dout leaves 10 clk periods after raw.
// With r = raw in slow mode or 4 raw in fast mode and d = r - mid, a 24-bit accumulator
// starts at c4 * 32, and c3, c2, c1 and c0 in turn give
// acc = sat(floor(acc * d / 2^shift) + c * 32), where sat clamps to -2^23 .. 2^23 - 1.
// Then dout = clamp(16 r + floor((acc + 8) / 16), 0, 65535), in units of r with 4
// fraction bits, because the coefficients carry 3 fraction bits and the accumulator 8.

module nave_tally_correction (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        slow,
  input  logic [10:0] raw,
  input  logic        raw_valid,
  input  logic [59:0] coef,
  input  logic [11:0] mid,
  input  logic [3:0]  shift,
  output logic [15:0] dout,
  output logic        dout_valid
);

  localparam int Steps = 4;

  logic [12:0]        scaled;
  logic signed [23:0] accumulator [Steps + 1];
  logic signed [13:0] difference  [Steps + 1];
  logic               valid       [Steps + 1];
  logic signed [24:0] rounded;
  logic signed [25:0] corrected;

  // Input register
  assign scaled = slow ? {2'b00, raw} : {raw, 2'b00};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      difference[0] <= '0;
      valid[0]      <= 1'b0;
    end else begin
      difference[0] <= $signed({1'b0, scaled}) - $signed({2'b00, mid});
      valid[0]      <= raw_valid;
    end

  assign accumulator[0] = 24'($signed(coef[59:48])) <<< 5;

  // Horner steps, c3 down to c0
  for (genvar s = 0; s < Steps; s++) begin : step
    nave_tally_horner_step horner (
      .clk,
      .rst_n,
      .accumulator_in  (accumulator[s]),
      .difference_in   (difference[s]),
      .valid_in        (valid[s]),
      .coefficient     ($signed(coef[12*(Steps-1-s) +: 12])),
      .shift,
      .accumulator_out (accumulator[s + 1]),
      .difference_out  (difference[s + 1]),
      .valid_out       (valid[s + 1])
    );
  end

  // Output register
  assign rounded   = (25'(accumulator[Steps]) + 25'sd8) >>> 4;
  assign corrected = ((26'($signed({2'b00, mid})) + 26'(difference[Steps])) <<< 4) + 26'(rounded);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dout       <= '0;
      dout_valid <= 1'b0;
    end else begin
      if (corrected < 0) dout <= '0;
      else if (corrected > 26'sd65535) dout <= 16'hffff;
      else dout <= corrected[15:0];
      dout_valid <= valid[Steps];
    end

endmodule
