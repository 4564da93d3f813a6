// Real-number model of the Vigmet frequency-locked loop without the band search.
`timescale 1ns/1fs

module vigmet_loop (
  input  logic       en,
  input  logic [5:0] coarse,
  input  logic       loop_en,
  output logic       f
);

  // PARAMETERS
  // Every block figure is read from a file ("name value" lines, "tune CODE VINT F_MHZ",
  // "pump VINT IUP_UA IDN_UA"), so that one compiled model serves every corner.
  localparam int MAX_POINTS = 64;
  localparam int MAX_DIVIDE = 2048;
  localparam int MAX_BANDS = 16;
  localparam real STEP = 1.0;           // ns, step of the ring phase
  localparam real UNSET = -1.0e30;

  string parameter_file;
  real vdd;
  real bridge_tau;                      // ns, R (C + C_L)
  real bridge_step;                     // C / (C + C_L), differential jump per drive edge
  real det_offset;                      // V at the bridge outputs, X - Y
  real det_delay;                       // ns, crossing to the PFD clock
  real reset_up, reset_dn;              // ns, later PFD edge to the end of UP and DN
  real p_delay, pm_delay, qr_delay;     // ns, F edge to P, PM and QR at their loads
  real c_int;                           // pF
  real q_up, q_dn;                      // fC per pulse beyond the current times the width
  real preset_v, preset_tau;            // V, ns
  real preset_slew;                     // V/us, 0 for none
  real cco_tau;                         // ns, lag of the ring frequency behind its current at 10 MHz
  real cco_tau_exp;                     // the lag goes as (10 MHz / F) to this power
  real cco_tau_floor;                   // MHz, the lag is held below this F
  real cco_fstop;                       // MHz, a running ring stops below this
  real cco_fstart;                      // MHz, a stopped ring starts above this

  int  tune_count;
  int  tune_code [MAX_POINTS];
  real tune_vint [MAX_POINTS];
  real tune_f    [MAX_POINTS];
  int  pump_count;
  int  divide_count;                    // 0 for an exact divide-by-4
  int  divide_step [MAX_DIVIDE];        // counter states advanced on each F edge
  int  band_count;                      // divide patterns, each for F from its band_f up
  real band_f     [MAX_BANDS];          // MHz
  int  band_first [MAX_BANDS];
  int  band_size  [MAX_BANDS];
  real pump_vint [MAX_POINTS];
  real pump_up   [MAX_POINTS];
  real pump_dn   [MAX_POINTS];

  // Icarus loses a string passed to a task, so the path is a module variable.
  task automatic load_parameters;
    int     file, fields, code;
    string  line, key;
    real    a, b, c;

    file = $fopen(parameter_file, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", parameter_file);
    tune_count = 0;
    pump_count = 0;
    divide_count = 0;
    band_count = 0;
    vdd = UNSET;
    bridge_tau = UNSET;
    bridge_step = UNSET;
    det_offset = UNSET;
    det_delay = UNSET;
    reset_up = UNSET;
    reset_dn = UNSET;
    p_delay = UNSET;
    pm_delay = UNSET;
    qr_delay = UNSET;
    c_int = UNSET;
    q_up = UNSET;
    q_dn = UNSET;
    preset_v = UNSET;
    preset_tau = UNSET;
    preset_slew = UNSET;
    cco_tau = UNSET;
    cco_tau_exp = UNSET;
    cco_tau_floor = UNSET;
    cco_fstop = UNSET;
    cco_fstart = -1.0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      key = "";
      fields = $sscanf(line, "%s %f %f %f", key, a, b, c);
      if (fields < 1 || key == "" || key.substr(0, 0) == "#") continue;
      if (key == "tune") begin
        if (fields != 4 || tune_count == MAX_POINTS) $fatal(1, "model: bad tune line: %s", line);
        tune_code[tune_count] = $rtoi(a);
        tune_vint[tune_count] = b;
        tune_f[tune_count]    = c;
        tune_count++;
      end else if (key == "pump") begin
        if (fields != 4 || pump_count == MAX_POINTS) $fatal(1, "model: bad pump line: %s", line);
        pump_vint[pump_count] = a;
        pump_up[pump_count]   = b;
        pump_dn[pump_count]   = c;
        pump_count++;
      end else if (key == "divide_band") begin
        if (fields != 2 || band_count == MAX_BANDS || a < 0.0 ||
            (band_count > 0 && (a <= band_f[band_count - 1] || band_size[band_count - 1] == 0)))
          $fatal(1, "model: bad divide_band line: %s", line);
        band_f[band_count] = a;
        band_first[band_count] = divide_count;
        band_size[band_count] = 0;
        band_count++;
      end else if (key == "divide") begin
        if (fields != 2 || divide_count == MAX_DIVIDE || a < 0.0 || a > 3.0 || a != $floor(a))
          $fatal(1, "model: bad divide line: %s", line);
        if (band_count == 0) begin
          band_f[0] = 0.0;
          band_first[0] = 0;
          band_size[0] = 0;
          band_count = 1;
        end
        divide_step[divide_count] = $rtoi(a);
        divide_count++;
        band_size[band_count - 1]++;
      end else begin
        if (fields != 2) $fatal(1, "model: bad line: %s", line);
        if (key == "vdd") vdd = a;
        else if (key == "bridge_tau") bridge_tau = a;
        else if (key == "bridge_step") bridge_step = a;
        else if (key == "det_offset") det_offset = a;
        else if (key == "det_delay") det_delay = a;
        else if (key == "reset_up") reset_up = a;
        else if (key == "reset_dn") reset_dn = a;
        else if (key == "p_delay") p_delay = a;
        else if (key == "pm_delay") pm_delay = a;
        else if (key == "qr_delay") qr_delay = a;
        else if (key == "c_int") c_int = a;
        else if (key == "q_up") q_up = a;
        else if (key == "q_dn") q_dn = a;
        else if (key == "preset_v") preset_v = a;
        else if (key == "preset_tau") preset_tau = a;
        else if (key == "preset_slew") preset_slew = a;
        else if (key == "cco_tau") cco_tau = a;
        else if (key == "cco_tau_exp") cco_tau_exp = a;
        else if (key == "cco_tau_floor") cco_tau_floor = a;
        else if (key == "cco_fstop") cco_fstop = a;
        else if (key == "cco_fstart") cco_fstart = a;
        else $fatal(1, "model: unknown parameter %s", key);
      end
    end
    $fclose(file);
    if (vdd == UNSET || bridge_tau == UNSET || bridge_step == UNSET || det_offset == UNSET ||
        det_delay == UNSET || reset_up == UNSET || reset_dn == UNSET || p_delay == UNSET || pm_delay == UNSET || qr_delay == UNSET ||
        c_int == UNSET || q_up == UNSET || q_dn == UNSET || preset_v == UNSET ||
        preset_tau == UNSET || preset_slew == UNSET || cco_tau == UNSET || cco_tau_exp == UNSET ||
        cco_tau_floor == UNSET || cco_fstop == UNSET)
      $fatal(1, "model: %s lacks a block figure", parameter_file);
    if (cco_fstart < cco_fstop) cco_fstart = cco_fstop;
    if (band_count > 0 && (band_size[band_count - 1] == 0 || band_f[0] != 0.0))
      $fatal(1, "model: %s has a divide band without steps, or none from 0 MHz", parameter_file);
    if (cco_tau <= 0 || cco_tau_exp < 0 || cco_tau_floor <= 0)
      $fatal(1, "model: %s has a ring lag that is not positive", parameter_file);
    if (tune_count < 2 || pump_count < 1 || vdd <= 0 || bridge_tau <= 0 || c_int <= 0 || reset_up < 0 || reset_dn < 0)
      $fatal(1, "model: %s lacks a tuning curve, pump currents or a block figure", parameter_file);
  endtask

  // TUNING CURVE
  // F at one code is linear in VINT between the points of that code and held at the
  // ends. Between codes F is linear in the code, which follows the multiplying mirror.
  function automatic real f_of_code(input int code, input real v);
    real vlo, vhi, flo, fhi, vx;
    int  found;
    found = 0;
    vlo = -1.0e9; vhi = 1.0e9;
    flo = 0.0;    fhi = 0.0;
    for (int i = 0; i < tune_count; i++) if (tune_code[i] == code) begin
      vx = tune_vint[i];
      if (vx <= v && vx > vlo) begin vlo = vx; flo = tune_f[i]; end
      if (vx >= v && vx < vhi) begin vhi = vx; fhi = tune_f[i]; end
      found = 1;
    end
    if (vlo < -1.0e8) return fhi;
    if (vhi > 1.0e8) return flo;
    if (vhi == vlo) return flo;
    return flo + (fhi - flo) * (v - vlo) / (vhi - vlo);
  endfunction

  function automatic real f_static(input int code, input real v);
    int lower, upper;
    lower = -1; upper = 1000;
    for (int i = 0; i < tune_count; i++) begin
      if (tune_code[i] <= code && tune_code[i] > lower) lower = tune_code[i];
      if (tune_code[i] >= code && tune_code[i] < upper) upper = tune_code[i];
    end
    if (lower < 0) lower = upper;
    if (upper > 999) upper = lower;
    if (lower == upper) return f_of_code(lower, v);
    return f_of_code(lower, v) + (f_of_code(upper, v) - f_of_code(lower, v))
           * real'(code - lower) / real'(upper - lower);
  endfunction

  // PUMP CURRENTS
  // Both currents fall linearly to zero at the rail that starves them.
  function automatic real pump_current(input real v, input bit up_side);
    real vlo, vhi, ilo, ihi, i;
    int  lo, hi;
    lo = 0; hi = 0;
    for (int k = 0; k < pump_count; k++) begin
      if (pump_vint[k] < pump_vint[lo]) lo = k;
      if (pump_vint[k] > pump_vint[hi]) hi = k;
    end
    if (v <= pump_vint[lo]) begin
      i = up_side ? pump_up[lo] : pump_dn[lo];
      if (!up_side) i = i * ((v > 0.0) ? v / pump_vint[lo] : 0.0);
      return i;
    end
    if (v >= pump_vint[hi]) begin
      i = up_side ? pump_up[hi] : pump_dn[hi];
      if (up_side) i = i * ((v < vdd) ? (vdd - v) / (vdd - pump_vint[hi]) : 0.0);
      return i;
    end
    vlo = pump_vint[lo]; vhi = pump_vint[hi];
    ilo = up_side ? pump_up[lo] : pump_dn[lo];
    ihi = up_side ? pump_up[hi] : pump_dn[hi];
    for (int k = 0; k < pump_count; k++) begin
      if (pump_vint[k] <= v && pump_vint[k] >= vlo) begin vlo = pump_vint[k]; ilo = up_side ? pump_up[k] : pump_dn[k]; end
      if (pump_vint[k] >= v && pump_vint[k] <= vhi) begin vhi = pump_vint[k]; ihi = up_side ? pump_up[k] : pump_dn[k]; end
    end
    if (vhi == vlo) return ilo;
    return ilo + (ihi - ilo) * (v - vlo) / (vhi - vlo);
  endfunction

  // STATE
  real  vint;                           // V
  real  f_ring;                         // MHz, present ring frequency
  real  f_drive;                        // MHz, F that the present ring current gives
  real  phase;                          // ring cycles since the last F edge, 0 to 0.5
  logic running;
  logic stalled;                        // the ring stopped since EN rose
  logic up, dn;
  logic f_next;
  real  bridge_d;                       // (X - Y) / VDD
  real  bridge_time;                    // ns, last drive edge
  real  bridge_drive;                   // +1 with P high
  int   edge_id;
  int   cross_tag;
  logic vo;

  real   vint_start;

  initial begin
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "model: no +params=FILE");
    load_parameters();
    if (!$value$plusargs("vint0=%f", vint_start)) vint_start = preset_v;
    vint   = vint_start;
    f_ring  = 0.0;
    f_drive = 0.0;
    phase   = 0.0;
    running = 1'b0;
    stalled = 1'b0;
    f       = 1'b0;
    f_next = 1'b0;
  end

  // Swaps the block figures in place, as a supply step or a new die temperature does.
  task automatic change_parameters;
    real vdd_before;
    vdd_before = vdd;
    load_parameters();
    bridge_d = bridge_d * vdd_before / vdd;
  endtask

  // INTEGRATOR
  // The pump charge is integrated from edge to edge of UP and DN, so a pulse counts
  // with its exact width. The pump current is taken at VINT where each stretch starts.
  real  vint_time;                      // ns, VINT is up to date to here
  logic up_on, dn_on;

  task automatic advance_vint;
    real span, change, limit;
    span = $realtime - vint_time;
    vint_time = $realtime;
    if (!en || span <= 0.0) return;
    if (!loop_en) begin
      change = (preset_v - vint) * (1.0 - $exp(-span / preset_tau));
      limit  = preset_slew * 1.0e-3 * span;
      if (preset_slew > 0.0 && change > limit) change = limit;
      if (preset_slew > 0.0 && change < -limit) change = -limit;
      vint = vint + change;
    end else begin
      vint = vint + ((up_on ? pump_current(vint, 1) : 0.0) - (dn_on ? pump_current(vint, 0) : 0.0))
                    * 1.0e-6 * span * 1.0e-9 / (c_int * 1.0e-12);
    end
    if (vint < 0.0) vint = 0.0;
    if (vint > vdd) vint = vdd;
  endtask

  initial begin
    vint_time = 0.0;
    up_on = 1'b0;
    dn_on = 1'b0;
  end

  always @(up or dn or loop_en or en) begin
    advance_vint();
    if (loop_en && up && !up_on) vint = vint + q_up * 1.0e-15 / (c_int * 1.0e-12);
    if (loop_en && dn && !dn_on) vint = vint - q_dn * 1.0e-15 / (c_int * 1.0e-12);
    up_on = up;
    dn_on = dn;
  end

  // RING
  // The ring current follows its static target with a lag that grows as F falls,
  // as the gm's mirror nodes do, and the ring stops and starts on the F of its
  // present current, not on the target. The ring phase advances on a fixed step
  // and each F edge is placed inside the step by interpolation, so edge times do
  // not snap to the step.
  function automatic real lag_tau(input real f_mhz);
    return cco_tau * ((10.0 / ((f_mhz > cco_tau_floor) ? f_mhz : cco_tau_floor)) ** cco_tau_exp);
  endfunction

  int  cached_code;
  real cached_vint, cached_target;

  initial begin
    cached_code = -1;
    cached_vint = -1.0;
    cached_target = 0.0;
  end

  always #(STEP) begin
    real target, fraction;

    advance_vint();
    if (!en) begin
      f_ring  = 0.0;
      f_drive = 0.0;
      phase   = 0.0;
      running = 1'b0;
      stalled = 1'b0;
    end else begin
      if (coarse != cached_code || vint != cached_vint) begin
        cached_code   = coarse;
        cached_vint   = vint;
        cached_target = f_static(coarse, vint);
      end
      target = cached_target;
      f_drive = target + (f_drive - target) * $exp(-STEP / lag_tau(f_drive));
      // A ring that stalled needs more current to start again than one started by EN.
      if (!running && f_drive >= (stalled ? cco_fstart : cco_fstop)) running = 1'b1;
      if (running && f_drive < cco_fstop) begin
        running = 1'b0;
        stalled = 1'b1;
      end
      f_ring = running ? f_drive : 0.0;
      if (running) begin
        phase = phase + f_ring * 1.0e-3 * STEP;
        if (phase >= 0.5) begin
          if (phase >= 1.0) $fatal(1, "model: ring faster than the integration step");
          fraction = (phase - 0.5) / (f_ring * 1.0e-3);
          phase    = phase - 0.5;
          f_next   = !f_next;
          f <= #(STEP - fraction) f_next;
        end
      end
    end
  end

  always @(negedge en) begin
    f      <= 1'b0;
    f_next  = 1'b0;
  end

  // DIVIDER
  // Johnson counter: P rises, QR rises one F period later, then P and QR fall.
  // A divide pattern, measured on the transistor clkgen, gives the states advanced
  // on each F edge from the first rising edge on, and is repeated. Where the
  // pattern depends on F it comes in bands, and the band of the present F is used.
  logic qa, qb;
  logic p, pm, qr;
  int   count_state;
  int   band;
  int   divide_index [MAX_BANDS];

  always @(posedge f or negedge f or negedge en)
    if (en !== 1'b1) begin
      count_state = 0;
      for (int k = 0; k < MAX_BANDS; k++) divide_index[k] = 0;
      qa <= 1'b0;
      qb <= 1'b0;
    end else begin
      if (divide_count == 0) count_state = (count_state + (f ? 1 : 0)) % 4;
      else begin
        band = 0;
        for (int k = 1; k < band_count; k++) if (f_ring >= band_f[k]) band = k;
        count_state = (count_state + divide_step[band_first[band] + divide_index[band]]) % 4;
        divide_index[band] = (divide_index[band] + 1) % band_size[band];
      end
      qa <= (count_state == 1 || count_state == 2);
      qb <= (count_state == 2 || count_state == 3);
    end

  always @(qa) begin
    p  <= #(p_delay) qa;
    pm <= #(pm_delay) qa;
  end

  always @(qb) qr <= #(qr_delay) qb;

  initial begin
    qa = 1'b0; qb = 1'b0;
    count_state = 0;
    for (int k = 0; k < MAX_BANDS; k++) divide_index[k] = 0;
    p  = 1'b0; pm = 1'b0; qr = 1'b0;
  end

  // BRIDGE
  // The differential output D = (X - Y) / VDD of the loaded bridge is one pole:
  // it jumps by -bridge_step times the drive step at each edge, then relaxes to
  // the drive (+1 with P high) with bridge_tau. The crossing of the detector's
  // threshold is solved in closed form and tagged with its edge, so that a crossing
  // overtaken by the next edge is dropped.
  initial begin
    bridge_d     = -1.0;
    bridge_time  = 0.0;
    bridge_drive = -1.0;
    edge_id      = 0;
    cross_tag    = 0;
    vo           = 1'b0;
  end

  always @(p) begin
    real drive, threshold, crossing;
    drive       = p ? 1.0 : -1.0;
    bridge_d    = bridge_drive + (bridge_d - bridge_drive) * $exp(-($realtime - bridge_time) / bridge_tau);
    bridge_d    = bridge_d - bridge_step * (drive - bridge_drive);
    bridge_time = $realtime;
    bridge_drive = drive;
    edge_id     = edge_id + 1;
    threshold   = det_offset / vdd;
    if ((bridge_d - threshold) * drive < 0.0) begin
      crossing = bridge_tau * $ln((bridge_d - drive) / (threshold - drive));
      cross_tag <= #(crossing) edge_id;
    end
  end

  // DETECTOR
  always @(cross_tag) if (cross_tag == edge_id) vo <= #(det_delay) (bridge_drive > 0.0);

  // PFD
  // The rising-edge PFD compares rising edges while PM is high and the falling-edge
  // PFD falling edges while PM is low. UP starts at the VO edge and DN at the QR edge,
  // and both end their reset delay after the later of the two, so at lock the pump
  // sees a pulse on each side. A flip-flop whose partner never comes is cleared at
  // the end of its half period. Each PFD leaves reset on its own P edge after LOOP_EN.
  logic release_rise, release_fall;
  logic up_rise, dn_rise, up_fall, dn_fall;
  logic both_rise_up, both_rise_dn, both_fall_up, both_fall_dn;
  wire  window_rise = release_rise && pm;
  wire  window_fall = release_fall && !pm;
  wire  both_rise = up_rise && dn_rise;
  wire  both_fall = up_fall && dn_fall;

  always @(posedge pm or negedge loop_en)
    if (!loop_en) release_rise <= 1'b0;
    else          release_rise <= 1'b1;

  always @(negedge pm or negedge loop_en)
    if (!loop_en) release_fall <= 1'b0;
    else          release_fall <= 1'b1;

  always @(posedge vo or negedge window_rise)
    if (!window_rise) up_rise <= 1'b0;
    else              up_rise <= 1'b1;

  always @(posedge qr or negedge window_rise)
    if (!window_rise) dn_rise <= 1'b0;
    else              dn_rise <= 1'b1;

  always @(negedge vo or negedge window_fall)
    if (!window_fall) up_fall <= 1'b0;
    else              up_fall <= 1'b1;

  always @(negedge qr or negedge window_fall)
    if (!window_fall) dn_fall <= 1'b0;
    else              dn_fall <= 1'b1;

  // reset delays, as transport delays
  always @(both_rise) begin
    both_rise_up <= #(reset_up) both_rise;
    both_rise_dn <= #(reset_dn) both_rise;
  end

  always @(both_fall) begin
    both_fall_up <= #(reset_up) both_fall;
    both_fall_dn <= #(reset_dn) both_fall;
  end

  initial begin
    release_rise = 1'b0; release_fall = 1'b0;
    up_rise = 1'b0; dn_rise = 1'b0; up_fall = 1'b0; dn_fall = 1'b0;
    both_rise_up = 1'b0; both_rise_dn = 1'b0; both_fall_up = 1'b0; both_fall_dn = 1'b0;
  end

  // A zero delay ends the pulse at once, so that the other side gives no zero-width pulse.
  wire end_rise_up = (reset_up > 0.0) ? both_rise_up : both_rise;
  wire end_rise_dn = (reset_dn > 0.0) ? both_rise_dn : both_rise;
  wire end_fall_up = (reset_up > 0.0) ? both_fall_up : both_fall;
  wire end_fall_dn = (reset_dn > 0.0) ? both_fall_dn : both_fall;

  assign up = (up_rise && !end_rise_up) || (up_fall && !end_fall_up);
  assign dn = (dn_rise && !end_rise_dn) || (dn_fall && !end_fall_dn);

endmodule
