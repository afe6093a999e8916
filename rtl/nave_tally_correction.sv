// Adds a degree-4 correction to raw, evaluated by Horner's rule in integers with
// six registers per multiply-add, so dout leaves 27 clk periods after raw.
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
  logic signed [20:0] rounded;
  logic [13:0]        base;
  logic               base_valid;
  logic signed [25:0] corrected;

  // Settings register
  // coef, mid and shift are held while the converter runs. They are registered
  // here, so no path through the multipliers starts at a pin.
  logic [59:0] coef_held;
  logic [11:0] mid_held;
  logic [3:0]  shift_held;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      coef_held  <= '0;
      mid_held   <= '0;
      shift_held <= '0;
    end else begin
      coef_held  <= coef;
      mid_held   <= mid;
      shift_held <= shift;
    end

  // Input register
  assign scaled = slow ? {2'b00, raw} : {raw, 2'b00};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      difference[0] <= '0;
      valid[0]      <= 1'b0;
    end else begin
      difference[0] <= $signed({1'b0, scaled}) - $signed({2'b00, mid_held});
      valid[0]      <= raw_valid;
    end

  assign accumulator[0] = 24'($signed(coef_held[59:48])) <<< 5;

  // Horner steps, c3 down to c0
  for (genvar s = 0; s < Steps; s++) begin : step
    nave_tally_horner_step horner (
      .clk,
      .rst_n,
      .accumulator_in  (accumulator[s]),
      .difference_in   (difference[s]),
      .valid_in        (valid[s]),
      .coefficient     ($signed(coef_held[12*(Steps-1-s) +: 12])),
      .shift           (shift_held),
      .accumulator_out (accumulator[s + 1]),
      .difference_out  (difference[s + 1]),
      .valid_out       (valid[s + 1])
    );
  end

  // Rounding, then the output register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rounded    <= '0;
      base       <= '0;
      base_valid <= 1'b0;
    end else begin
      rounded    <= 21'((25'(accumulator[Steps]) + 25'sd8) >>> 4);
      base       <= 14'($signed({2'b00, mid_held}) + difference[Steps]);
      base_valid <= valid[Steps];
    end

  assign corrected = (26'(base) <<< 4) + 26'(rounded);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dout       <= '0;
      dout_valid <= 1'b0;
    end else begin
      if (corrected < 0) dout <= '0;
      else if (corrected > 26'sd65535) dout <= 16'hffff;
      else dout <= corrected[15:0];
      dout_valid <= base_valid;
    end

endmodule
