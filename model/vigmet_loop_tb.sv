// Runs the loop model from EN with the band search, or with a code and LOOP_EN given.
`timescale 1ns/1fs

module vigmet_loop_tb;

  localparam real REF_HALF = 1000.0 / 24.0 / 2.0;   // ns, 24 MHz REF_CLK
  localparam real VINT_SAMPLE = 50.0;                // ns

  logic       en, ref_clk, f, ready;
  logic [5:0] coarse, coarse_search, coarse_fixed;
  logic       loop_en, loop_en_search, loop_en_late, loop_en_fixed;
  logic       use_search;

  search band_search (
    .ref_clk (ref_clk),
    .en      (en),
    .f       (f),
    .coarse  (coarse_search),
    .loop_en (loop_en_search),
    .ready   (ready)
  );

  vigmet_loop loop (
    .en      (en),
    .coarse  (coarse),
    .loop_en (loop_en),
    .f       (f)
  );

  assign coarse  = use_search ? coarse_search : coarse_fixed;
  assign loop_en = use_search ? loop_en_late : loop_en_fixed;

  // RUN SETTINGS
  real    en_at, stop_at, release_delay, loop_en_at, en_off_at, en_on_at, step_at;
  int     code;
  string  record_file, step_file;
  integer record;

  initial begin
    if (!$value$plusargs("record=%s", record_file)) $fatal(1, "tb: no +record=FILE");
    if (!$value$plusargs("stop_us=%f", stop_at)) $fatal(1, "tb: no +stop_us");
    if (!$value$plusargs("en_us=%f", en_at)) en_at = 1.0;
    if (!$value$plusargs("release_ns=%f", release_delay)) release_delay = 0.0;
    if (!$value$plusargs("en_off_us=%f", en_off_at)) en_off_at = -1.0;
    if (!$value$plusargs("en_on_us=%f", en_on_at)) en_on_at = -1.0;
    if (!$value$plusargs("step_us=%f", step_at)) step_at = -1.0;
    if (step_at >= 0.0 && !$value$plusargs("step_params=%s", step_file))
      $fatal(1, "tb: +step_us without +step_params");

    use_search = 1'b1;
    coarse_fixed = 6'd0;
    loop_en_fixed = 1'b0;
    loop_en_at = -1.0;
    if ($value$plusargs("code=%d", code)) begin
      use_search = 1'b0;
      coarse_fixed = 6'(code);
      if (!$value$plusargs("loop_en_us=%f", loop_en_at)) $fatal(1, "tb: +code without +loop_en_us");
    end

    record = $fopen(record_file, "w");
    if (record == 0) $fatal(1, "tb: cannot write %s", record_file);
    $fdisplay(record, "# time_ns kind value");
  end

  // CLOCK AND ENABLE
  initial begin
    ref_clk = 1'b0;
    forever #(REF_HALF) ref_clk = !ref_clk;
  end

  initial begin
    en = 1'b0;
    #(en_at * 1000.0) en = 1'b1;
    if (en_off_at > en_at) begin
      #((en_off_at - en_at) * 1000.0) en = 1'b0;
      #((en_on_at - en_off_at) * 1000.0) en = 1'b1;
    end
  end

  initial begin
    if (loop_en_at >= 0.0) #(loop_en_at * 1000.0) loop_en_fixed = 1'b1;
  end

  // LOOP_EN is held back on the logic side to set its phase against the drive.
  initial loop_en_late = 1'b0;
  always @(loop_en_search)
    if (loop_en_search) loop_en_late <= #(release_delay) 1'b1;
    else                loop_en_late <= 1'b0;

  initial begin
    if (step_at >= 0.0) begin
      #(step_at * 1000.0);
      loop.parameter_file = step_file;
      loop.change_parameters();
      $fdisplay(record, "%.4f step 1", $realtime);
    end
  end

  // RECORD
  always @(posedge f) $fdisplay(record, "%.4f f %.6f", $realtime, loop.vint);
  always @(negedge loop.up or negedge loop.dn) $fdisplay(record, "%.4f v %.6f", $realtime, loop.vint);

  // VINT also moves while the ring is stopped, when no edge samples it.
  initial forever begin
    #(VINT_SAMPLE);
    if (en) $fdisplay(record, "%.4f v %.6f", $realtime, loop.vint);
  end

  always @(en) $fdisplay(record, "%.4f en %0d", $realtime, en);
  always @(loop_en)
    if (loop_en === 1'b1) $fdisplay(record, "%.4f loop_en 1 %0d", $realtime, coarse);
    else                  $fdisplay(record, "%.4f loop_en 0 -1", $realtime);

  initial begin
    #(stop_at * 1000.0);
    $fdisplay(record, "%.4f end %.6f", $realtime, loop.vint);
    $fclose(record);
    $finish;
  end

endmodule
