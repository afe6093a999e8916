// Samples the 22 tap counters on clk and sums their advances into raw. The
// counts are taken asynchronously, decoded from Gray on their way into the
// resolution register, differenced modulo 64 against the previous sample and
// summed over three registered stages. raw_valid is asserted only for a difference
// whose two sample edges both saw run high, which drops the period in which the
// ring starts.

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
  logic [21:0][5:0] advance;
  logic [7:0][7:0]  triple, next_triple;
  logic [2:0][9:0]  group;
  logic             run_sampled, run_resolved, run_previous;
  logic             triple_valid, group_valid;

  // Sample and resolution registers
  // The Gray decode sits in front of the resolution register to save a period of
  // latency. The flow holds it to half a period, which leaves the other half for a
  // metastable sample to resolve.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sampled      <= '0;
      resolved     <= '0;
      run_sampled  <= 1'b0;
      run_resolved <= 1'b0;
    end else begin
      sampled      <= counts;
      run_sampled  <= run;
      for (int k = 0; k < Taps; k++) resolved[k] <= gray_to_binary(sampled[k]);
      run_resolved <= run_sampled;
    end

  // Differences, summed three taps a group
  always_comb begin
    for (int k = 0; k < Taps; k++) advance[k] = resolved[k] - previous[k];
    for (int g = 0; g < 8; g++) begin
      next_triple[g] = '0;
      for (int k = 3 * g; k < 3 * g + 3 && k < Taps; k++) next_triple[g] += 8'(advance[k]);
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous     <= '0;
      run_previous <= 1'b0;
      triple       <= '0;
      triple_valid <= 1'b0;
    end else begin
      previous     <= resolved;
      run_previous <= run_resolved;
      triple       <= next_triple;
      triple_valid <= run_resolved & run_previous;
    end

  // Adder tree, then the raw register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      group       <= '0;
      group_valid <= 1'b0;
      raw         <= '0;
      raw_valid   <= 1'b0;
    end else begin
      group[0]    <= 10'(triple[0]) + 10'(triple[1]) + 10'(triple[2]);
      group[1]    <= 10'(triple[3]) + 10'(triple[4]) + 10'(triple[5]);
      group[2]    <= 10'(triple[6]) + 10'(triple[7]);
      group_valid <= triple_valid;
      raw         <= 11'(group[0]) + 11'(group[1]) + 11'(group[2]);
      raw_valid   <= group_valid;
    end

endmodule
