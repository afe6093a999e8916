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
  // One line in the run folder: c0 c1 c2 c3 c4 mid shift, decimal.
  initial begin
    int file, found;
    bit in_range;
    int value [7];

    coef  = '0;
    mid   = '0;
    shift = '0;
    foreach (value[i]) value[i] = 0;

    file = $fopen("correction.txt", "r");
    if (file == 0) begin
      $display("nave_tally_cosim: no correction.txt, coefficients, mid and shift are 0");
    end else begin
      found = $fscanf(file, "%d %d %d %d %d %d %d", value[0], value[1], value[2],
                      value[3], value[4], value[5], value[6]);
      $fclose(file);
      if (found != 7) begin
        $display("nave_tally_cosim: correction.txt is not seven integers, coefficients, mid and shift are 0");
      end else begin
        $display("nave_tally_cosim: correction.txt c0 %0d c1 %0d c2 %0d c3 %0d c4 %0d mid %0d shift %0d",
                 value[0], value[1], value[2], value[3], value[4], value[5], value[6]);
        in_range = value[5] >= 0 && value[5] < 4096 && value[6] >= 0 && value[6] < 16;
        for (int i = 0; i < 5; i++) in_range = in_range && value[i] >= -2048 && value[i] < 2048;
        if (!in_range) begin
          $display("nave_tally_cosim: correction.txt is out of range, coefficients, mid and shift are 0");
        end else begin
          for (int i = 0; i < 5; i++) coef[12*i +: 12] = value[i][11:0];
          mid   = value[5][11:0];
          shift = value[6][3:0];
        end
      end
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
