// Counts the edges of the 11 tap clocks, sums their advance over each clk period
// into raw and corrects it into dout. Every tap clocks a rising-edge and a
// falling-edge Gray counter, and the sampled counts cross into the clk domain.
// run releases the ring two clk edges after en rises and drops at once with en or rst_n.

module nave_tally_logic (
  input  logic [10:0] ck,
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        slow,
  input  logic [59:0] coef,
  input  logic [11:0] mid,
  input  logic [3:0]  shift,
  output logic [10:0] raw,
  output logic        raw_valid,
  output logic [15:0] dout,
  output logic        dout_valid,
  output logic        run
);

  logic [21:0][5:0] counts;
  logic             run_clear_n;
  logic             run_pending;
  logic             run_slow;

  // Tap counters
  for (genvar k = 0; k < 11; k++) begin : tap
    nave_tally_counter #(.FALLING(1'b0)) rising (
      .tap   (ck[k]),
      .rst_n,
      .count (counts[2*k])
    );

    nave_tally_counter #(.FALLING(1'b1)) falling (
      .tap   (ck[k]),
      .rst_n,
      .count (counts[2*k + 1])
    );
  end

  // Run synchroniser
  // en clears both flops asynchronously, so the ring stops as soon as en falls.
  assign run_clear_n = rst_n & en;

  always_ff @(posedge clk or negedge run_clear_n)
    if (!run_clear_n) begin
      run_pending <= 1'b0;
      run         <= 1'b0;
    end else begin
      run_pending <= 1'b1;
      run         <= run_pending;
    end

  // Mode of the run
  // slow may change as soon as en falls, while the last raws of the run are still
  // on their way, so the correction takes the mode captured as run rises.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) run_slow <= 1'b0;
    else if (run_pending && !run) run_slow <= slow;

  // Raw sum and correction
  nave_tally_raw tally (
    .clk,
    .rst_n,
    .run,
    .counts,
    .raw,
    .raw_valid
  );

  nave_tally_correction correction (
    .clk,
    .rst_n,
    .slow       (run_slow),
    .raw,
    .raw_valid,
    .coef,
    .mid,
    .shift,
    .dout,
    .dout_valid
  );

endmodule
