// Self-checking testbench of the band search against a behavioural CCO.
`timescale 1ns/1ps

module search_tb;

  localparam real REF_PERIOD = 1000.0 / 24.0;  // ns
  localparam int  TARGET = 23;
  localparam int  GATE = 8;                     // f periods in one count
  localparam int  START_WAIT = 72;
  localparam int  N0 = 32;                      // CCO current offset in code steps
  localparam real F_TARGET = 8.2e6;             // Hz, typical lock, 23.4 counts

  logic       ref_clk = 1'b0;
  logic       en = 1'b0;
  logic       f = 1'b0;
  logic [5:0] coarse;
  logic       loop_en;
  logic       ready;

  search dut (.ref_clk, .en, .f, .coarse, .loop_en, .ready);

  // CLOCKS
  bit  ref_running = 1'b1;
  bit  cco_running = 1'b1;
  real cco_gain = F_TARGET / (N0 + 37);  // Hz per code step

  always begin
    #(REF_PERIOD / 2.0);
    if (ref_running) ref_clk = ~ref_clk;
  end

  // The CCO half period follows the code with no lag, and its phase is
  // unrelated to ref_clk.
  initial begin
    #3.217;
    forever begin
      if (cco_running && known({2'b00, coarse})) begin
        #(0.5e9 / (cco_gain * (N0 + coarse)));
        f = ~f;
      end else begin
        f = 1'b0;
        #7.0;
      end
    end
  end

  // RESULTS
  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok, input string detail = "");
    if (ok) begin
      passed++;
      $display("PASS %s %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  // UNKNOWN AND RESET MONITOR
  // Icarus 13 returns true from $isunknown on a fully known concatenation, so a
  // reduction XOR is used instead.
  function automatic bit known(input logic [7:0] value);
    return (^value) !== 1'bx;
  endfunction

  int  unknown_outputs = 0;
  int  nonzero_in_reset = 0;
  real en_rise_time = 0.0;

  always @(coarse or loop_en or ready or posedge ref_clk or negedge ref_clk or en) begin
    #0.001;
    if ($time > 0) begin
      if (!known({coarse, loop_en, ready})) unknown_outputs++;
      if (!en && {coarse, loop_en, ready} !== '0) nonzero_in_reset++;
    end
  end

  // TRIAL AND READY COUNTERS
  int         trial_rises = 0;
  logic [5:0] coarse_last = '0;

  always @(coarse) begin
    for (int i = 0; i < 6; i++)
      if (coarse[i] === 1'b1 && coarse_last[i] !== 1'b1) trial_rises++;
    coarse_last = coarse;
  end

  int ref_since_loop_en = 0;
  real landing_low = 100.0;
  real landing_high = -100.0;

  always @(posedge ref_clk)
    if (loop_en === 1'b1 && ready !== 1'b1) ref_since_loop_en++;

  // SEARCH CASE
  task automatic enable_fresh();
    en = 1'b0;
    #500;
    trial_rises = 0;
    ref_since_loop_en = 0;
    en = 1'b1;
    en_rise_time = $realtime;
  endtask

  task automatic search_case(input string name, input int ideal, input real between = 0.0);
    real t_loop_en;
    real landing;
    real step;
    int  tolerance;
    int  error;
    bit  done;

    cco_gain = F_TARGET / (N0 + ideal + between);
    enable_fresh();

    fork : wait_loop
      begin wait (loop_en === 1'b1); done = 1'b1; end
      begin #60000; done = 1'b0; end
    join_any
    disable wait_loop;
    t_loop_en = $realtime - en_rise_time;
    check({name, "_loop_en"}, done, $sformatf("after %0.2f us", t_loop_en / 1000.0));
    if (!done) return;

    // One code step, plus the code span of 1.5 counts at the target.
    // Beyond the band the search must end on the band edge itself.
    tolerance = 1 + $ceil(1.5 * (N0 + ideal) / TARGET);
    if (ideal < 0 || ideal > 63) tolerance = 0;
    error = int'(coarse) - (ideal < 0 ? 0 : ideal > 63 ? 63 : ideal);
    check({name, "_code"}, error <= tolerance && error >= -tolerance,
          $sformatf("code %0d, ideal %0d, tolerance %0d", coarse, ideal, tolerance));
    check({name, "_six_steps"}, trial_rises == 6, $sformatf("%0d trial bits", trial_rises));

    // Landing against the typical lock. One count is 4.3 %, so the count alone
    // lands 5.4 % low to 1.8 % high, and the last code step adds to either side.
    if (ideal >= 0 && ideal <= 63) begin
      landing = 100.0 * (real'(N0 + coarse) / (N0 + ideal + between) - 1.0);
      step = 100.0 / real'(N0 + ideal);
      if (landing < landing_low) landing_low = landing;
      if (landing > landing_high) landing_high = landing;
      check({name, "_landing"}, landing >= -5.4 - step && landing <= 1.8 + step,
            $sformatf("%0.2f %% from the target, one step %0.2f %%", landing, step));
    end

    // Six steps of GATE periods each, at the fastest and slowest codes of the band.
    check({name, "_step_time"},
          t_loop_en > 6 * GATE * 1.0e9 / (cco_gain * (N0 + 63))
          && t_loop_en < START_WAIT * REF_PERIOD
                         + 6 * ((GATE + 4) * 1.0e9 / (cco_gain * N0) + 12 * REF_PERIOD),
          $sformatf("%0.2f us", t_loop_en / 1000.0));

    fork : wait_ready
      begin wait (ready === 1'b1); done = 1'b1; end
      begin #20000; done = 1'b0; end
    join_any
    disable wait_ready;
    check({name, "_ready"}, done && ref_since_loop_en == 256,
          $sformatf("%0d ref_clk cycles after loop_en", ref_since_loop_en));
  endtask

  // SEQUENCE
  initial begin
    bit quiet;
    int phase_seed;

    // reset with en low
    #2000;
    check("reset_outputs_zero", {coarse, loop_en, ready} === '0 && nonzero_in_reset == 0);

    // two ref_clk cycles after enable, no search progress yet
    en = 1'b1;
    en_rise_time = $realtime;
    @(posedge ref_clk);
    @(posedge ref_clk);
    #1;
    check("reset_known_after_two_cycles", known({coarse, loop_en, ready})
          && {coarse, loop_en, ready} === '0);
    en = 1'b0;
    #1;
    check("reset_async_clear", {coarse, loop_en, ready} === '0);

    // searches at both band ends and in the middle
    // Each band end is searched from several CCO phases against ref_clk, with
    // the target halfway between two codes, so that the landing is seen on
    // both sides of the target.
    phase_seed = 7;
    for (int k = 0; k < 16; k++) begin
      #(0.0731 * ($urandom(phase_seed) % 1000));
      search_case($sformatf("code_1_phase%0d", k), 1, 0.5);
    end
    for (int k = 0; k < 16; k++) begin
      #(0.0731 * ($urandom(phase_seed) % 1000));
      search_case($sformatf("code_61_phase%0d", k), 61, 0.5);
    end
    check("landing_two_sided", landing_low < 0.0 && landing_high > 0.0,
          $sformatf("landings from %0.2f to %0.2f %%", landing_low, landing_high));
    search_case("code_0", 0);
    search_case("code_63", 63);
    search_case("code_37", 37);
    search_case("code_beyond_top", 70);
    search_case("code_below_bottom", -4);

    // en dropped mid-search and after ready
    cco_gain = F_TARGET / (N0 + 21);
    enable_fresh();
    #5000;
    en = 1'b0;
    #2;
    check("reenable_mid_clears", {coarse, loop_en, ready} === '0);
    search_case("reenable_mid_search", 21);
    #3000;
    search_case("reenable_after_ready", 50);

    // CCO dead: every step times out as too slow and the search still ends
    cco_running = 1'b0;
    enable_fresh();
    fork : wait_dead
      begin wait (ready === 1'b1); quiet = 1'b1; end
      begin #100000; quiet = 1'b0; end
    join_any
    disable wait_dead;
    check("dead_cco", quiet && coarse === 6'd63 && trial_rises == 6,
          $sformatf("ready %b, code %0d after %0.2f us", ready, coarse, ($realtime - en_rise_time) / 1000.0));
    cco_running = 1'b1;

    // ref_clk held low from enable
    en = 1'b0;
    #500;
    ref_running = 1'b0;
    ref_clk = 1'b0;
    en = 1'b1;
    quiet = 1'b1;
    repeat (100) begin
      #1000;
      if (ready !== 1'b0 || loop_en !== 1'b0) quiet = 1'b0;
    end
    check("ref_clk_stopped", quiet, "100 us without ref_clk");
    en = 1'b0;
    ref_running = 1'b1;
    #500;

    check("no_unknown_outputs", unknown_outputs == 0, $sformatf("%0d unknown samples", unknown_outputs));
    check("zero_in_reset", nonzero_in_reset == 0, $sformatf("%0d nonzero samples with en low", nonzero_in_reset));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "search_tb failed");
    $finish;
  end

endmodule
