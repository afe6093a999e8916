// Logic testbench around the core model, self-checking against edge counts kept in the bench

module logic_bench_tb;

  timeunit 1ns;
  timeprecision 1fs;

  localparam real Pi       = 3.14159265358979;
  localparam int  Counters = 22;
  localparam int  History  = 32;
  localparam int  Latency  = 27;
  localparam int  Cases    = 64;
  localparam real Skew     = 0.5;
  localparam real Slice    = 0.05;

  typedef enum int {
    RawCount, DoutCode, Valid, Run, FirstRaw, GrayStep, GrayWord, SkewRaw, SkewWindow, Kinds
  } kind_t;

  real         vin;
  logic        clk, rst_n, en, slow;
  logic [10:0] ck;
  logic [59:0] coef;
  logic [11:0] mid;
  logic [3:0]  shift;
  logic [10:0] raw, skewed_raw;
  logic        raw_valid, skewed_raw_valid;
  logic [15:0] dout;
  logic        dout_valid;
  logic        run;
  real         period, creep;
  int          log_file;

  // Model and logic
  nave_tally_core_model core (
    .vin,
    .run,
    .slow,
    .ck
  );

  nave_tally_logic dut (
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

  // Skewed counting path
  // The top stays as it is. Beside it we join the logic's own counter and raw
  // modules through a separate delay on every bit of every count, so that a sample
  // edge can catch some bits of a transition and miss others. Delays run from 20 to
  // 500 ps, below the shortest time between two counts of one counter while the
  // ring runs. Just after run falls the model can emit a tap pulse shorter than its
  // 20 ps step, so en never falls close before a sample edge.
  logic [21:0][5:0] counts, skewed;

  for (genvar c = 0; c < Counters; c++) begin : path
    nave_tally_counter #(.FALLING(c % 2 == 1)) counter (
      .tap   (ck[c / 2]),
      .rst_n,
      .count (counts[c])
    );

    for (genvar b = 0; b < 6; b++) begin : wire_delay
      localparam real Delay = 0.02 + 0.48 * ((7 * c + 13 * b) % 32) / 31.0;
      logic late;
      always @(counts[c][b]) late <= #(Delay) counts[c][b];
      assign skewed[c][b] = late;
    end
  end

  nave_tally_raw skewed_tally (
    .clk,
    .rst_n,
    .run,
    .counts    (skewed),
    .raw       (skewed_raw),
    .raw_valid (skewed_raw_valid)
  );

  // Edge counts since reset
  int unsigned edge_total [Counters];

  for (genvar k = 0; k < 11; k++) begin : tally
    int unsigned rising, falling;

    always @(posedge ck[k] or negedge rst_n)
      if (!rst_n) rising <= 0;
      else rising <= rising + 1;

    always @(negedge ck[k] or negedge rst_n)
      if (!rst_n) falling <= 0;
      else falling <= falling + 1;

    assign edge_total[2*k]     = rising;
    assign edge_total[2*k + 1] = falling;
  end

  // Word history of the unskewed counts
  logic [5:0] word_now [Counters], word_before [Counters];
  real        changed_at [Counters];

  for (genvar c = 0; c < Counters; c++) begin : history
    initial begin
      word_now[c]    = '0;
      word_before[c] = '0;
      changed_at[c]  = -1.0e9;
    end

    always @(counts[c]) begin
      word_before[c] = word_now[c];
      word_now[c]    = counts[c];
      changed_at[c]  = $realtime;
    end
  end

  // Sample edge history
  int unsigned seen_total  [History][Counters];
  logic [5:0]  seen_word   [History][Counters];
  logic [5:0]  seen_before [History][Counters];
  real         seen_change [History][Counters];
  int          seen_error  [History][Counters];
  real         seen_time   [History];
  bit          seen_run    [History];
  bit          seen_slow   [History];
  bit          seen_reset  [History];
  bit          seen_held   [History];
  bit          seen_expect [History];
  int          seen_raw    [History];
  int          seen_case   [History];
  int          seen_segment [History];
  int          seen_first  [History];

  int   edges;
  int   enable_edges;
  bit   reset_after_edge;
  int   case_index, segment_index, segment_first, segment_last;
  int   window_start, window_difference;
  int   window_error [Counters];
  bit   window_open;
  int   checks [Kinds][Cases];
  int   failures [Kinds][Cases];
  int   details [Kinds];
  int   beyond_width;
  int   in_flight;
  int   largest_advance;
  real  enable_time;
  int   enable_pending;
  string case_names [$];

  function automatic string kind_name(kind_t kind);
    case (kind)
      RawCount:   return "raw";
      DoutCode:   return "dout";
      Valid:      return "valid";
      Run:        return "run";
      FirstRaw:   return "latency";
      GrayStep:   return "gray_step";
      GrayWord:   return "gray_word";
      SkewRaw:    return "skew_raw";
      SkewWindow: return "skew_window";
      default:    return "unknown";
    endcase
  endfunction

  // A failed check is described only when it fails, to keep formatting out of the loop.
  function automatic bit check(kind_t kind, int case_id, bit good);
    checks[kind][case_id]++;
    if (!good) failures[kind][case_id]++;
    return good;
  endfunction

  function automatic void describe(kind_t kind, int case_id, string text);
    details[kind]++;
    if (details[kind] <= 20)
      $fdisplay(log_file, "detail %s %s %0.3f %s", kind_name(kind), case_names[case_id], $realtime, text);
  endfunction

  function automatic int slot(int edge_number);
    return edge_number % History;
  endfunction

  function automatic logic [5:0] decode(logic [5:0] gray);
    logic [5:0] binary;
    binary[5] = gray[5];
    for (int i = 4; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  // Signed distance modulo 64, -32 to 31
  function automatic int wrap(int value);
    int folded = ((value % 64) + 64) % 64;
    return folded >= 32 ? folded - 64 : folded;
  endfunction

  // Correction reference
  // The integer arithmetic of doc/design.md, section Correction, written out here
  // apart from the RTL and from scripts/fit.tcl.
  function automatic int correct(int code, bit slow_mode);
    longint scaled, difference, accumulator, result;
    longint coefficient [5];
    for (int i = 0; i < 5; i++) coefficient[i] = longint'($signed(coef[12*i +: 12]));
    scaled      = slow_mode ? longint'(code) : 4 * longint'(code);
    difference  = scaled - longint'(mid);
    accumulator = coefficient[4] * 32;
    for (int i = 3; i >= 0; i--) begin
      accumulator = ((accumulator * difference) >>> shift) + coefficient[i] * 32;
      if (accumulator > 8388607) accumulator = 8388607;
      if (accumulator < -8388608) accumulator = -8388608;
    end
    result = 16 * scaled + ((accumulator + 8) >>> 4);
    if (result < 0) result = 0;
    if (result > 65535) result = 65535;
    return int'(result);
  endfunction

  // Sample clock
  initial begin
    clk    = 1'b0;
    period = 10.0;
    creep  = 0.0;
    forever begin
      #((period + creep) / 2.0) clk = 1'b1;
      #((period + creep) / 2.0) clk = 1'b0;
    end
  end

  // Snapshot at every sample edge
  // Values are read before the edge's own updates, as the logic's registers see them.
  always @(posedge clk) begin
    automatic int s = slot(edges);
    for (int c = 0; c < Counters; c++) begin
      seen_total[s][c]  = edge_total[c];
      seen_word[s][c]   = word_now[c];
      seen_before[s][c] = word_before[c];
      seen_change[s][c] = changed_at[c];
    end
    seen_time[s]  = $realtime;
    seen_run[s]   = run;
    seen_slow[s]  = slow;
    seen_reset[s] = reset_after_edge || !rst_n;
    seen_held[s]  = !rst_n;
    seen_case[s]  = case_index;
    if (segment_index != segment_last) begin
      segment_first = edges;
      segment_last  = segment_index;
    end
    seen_segment[s] = segment_index;
    seen_first[s]   = segment_first;
    reset_after_edge = 1'b0;
    if (en && rst_n) enable_edges++;
    else enable_edges = 0;
    if (enable_pending >= 0) enable_pending++;
    edges++;
  end

  always @(negedge rst_n) begin
    reset_after_edge = 1'b1;
    enable_edges     = 0;
    enable_pending   = -1;
  end

  always @(negedge en) begin
    enable_edges   = 0;
    enable_pending = -1;
  end

  // run falls with en and rst_n
  always @(negedge en or negedge rst_n) begin
    #0.001;
    if (!check(Run, case_index, run == 1'b0))
      describe(Run, case_index, "run still high 1 ps after en or rst_n fell");
  end

  // Enable latency
  always @(posedge en or posedge rst_n)
    if (en && rst_n) begin
      enable_time    = $realtime;
      enable_pending = 0;
    end

  always @(posedge raw_valid)
    if (enable_pending >= 0) begin
      if (!check(FirstRaw, case_index, enable_pending == 8))
        describe(FirstRaw, case_index,
                 $sformatf("raw_valid rose at sample edge %0d after en", enable_pending));
      $fdisplay(log_file, "latency %s %0.4f %0d", case_names[case_index],
                ($realtime - enable_time) / (period + creep), enable_pending);
      enable_pending = -1;
    end

  // Checks in the middle of every period
  always @(negedge clk) if (edges > 0) check_edge(edges - 1);

  task automatic check_edge(int m);
    int  s, sum, advance, expected_dout, case_id, error_sum, telescoped;
    bit  cleared, expect_valid, expect_dout, fits, held;
    logic [5:0] word;

    s       = slot(m);
    case_id = seen_case[s];
    cleared = reset_after_edge || !rst_n;

    if (!check(Run, case_id, run == (!cleared && enable_edges >= 2)))
      describe(Run, case_id, $sformatf("run %0d after %0d enabled sample edges", run, enable_edges));

    // Gray sampling, per counter
    if (!cleared && !seen_held[s]) begin
      for (int c = 0; c < Counters; c++) begin
        word = skewed_tally.sampled[c];
        seen_error[s][c] = wrap(int'(decode(word)) - int'(seen_total[s][c]));
        if (seen_error[s][c] != 0) in_flight++;
        if (!check(GrayStep, case_id, seen_error[s][c] >= -1 && seen_error[s][c] <= 1))
          describe(GrayStep, case_id,
                   $sformatf("counter %0d sampled %0d edges from its count", c, seen_error[s][c]));
        held = word == seen_word[s][c]
               || (word == seen_before[s][c] && seen_time[s] - seen_change[s][c] <= Skew);
        if (!check(GrayWord, case_id, held))
          describe(GrayWord, case_id, $sformatf("counter %0d sampled %b, held %b and before it %b",
                                                c, word, seen_word[s][c], seen_before[s][c]));
      end
    end else begin
      for (int c = 0; c < Counters; c++) seen_error[s][c] = 0;
    end

    if (m < 5) return;

    // raw against the edge count
    expect_valid = !cleared && seen_run[slot(m-5)] && seen_run[slot(m-4)] && !seen_reset[slot(m-4)]
                   && !seen_reset[slot(m-3)] && !seen_reset[slot(m-2)] && !seen_reset[slot(m-1)] && !seen_reset[s];
    seen_expect[s] = expect_valid;
    seen_raw[s]    = int'(raw);
    case_id = seen_case[slot(m-4)];
    if (!check(Valid, case_id, raw_valid == expect_valid))
      describe(Valid, case_id, $sformatf("raw_valid %0d", raw_valid));
    if (!check(Valid, case_id, skewed_raw_valid == expect_valid))
      describe(Valid, case_id, $sformatf("raw_valid %0d on the skewed path", skewed_raw_valid));

    if (expect_valid) begin
      sum  = 0;
      fits = 1'b1;
      for (int c = 0; c < Counters; c++) begin
        advance = int'(seen_total[slot(m-4)][c]) - int'(seen_total[slot(m-5)][c]);
        if (advance > largest_advance) largest_advance = advance;
        if (advance >= 64) fits = 1'b0;
        sum += advance;
      end
      if (!fits || sum > 2047) begin
        beyond_width++;
      end else begin
        if (!check(RawCount, case_id, int'(raw) == sum))
          describe(RawCount, case_id, $sformatf("raw %0d, edges %0d", raw, sum));
        $fdisplay(log_file, "sample %0d %0d %0d", seen_segment[slot(m-4)],
                  m - 4 - seen_first[slot(m-4)], raw);

        // The skewed raw differs from the count only by the two samples' own errors.
        error_sum = 0;
        for (int c = 0; c < Counters; c++)
          error_sum += seen_error[slot(m-4)][c] - seen_error[slot(m-5)][c];
        if (!check(SkewRaw, case_id, int'(skewed_raw) == sum + error_sum))
          describe(SkewRaw, case_id, $sformatf("skewed raw %0d, edges %0d, sample errors %0d",
                                               skewed_raw, sum, error_sum));

        // Over a run of valid samples the errors telescope, so no edge is lost for good.
        if (!window_open) begin
          window_open       = 1'b1;
          window_start      = m - 5;
          window_difference = 0;
          for (int c = 0; c < Counters; c++) window_error[c] = seen_error[slot(m-5)][c];
        end
        window_difference += int'(skewed_raw) - sum;
        telescoped = 0;
        for (int c = 0; c < Counters; c++) telescoped += seen_error[slot(m-4)][c] - window_error[c];
        held = window_difference == telescoped && window_difference <= Counters
               && window_difference >= -Counters;
        if (!check(SkewWindow, case_id, held))
          describe(SkewWindow, case_id, $sformatf("skewed raw ahead of the count by %0d over %0d samples",
                                                  window_difference, m - 4 - window_start));
      end
    end else begin
      window_open = 1'b0;
    end

    // dout against the correction of raw, Latency periods later
    if (m < Latency + 5) return;
    expect_dout = !cleared && seen_expect[slot(m-Latency)];
    for (int n = m - Latency + 1; n < m; n++) if (seen_reset[slot(n)]) expect_dout = 1'b0;
    if (seen_reset[s]) expect_dout = 1'b0;
    case_id = seen_case[slot(m-Latency-4)];
    if (!check(Valid, case_id, dout_valid == expect_dout))
      describe(Valid, case_id, $sformatf("dout_valid %0d", dout_valid));
    if (expect_dout) begin
      expected_dout = correct(seen_raw[slot(m-Latency)], seen_slow[slot(m-Latency-4)]);
      if (!check(DoutCode, case_id, int'(dout) == expected_dout))
        describe(DoutCode, case_id, $sformatf("dout %0d for raw %0d, expected %0d", dout,
                                              seen_raw[slot(m-Latency)], expected_dout));
    end
  endtask

  function automatic void refuse(string line);
    $fatal(1, "logic bench: cannot read the sequence line '%s'", line);
  endfunction

  // Sequence
  // Commands are read from +sequence=FILE and run in order. Phases are fractions of
  // a period after the next rising clk edge. benches/logic_bench.tcl checks the
  // file's syntax first, because Verilator's $sscanf can read a word as the number 0.
  initial begin
    string path, line, command, name;
    int    file, found, periods, recover, level, values [7];
    real   value, amplitude, hertz, phase, length, start, stop;

    rst_n         = 1'b0;
    en            = 1'b0;
    slow          = 1'b0;
    vin           = 0.0;
    coef          = '0;
    mid           = '0;
    shift         = '0;
    edges         = 0;
    enable_pending = -1;
    segment_index = 0;
    segment_last  = -1;
    case_names.push_back("start");
    case_index = 0;

    if (!$value$plusargs("log=%s", path)) $fatal(1, "logic bench: no +log=FILE");
    log_file = $fopen(path, "w");
    if (log_file == 0) $fatal(1, "logic bench: cannot write %s", path);
    if (!$value$plusargs("sequence=%s", path)) $fatal(1, "logic bench: no +sequence=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "logic bench: cannot open %s", path);

    #(1.3 * period) rst_n = 1'b1;

    while ($fgets(line, file) > 0) begin
      found = $sscanf(line, "%s", command);
      if (found != 1 || command.substr(0, 0) == "#") continue;

      if (command == "case") begin
        if ($sscanf(line, "%s %s", command, name) != 2) refuse(line);
        if (case_names.size() >= Cases) $fatal(1, "logic bench: more than %0d cases", Cases);
        case_names.push_back(name);
        case_index = case_names.size() - 1;
        $fdisplay(log_file, "case %s", name);

      end else if (command == "correction") begin
        if ($sscanf(line, "%s %d %d %d %d %d %d %d", command, values[0], values[1], values[2],
                    values[3], values[4], values[5], values[6]) != 8)
          refuse(line);
        for (int i = 0; i < 5; i++) coef[12*i +: 12] = values[i][11:0];
        mid   = values[5][11:0];
        shift = values[6][3:0];

      end else if (command == "dc") begin
        if ($sscanf(line, "%s %f %d", command, value, periods) != 3) refuse(line);
        if ($sscanf(line, "%s %f %d %d", command, value, periods, recover) != 4) recover = -1;
        segment_index++;
        $fdisplay(log_file, "segment %0d %s %0d", segment_index, case_names[case_index], recover);
        vin = value;
        #(periods * period);

      end else if (command == "tone") begin
        if ($sscanf(line, "%s %f %f %f %d", command, value, amplitude, hertz, periods) != 5)
          refuse(line);
        segment_index++;
        $fdisplay(log_file, "segment %0d %s -1", segment_index, case_names[case_index]);
        start = $realtime;
        stop  = start + periods * period;
        while ($realtime < stop) begin
          vin = value + amplitude * $sin(2.0 * Pi * hertz * 1e-9 * ($realtime - start));
          #(Slice);
        end

      end else if (command == "creep") begin
        if ($sscanf(line, "%s %f", command, value) != 2) refuse(line);
        creep = value * 1e-3;

      end else if (command == "en") begin
        if ($sscanf(line, "%s %d %f", command, level, phase) != 3) refuse(line);
        if (level == 0 && (phase == 0.5 || phase > 0.85))
          $fatal(1, "logic bench: en must not fall at the checks or in the last 0.15 of a period");
        @(posedge clk);
        #(phase * period) en = level[0];

      end else if (command == "reset") begin
        if ($sscanf(line, "%s %f %f", command, phase, length) != 3) refuse(line);
        if (phase == 0.5 || phase + length == $floor(phase + length) + 0.5)
          $fatal(1, "logic bench: rst_n must not change at the checks, half a period after clk rises");
        @(posedge clk);
        #(phase * period) rst_n = 1'b0;
        #(length * period) rst_n = 1'b1;

      end else if (command == "slow") begin
        if ($sscanf(line, "%s %d %f", command, level, phase) != 3) refuse(line);
        @(posedge clk);
        #(phase * period) slow = level[0];
        period = slow ? 40.0 : 10.0;

      end else begin
        $fatal(1, "logic bench: unknown command %s in %s", command, path);
      end
    end
    $fclose(file);

    // Drain the pipeline
    #((Latency + 8) * period);

    // Summary
    for (int k = 0; k < Kinds; k++)
      for (int i = 0; i < case_names.size(); i++)
        if (checks[k][i] > 0)
          $fdisplay(log_file, "count %s %s %0d %0d", kind_name(kind_t'(k)), case_names[i],
                    checks[k][i], failures[k][i]);
    $fdisplay(log_file, "beyond_width %0d", beyond_width);
    $fdisplay(log_file, "in_flight %0d", in_flight);
    $fdisplay(log_file, "largest_advance %0d", largest_advance);
    $fdisplay(log_file, "end %0d", edges);
    $fclose(log_file);
    $finish;
  end

endmodule
