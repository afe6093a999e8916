// Samples the 22 tap counters on clk and sums their advances into raw. The
// counts are taken asynchronously, held one full period to resolve, decoded
// from Gray, and differenced modulo 64 against the previous sample before a
// balanced adder tree. raw_valid is asserted only for a difference whose two
// sample edges both saw run high, which drops the period in which the ring starts.

module nave_tally_raw (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,
  input  logic [21:0][5:0] counts,
  output logic [10:0]      raw,
  output logic             raw_valid
);

  import nave_tally_pkg::*;

  localparam int Taps = 22;

  logic [21:0][5:0] sampled, resolved, previous;
  logic [21:0][5:0] current, advance;
  logic             run_sampled, run_resolved, run_previous;
  logic [10:0]      sum;

  // Sample and resolution registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sampled      <= '0;
      resolved     <= '0;
      run_sampled  <= 1'b0;
      run_resolved <= 1'b0;
    end else begin
      sampled      <= counts;
      resolved     <= sampled;
      run_sampled  <= run;
      run_resolved <= run_sampled;
    end

  // Decode and difference
  always_comb
    for (int k = 0; k < Taps; k++) begin
      current[k] = gray_to_binary(resolved[k]);
      advance[k] = current[k] - previous[k];
    end

  // Adder tree
  always_comb begin
    logic [10:0] node [1:2*Taps-1];
    for (int k = 0; k < Taps; k++) node[Taps + k] = {5'd0, advance[k]};
    for (int n = Taps - 1; n >= 1; n--) node[n] = node[2*n] + node[2*n + 1];
    sum = node[1];
  end

  // Raw register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous     <= '0;
      run_previous <= 1'b0;
      raw          <= '0;
      raw_valid    <= 1'b0;
    end else begin
      previous     <= current;
      run_previous <= run_resolved;
      raw          <= sum;
      raw_valid    <= run_resolved & run_previous;
    end

endmodule
