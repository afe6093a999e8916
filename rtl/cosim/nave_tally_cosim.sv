// Simulation wrapper of nave_tally_logic for ngspice d_cosim

module nave_tally_cosim (
  input  logic [14:0] inputs,
  output logic [29:0] outputs
);

  logic [10:0] ck;
  logic        clk, rst_n, en, slow;
  logic [10:0] raw;
  logic        raw_valid;
  logic [15:0] dout;
  logic        dout_valid;
  logic        run;
  logic [59:0] coef;
  logic [11:0] mid;
  logic [3:0]  shift;

  // Pin vectors
  // The vlnggen shim builds bits with a 32-bit int shift and cannot read
  // ports wider than 64 bits, so each vector stays within 31 bits and the
  // coefficients come from a file instead of pins.
  assign {ck, clk, rst_n, en, slow} = inputs;
  assign outputs = {raw, raw_valid, dout, dout_valid, run};

  // Correction settings
  // correction.hex in the run folder holds c0 c1 c2 c3 c4 mid shift, one 16-bit hex
  // word a line. It is read with $readmemh, because a file opened with $fopen made
  // ngspice abort with a double free at the start of the transient in the d_cosim
  // shim, even without $fclose. Without the file every setting stays 0.
  initial begin
    logic [15:0] words [7];
    bit in_range;

    foreach (words[i]) words[i] = '0;
    $readmemh("correction.hex", words);
    in_range = words[5][15:12] == 4'h0 && words[6][15:4] == 12'h000;
    for (int i = 0; i < 5; i++) in_range = in_range && words[i][15:11] inside {5'h00, 5'h1f};
    coef  = '0;
    mid   = '0;
    shift = '0;
    if (!in_range) begin
      $display("nave_tally_cosim: correction.hex is out of range, coefficients, mid and shift are 0");
    end else begin
      for (int i = 0; i < 5; i++) coef[12*i +: 12] = words[i][11:0];
      mid   = words[5][11:0];
      shift = words[6][3:0];
      $display("nave_tally_cosim: correction c0 %0d c1 %0d c2 %0d c3 %0d c4 %0d mid %0d shift %0d",
               $signed(coef[11:0]), $signed(coef[23:12]), $signed(coef[35:24]),
               $signed(coef[47:36]), $signed(coef[59:48]), mid, shift);
    end
  end

  nave_tally_logic logic_core (
    .ck,
    .clk,
    .rst_n,
    .en,
    .slow,
    .coef,
    .mid,
    .shift,
    .raw,
    .raw_valid,
    .dout,
    .dout_valid,
    .run
  );

endmodule
