// Model testbench: the core model driving the logic RTL, with vin played from a
// stimulus file and raw and dout written once per sample period

module nave_tally_model_bench;

  timeunit 1ns;
  timeprecision 1fs;

  localparam real Pi = 3.14159265358979;

  real         vin;
  logic        clk, rst_n, en, slow;
  logic [10:0] ck;
  logic [10:0] raw;
  logic        raw_valid;
  logic [15:0] dout;
  logic        dout_valid;
  logic        run;
  logic [59:0] coef;
  logic [11:0] mid;
  logic [3:0]  shift;
  real         period;
  real         vin_step;
  int          samples;
  int          output_file;
  string       path;

  nave_tally_core_model core (
    .vin,
    .run,
    .slow,
    .ck
  );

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

  // Mode and correction
  // +correction=FILE holds c0 c1 c2 c3 c4 mid shift; without it every one is 0.
  initial begin
    int file, found;
    int value [7];

    if (!$value$plusargs("slow=%d", slow)) $fatal(1, "model bench: no +slow=0|1");
    period   = slow ? 40.0 : 10.0;
    vin_step = 0.05;
    coef     = '0;
    mid      = '0;
    shift    = '0;
    if ($value$plusargs("correction=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "model bench: cannot open %s", path);
      found = $fscanf(file, "%d %d %d %d %d %d %d", value[0], value[1], value[2], value[3],
                      value[4], value[5], value[6]);
      $fclose(file);
      if (found != 7) $fatal(1, "model bench: %s is not seven integers", path);
      for (int i = 0; i < 5; i++) coef[12*i +: 12] = value[i][11:0];
      mid   = value[5][11:0];
      shift = value[6][3:0];
    end
    if (!$value$plusargs("out=%s", path)) $fatal(1, "model bench: no +out=FILE");
    output_file = $fopen(path, "w");
    if (output_file == 0) $fatal(1, "model bench: cannot write %s", path);
  end

  // Sample clock, reset and enable
  // clk rises at half a period, as in the transistor fixture.
  initial begin
    clk   = 1'b0;
    rst_n = 1'b0;
    en    = 1'b0;
    #0.001;
    fork
      forever begin
        #(period / 2.0) clk = 1'b1;
        #(period / 2.0) clk = 1'b0;
      end
      begin
        #(period) rst_n = 1'b1;
        #(period) en = 1'b1;
      end
    join_none
  end

  // Codes in the middle of each period
  always @(negedge clk) begin
    $fwrite(output_file, "%0d %0d %0d %0d %.6f\n", raw, raw_valid, dout, dout_valid, vin);
    samples++;
  end

  // Stimulus
  // Lines of "dc VIN PERIODS", "tone OFFSET AMPLITUDE HERTZ PERIODS" or "twotone OFFSET
  // AMPLITUDE HERTZ HERTZ PERIODS" (amplitude of each tone), played in order from time
  // zero; a tone's phase starts at its segment.
  initial begin
    string kind;
    int    file, found, periods;
    real   level, amplitude, hertz, second, start, stop;

    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "model bench: no +stimulus=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model bench: cannot open %s", path);
    vin = 0.0;
    #0;
    while (!$feof(file)) begin
      found = $fscanf(file, "%s", kind);
      if (found != 1) break;
      if (kind == "dc") begin
        found = $fscanf(file, "%f %d", level, periods);
        if (found != 2) $fatal(1, "model bench: cannot read a dc line of %s", path);
        vin = level;
        #(periods * period);
      end else if (kind == "tone") begin
        found = $fscanf(file, "%f %f %f %d", level, amplitude, hertz, periods);
        if (found != 4) $fatal(1, "model bench: cannot read a tone line of %s", path);
        start     = $realtime;
        stop      = start + periods * period;
        while ($realtime < stop) begin
          vin = level + amplitude * $sin(2.0 * Pi * hertz * 1e-9 * ($realtime - start));
          #(vin_step);
        end
      end else if (kind == "twotone") begin
        found = $fscanf(file, "%f %f %f %f %d", level, amplitude, hertz, second, periods);
        if (found != 5) $fatal(1, "model bench: cannot read a twotone line of %s", path);
        start     = $realtime;
        stop      = start + periods * period;
        while ($realtime < stop) begin
          vin = level + amplitude * ($sin(2.0 * Pi * hertz * 1e-9 * ($realtime - start))
                                     + $sin(2.0 * Pi * second * 1e-9 * ($realtime - start)));
          #(vin_step);
        end
      end else begin
        $fatal(1, "model bench: unknown stimulus %s in %s", kind, path);
      end
    end
    $fclose(file);
    $fclose(output_file);
    $finish;
  end

endmodule
