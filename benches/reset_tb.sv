// Unknown outputs of nave_tally_logic around resets, with the tap clocks running

`timescale 1ns / 1ps

module reset_tb;

  logic [10:0] ck;
  logic        clk;
  logic        rst_n;
  logic        en;
  logic        slow;
  logic [59:0] coef;
  logic [11:0] mid;
  logic [3:0]  shift;
  logic [10:0] raw;
  logic        raw_valid;
  logic [15:0] dout;
  logic        dout_valid;
  logic        run;

  int checks = 0;
  int unknown_outputs = 0;
  int valid_checks = 0;
  bit monitor = 1'b0;

  nave_tally_logic dut (.*);

  // Clocks
  // Every tap toggles at its own rate and phase (half periods 1.25 to 1.62 ns),
  // as a ring with unequal stages would, and never stops.
  initial begin
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  for (genvar k = 0; k < 11; k++) begin : ring
    initial begin
      ck[k] = 1'b0;
      #(0.13 + 0.29 * k);
      forever #(1.25 + 0.037 * k) ck[k] = ~ck[k];
    end
  end

  // Output check
  task automatic check(input string label);
    checks++;
    if (^raw === 1'bx)        report(label, "raw");
    if (^raw_valid === 1'bx)  report(label, "raw_valid");
    if (^dout === 1'bx)       report(label, "dout");
    if (^dout_valid === 1'bx) report(label, "dout_valid");
    if (^run === 1'bx)        report(label, "run");
    if (dout_valid === 1'b1) valid_checks++;
  endtask

  task automatic report(input string label, input string name);
    unknown_outputs++;
    $display("unknown %s %0t %s", name, $realtime, label);
  endtask

  always @(negedge clk)
    if (monitor) check("running");

  // One reset pulse
  // The pulse starts offset ns after a rising clk edge (0 is on the edge) and
  // lasts length ns, then the converter runs for the given periods.
  task automatic pulse(input string label, input realtime offset, input realtime length, input int periods);
    @(posedge clk);
    if (offset > 0) #(offset);
    rst_n = 1'b0;
    #0.5 check({label, "_asserted"});
    #(length - 0.5);
    rst_n = 1'b1;
    #0.01 check({label, "_released"});
    repeat (periods) @(posedge clk);
  endtask

  // Sequence
  initial begin
    en    = 1'b0;
    slow  = 1'b0;
    coef  = {-12'sd29, 12'sd37, -12'sd113, 12'sd212, 12'sd59};
    mid   = 12'd2100;
    shift = 4'd9;

    // reset at time zero
    rst_n = 1'b0;
    #1 check("time_zero");
    #22 rst_n = 1'b1;
    #0.01 check("first_release");
    monitor = 1'b1;

    // fast mode, running
    #17 en = 1'b1;
    repeat (30) @(posedge clk);
    pulse("fast_running_between_edges", 3.3, 17.4, 30);
    pulse("fast_running_on_edge_release_before_edge", 0, 29.95, 30);
    pulse("fast_running_short_pulse", 6.2, 0.6, 30);

    // fast mode, ring clocks on, en low
    en = 1'b0;
    repeat (5) @(posedge clk);
    pulse("fast_idle_release_after_edge", 4.1, 25.95, 10);
    en = 1'b1;
    repeat (30) @(posedge clk);

    // slow mode, running
    en = 1'b0;
    repeat (3) @(posedge clk);
    slow = 1'b1;
    #2.5 en = 1'b1;
    repeat (30) @(posedge clk);
    pulse("slow_running_release_on_edge", 7.7, 22.3, 30);
    @(posedge ck[4]);
    rst_n = 1'b0;
    #0.5 check("slow_running_on_tap_edge_asserted");
    #13.1 rst_n = 1'b1;
    #0.01 check("slow_running_on_tap_edge_released");
    repeat (30) @(posedge clk);

    // slow mode, en low and en rising just after the release
    en = 1'b0;
    repeat (5) @(posedge clk);
    pulse("slow_idle_between_edges", 1.9, 21.0, 0);
    #0.2 en = 1'b1;
    repeat (30) @(posedge clk);

    // reset together with en falling
    @(posedge clk);
    #4.4;
    rst_n = 1'b0;
    en    = 1'b0;
    #0.5 check("slow_en_falls_asserted");
    #20 rst_n = 1'b1;
    #0.01 check("slow_en_falls_released");
    #10 en = 1'b1;
    repeat (30) @(posedge clk);

    monitor = 1'b0;
    $display("done %0d %0d %0d", checks, unknown_outputs, valid_checks);
    $finish(0);
  end

endmodule
