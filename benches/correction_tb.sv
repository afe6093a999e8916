// Every raw code through nave_tally_correction, one settings line at a time

module correction_tb;

  localparam int Codes = 2048;
  localparam int Drain = 31;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        slow = 1'b0;
  logic [10:0] raw = '0;
  logic        raw_valid = 1'b0;
  logic [59:0] coef = '0;
  logic [11:0] mid = '0;
  logic [3:0]  shift = '0;
  logic [15:0] dout;
  logic        dout_valid;

  int edges = 0;
  int log_file;

  nave_tally_correction dut (.*);

  always #5 clk = ~clk;

  always @(posedge clk) edges = edges + 1;

  // Output monitor
  // Outputs are read at the falling edge, so a line's edge count is that of
  // the rising edge that launched it.
  always @(negedge clk)
    if (rst_n && dout_valid) $fdisplay(log_file, "o %0d %0d", edges, dout);

  // Stimulus
  // Inputs change at the falling edge, as if launched by the rising edge
  // before it. coef, mid, shift and slow feed every stage directly, so they
  // change only after the pipeline has drained.
  initial begin
    string settings_path, log_path;
    int settings, found, line;
    int mode, c0, c1, c2, c3, c4, middle, scale;

    if (!$value$plusargs("settings=%s", settings_path) || !$value$plusargs("log=%s", log_path)) begin
      $display("correction_tb: give +settings=FILE and +log=FILE");
      $finish;
    end
    settings = $fopen(settings_path, "r");
    log_file = $fopen(log_path, "w");
    if (settings == 0 || log_file == 0) begin
      $display("correction_tb: cannot open %s or %s", settings_path, log_path);
      $finish;
    end

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    line = 0;
    while (!$feof(settings)) begin
      found = $fscanf(settings, "%d %d %d %d %d %d %d %d\n", mode, c0, c1, c2, c3, c4, middle, scale);
      if (found != 8) break;
      slow  = mode[0];
      coef  = {c4[11:0], c3[11:0], c2[11:0], c1[11:0], c0[11:0]};
      mid   = middle[11:0];
      shift = scale[3:0];
      @(negedge clk);

      // one code a period, with bubbles
      // An idle period with a stray raw value follows every seventh code, so
      // dout_valid must follow raw_valid and not the clock.
      for (int code = 0; code < Codes; code++) begin
        raw       = code[10:0];
        raw_valid = 1'b1;
        $fdisplay(log_file, "i %0d %0d %0d", edges, line, code);
        @(negedge clk);
        if (code % 7 == 3) begin
          raw       = 11'(Codes - 1 - code);
          raw_valid = 1'b0;
          @(negedge clk);
        end
      end
      raw_valid = 1'b0;
      repeat (Drain) @(negedge clk);
      line++;
    end

    $fdisplay(log_file, "end %0d %0d", edges, line);
    $fclose(log_file);
    $fclose(settings);
    $finish;
  end

endmodule
