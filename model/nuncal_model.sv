`timescale 1ns / 1fs

// Real-number twin of nuncal_core. Every source of the array and calibration DAC is a current
// of its own, steered by the switch-cell rules (t to the trim node, else d to OUTP, else
// OUTN) after a delay of its own, and moved by its output conductance. Each output is a
// first-order pole of its 100 ohm load and 2 pF plus the core's own capacitance, which follows
// the sources on that side, solved exactly between events, and the comparator is an offset
// plus seeded Gaussian noise at each strobe.
module nuncal_model (
  input  logic        clk,
  input  logic [14:0] msb_d,
  input  logic [14:0] msb_t,
  input  logic [5:0]  lsb_d,
  input  logic        lsb_t,
  input  logic [6:0]  cal_d,
  input  logic [6:0]  cal_t,
  input  logic        cmp_en,
  input  logic        cmp_chop,
  output logic        cmp_out
);

  localparam int UNITS = 15;
  localparam int BITS = 6;
  localparam int CAL_BITS = 7;
  localparam real UNIT_CURRENT = 2.0e-3 / 1024.0;

  // Where a source sends its current
  localparam int SIDE_P = 0;
  localparam int SIDE_N = 1;
  localparam int SIDE_TRIMP = 2;
  localparam int SIDE_TRIMN = 3;

  // Sources: current at the reference output level, and its slope with that level
  real i_msb [1:UNITS];
  real g_msb [1:UNITS];
  real i_lsb [0:BITS-1];
  real g_lsb [0:BITS-1];
  real i_cal [0:CAL_BITS-1];
  real g_cal [0:CAL_BITS-1];
  real i_dummy, i_quarter, i_pedestal;
  real v_reference;

  // Loads and outputs. c_p and c_n hold every source off that side; each source adds its
  // own on minus off capacitance to the side it is on, index SIDE_P or SIDE_N.
  real vdda;
  real r_load;
  real c_p, c_n;
  real c_msb [0:1][1:UNITS];
  real c_lsb [0:1][0:BITS-1];
  real c_cal [0:1][0:CAL_BITS-1];
  real r_trim;

  // Switches: delay after the driver opens, per class and each cell's skew from it, and
  // transition charge per um of switch width into each output as a source joins it and as a
  // source leaves it, for the MSB units and for the small cells of the LSB bits and
  // calibration DAC, whose drivers do not scale with weight. Index SIDE_P or SIDE_N: a source
  // joins OUTP as its data rises and OUTN as it falls, and the two directions of a switch pair
  // do not move alike. Each charge is taken with both outputs at one level and grows by its
  // slope (C/um/V) with the output's level above the other output's at the switching instant.
  real msb_delay_ns, lsb_delay_ns;
  real msb_skew_ns [1:UNITS];
  real lsb_skew_ns [0:BITS-1];
  real cal_skew_ns [0:CAL_BITS-1];
  real msb_q_join [0:1];
  real msb_q_leave [0:1];
  real lsb_q_join [0:1];
  real lsb_q_leave [0:1];
  real msb_q_join_slope [0:1];
  real msb_q_leave_slope [0:1];
  real lsb_q_join_slope [0:1];
  real lsb_q_leave_slope [0:1];

  // An MSB unit's charge into the side it joins also grows by msb_q_toggle_slope (C/um/V) for
  // each volt that side sits above the other, from a toggle into the real loads. Its charge is
  // therefore w (q_join + (q_join_slope + q_toggle_slope) s) with s the joined side's level
  // above the other's at the switching instant. A file with MSB charges must give both sides.
  real msb_q_toggle_slope [0:1];
  bit  msb_charges_loaded;
  bit  [1:0] msb_toggle_loaded;
  real w_msb;
  real w_lsb [0:BITS-1];
  real w_cal [0:CAL_BITS-1];

  // Comparator, in current at the trim nodes: a positive offset favours keeping a trial bit
  real offset_current;
  real noise_current;
  integer noise_seed;
  bit noise_on;

  // Output state
  real v_p, v_n;
  real integral;            // of V(OUTN) - V(OUTP), in V ns
  realtime last_update;
  real period_average;      // over the last clock period, falling edge to falling edge
  real late_average;        // over the last quarter of that period
  real trim_p_current, trim_n_current;
  int  held_code;           // thermometer count * 64 + LSB bits during the last period
  int  held_word;           // calibration word during the last period

  // Switch states after the drivers
  logic [14:0] sw_msb_d, sw_msb_t;
  logic [5:0]  sw_lsb_d;
  logic        sw_lsb_t;
  logic [6:0]  sw_cal_d, sw_cal_t;

  // Nominal values; a bench may load measured ones with load_parameters
  initial begin
    for (int u = 1; u <= UNITS; u++) begin
      i_msb[u] = 64 * UNIT_CURRENT;
      g_msb[u] = 0.0;
      msb_skew_ns[u] = 0.0;
      c_msb[SIDE_P][u] = 0.0;
      c_msb[SIDE_N][u] = 0.0;
    end
    for (int b = 0; b < BITS; b++) begin
      i_lsb[b] = (1 << b) * UNIT_CURRENT;
      g_lsb[b] = 0.0;
      w_lsb[b] = 0.25 * (1 << b);
      lsb_skew_ns[b] = 0.0;
      c_lsb[SIDE_P][b] = 0.0;
      c_lsb[SIDE_N][b] = 0.0;
    end
    for (int b = 0; b < CAL_BITS; b++) begin
      i_cal[b] = 0.25 * (1 << b) * UNIT_CURRENT;
      g_cal[b] = 0.0;
      cal_skew_ns[b] = 0.0;
      c_cal[SIDE_P][b] = 0.0;
      c_cal[SIDE_N][b] = 0.0;
    end
    w_msb = 16.0;
    w_cal[0] = 0.15; w_cal[1] = 0.15; w_cal[2] = 0.25; w_cal[3] = 0.5;
    w_cal[4] = 1.0;  w_cal[5] = 2.0;  w_cal[6] = 4.0;
    i_dummy = UNIT_CURRENT;
    i_quarter = 0.25 * UNIT_CURRENT;
    i_pedestal = 16 * UNIT_CURRENT;
    vdda = 1.2;
    v_reference = 1.1;
    r_load = 100.0;
    c_p = 2.2e-12;
    c_n = 2.2e-12;
    r_trim = 1200.0;
    msb_delay_ns = 0.4;
    lsb_delay_ns = 0.4;
    msb_q_join = '{0.0, 0.0};
    msb_q_leave = '{0.0, 0.0};
    lsb_q_join = '{0.0, 0.0};
    lsb_q_leave = '{0.0, 0.0};
    msb_q_join_slope = '{0.0, 0.0};
    msb_q_leave_slope = '{0.0, 0.0};
    lsb_q_join_slope = '{0.0, 0.0};
    lsb_q_leave_slope = '{0.0, 0.0};
    msb_q_toggle_slope = '{0.0, 0.0};
    msb_charges_loaded = 1'b0;
    msb_toggle_loaded = '0;
    offset_current = 0.0;
    noise_current = 0.0;
    noise_seed = 1;
    noise_on = 1'b0;

    sw_msb_d = '0; sw_msb_t = '0; sw_lsb_d = '0; sw_lsb_t = 1'b0;
    sw_cal_d = 7'd64; sw_cal_t = '0;
    cmp_out = 1'b0;
    #0 settle();
  end

  // Parameter file: one "name index value" line each, in SI units
  task automatic load_parameters(input string path);
    integer file, count, index;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("nuncal_model: error: cannot open %s", path);
      $finish(1);
    end
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %d %f\n", name, index, value);
      if (count != 3) begin
        if (!$feof(file) || count > 0) begin
          $display("nuncal_model: error: unreadable line in %s", path);
          $finish(1);
        end
      end else
        set_parameter(name, index, value);
    end
    $fclose(file);
    if (msb_charges_loaded && msb_toggle_loaded != 2'b11) begin
      $display("nuncal_model: error: %s gives MSB charges without msb_q_toggle_slope for both outputs", path);
      $finish(1);
    end
    check_delays();
    settle();
  endtask

  // A cell's delay after the driver opens must not be negative
  task automatic check_delays();
    for (int u = 1; u <= UNITS; u++)
      if (msb_delay_ns + msb_skew_ns[u] < 0.0) begin
        $display("nuncal_model: error: MSB unit %0d switches before its driver opens", u);
        $finish(1);
      end
    for (int b = 0; b < BITS; b++)
      if (lsb_delay_ns + lsb_skew_ns[b] < 0.0) begin
        $display("nuncal_model: error: LSB bit %0d switches before its driver opens", b);
        $finish(1);
      end
    for (int b = 0; b < CAL_BITS; b++)
      if (lsb_delay_ns + cal_skew_ns[b] < 0.0) begin
        $display("nuncal_model: error: calibration bit %0d switches before its driver opens", b);
        $finish(1);
      end
  endtask

  task automatic set_parameter(input string name, input integer index, input real value);
    if (name == "i_msb") i_msb[index] = value;
    else if (name == "g_msb") g_msb[index] = value;
    else if (name == "i_lsb") i_lsb[index] = value;
    else if (name == "g_lsb") g_lsb[index] = value;
    else if (name == "i_cal") i_cal[index] = value;
    else if (name == "g_cal") g_cal[index] = value;
    else if (name == "i_dummy") i_dummy = value;
    else if (name == "i_quarter") i_quarter = value;
    else if (name == "i_pedestal") i_pedestal = value;
    else if (name == "v_reference") v_reference = value;
    else if (name == "vdda") vdda = value;
    else if (name == "r_load") r_load = value;
    else if (name == "c_p") c_p = value;
    else if (name == "c_n") c_n = value;
    else if (name == "r_trim") r_trim = value;
    else if (name == "c_msb_p" && in_range(name, index, 1, UNITS)) c_msb[SIDE_P][index] = value;
    else if (name == "c_msb_n" && in_range(name, index, 1, UNITS)) c_msb[SIDE_N][index] = value;
    else if (name == "c_lsb_p" && in_range(name, index, 0, BITS - 1)) c_lsb[SIDE_P][index] = value;
    else if (name == "c_lsb_n" && in_range(name, index, 0, BITS - 1)) c_lsb[SIDE_N][index] = value;
    else if (name == "c_cal_p" && in_range(name, index, 0, CAL_BITS - 1)) c_cal[SIDE_P][index] = value;
    else if (name == "c_cal_n" && in_range(name, index, 0, CAL_BITS - 1)) c_cal[SIDE_N][index] = value;
    else if (name == "msb_delay") msb_delay_ns = value * 1e9;
    else if (name == "lsb_delay") lsb_delay_ns = value * 1e9;
    else if (name == "msb_skew" && in_range(name, index, 1, UNITS)) msb_skew_ns[index] = value * 1e9;
    else if (name == "lsb_skew" && in_range(name, index, 0, BITS - 1)) lsb_skew_ns[index] = value * 1e9;
    else if (name == "cal_skew" && in_range(name, index, 0, CAL_BITS - 1)) cal_skew_ns[index] = value * 1e9;
    else if (name == "msb_q_join" && side_index(index)) begin
      msb_q_join[index] = value;
      msb_charges_loaded = 1'b1;
    end
    else if (name == "msb_q_leave" && side_index(index)) msb_q_leave[index] = value;
    else if (name == "lsb_q_join" && side_index(index)) lsb_q_join[index] = value;
    else if (name == "lsb_q_leave" && side_index(index)) lsb_q_leave[index] = value;
    else if (name == "msb_q_join_slope" && side_index(index)) msb_q_join_slope[index] = value;
    else if (name == "msb_q_leave_slope" && side_index(index)) msb_q_leave_slope[index] = value;
    else if (name == "lsb_q_join_slope" && side_index(index)) lsb_q_join_slope[index] = value;
    else if (name == "lsb_q_leave_slope" && side_index(index)) lsb_q_leave_slope[index] = value;
    else if (name == "msb_q_toggle_slope" && side_index(index)) begin
      msb_q_toggle_slope[index] = value;
      msb_toggle_loaded[index] = 1'b1;
    end
    else if (name == "offset_current") offset_current = value;
    else if (name == "noise_current") noise_current = value;
    else begin
      $display("nuncal_model: error: unknown parameter %s", name);
      $finish(1);
    end
  endtask

  // Index of a per-source parameter
  function automatic bit in_range(input string name, input integer index, input integer first, input integer last);
    if (index >= first && index <= last)
      return 1'b1;
    $display("nuncal_model: error: %s has no source %0d", name, index);
    $finish(1);
    return 1'b0;
  endfunction

  // Index of a per-output parameter: SIDE_P or SIDE_N
  function automatic bit side_index(input integer index);
    if (index == SIDE_P || index == SIDE_N)
      return 1'b1;
    $display("nuncal_model: error: output index %0d is neither OUTP (0) nor OUTN (1)", index);
    $finish(1);
    return 1'b0;
  endfunction

  // Switch-cell rule
  function automatic int side(input logic d, input logic t, input int trim_side);
    if (t === 1'b1)
      return trim_side;
    return d === 1'b1 ? SIDE_P : SIDE_N;
  endfunction

  // Current of a source at node voltage v
  function automatic real source_current(input real current, input real slope, input real v);
    return current + slope * (v - v_reference);
  endfunction

  // Sums of currents and conductances of the four sides, and the capacitance of both outputs,
  // refreshed whenever a switch or a parameter changes
  real side_current [0:3];
  real side_slope [0:3];
  real cap_p, cap_n;

  task automatic refresh_sums();
    real added [0:1];
    int which;
    for (int k = 0; k < 4; k++) begin
      side_current[k] = 0.0;
      side_slope[k] = 0.0;
    end
    added = '{0.0, 0.0};
    for (int u = 1; u <= UNITS; u++) begin
      which = side(sw_msb_d[u-1], sw_msb_t[u-1], SIDE_TRIMP);
      side_current[which] += i_msb[u];
      side_slope[which] += g_msb[u];
      if (which <= SIDE_N)
        added[which] += c_msb[which][u];
    end
    for (int b = 0; b < BITS; b++) begin
      which = side(sw_lsb_d[b], sw_lsb_t, SIDE_TRIMN);
      side_current[which] += i_lsb[b];
      side_slope[which] += g_lsb[b];
      if (which <= SIDE_N)
        added[which] += c_lsb[which][b];
    end
    for (int b = 0; b < CAL_BITS; b++) begin
      which = side(sw_cal_d[b], sw_cal_t[b], SIDE_TRIMP);
      side_current[which] += i_cal[b];
      side_slope[which] += g_cal[b];
      if (which <= SIDE_N)
        added[which] += c_cal[which][b];
    end
    side_current[SIDE_N] += i_quarter;
    side_current[SIDE_TRIMN] += i_dummy + i_pedestal;
    cap_p = c_p + added[SIDE_P];
    cap_n = c_n + added[SIDE_N];
  endtask

  // One source's share of the sums moves with it. The sums are kept this way between switch
  // moves, because a full refresh at every cell's own instant doubles a tone's run time.
  task automatic move_source(input int from_side, input int to_side, input real current, input real slope,
                             input real added_p, input real added_n);
    if (from_side == to_side)
      return;
    side_current[from_side] -= current;
    side_slope[from_side] -= slope;
    side_current[to_side] += current;
    side_slope[to_side] += slope;
    if (from_side == SIDE_P) cap_p -= added_p;
    if (from_side == SIDE_N) cap_n -= added_n;
    if (to_side == SIDE_P) cap_p += added_p;
    if (to_side == SIDE_N) cap_n += added_n;
  endtask

  // Node with load r to VDDA and sources I0 + g (v - v_reference): C dv/dt = (target - v) / r_eff
  task automatic node_target(input int which, input real r, output real target, output real r_eff);
    real current, slope;
    current = side_current[which];
    slope = side_slope[which];
    target = (vdda - r * current + r * slope * v_reference) / (1.0 + r * slope);
    r_eff = r / (1.0 + r * slope);
  endtask

  // Exact first-order step of both outputs from last_update to now, with the integral
  task automatic advance();
    real dt, target_p, target_n, r_p, r_n, tau_p, tau_n, decay_p, decay_n, area_p, area_n;
    dt = $realtime - last_update;
    if (dt <= 0.0)
      return;
    node_target(SIDE_P, r_load, target_p, r_p);
    node_target(SIDE_N, r_load, target_n, r_n);
    tau_p = r_p * cap_p * 1e9;
    tau_n = r_n * cap_n * 1e9;
    decay_p = $exp(-dt / tau_p);
    decay_n = $exp(-dt / tau_n);
    area_p = target_p * dt + (v_p - target_p) * tau_p * (1.0 - decay_p);
    area_n = target_n * dt + (v_n - target_n) * tau_n * (1.0 - decay_n);
    integral += area_n - area_p;
    v_p = target_p + (v_p - target_p) * decay_p;
    v_n = target_n + (v_n - target_n) * decay_n;
    last_update = $realtime;
  endtask

  // Outputs at their final levels, for the start and for a parameter change
  task automatic settle();
    real r_p, r_n;
    refresh_sums();
    node_target(SIDE_P, r_load, v_p, r_p);
    node_target(SIDE_N, r_load, v_n, r_n);
    last_update = $realtime;
    update_trim_currents();
  endtask

  // Trim node currents at their own node levels
  task automatic update_trim_currents();
    real target, r_eff;
    node_target(SIDE_TRIMP, r_trim, target, r_eff);
    trim_p_current = (vdda - target) / r_trim;
    node_target(SIDE_TRIMN, r_trim, target, r_eff);
    trim_n_current = (vdda - target) / r_trim;
  endtask

  // After a bench changes a source current directly, as a drift during a trim
  task automatic sources_changed();
    advance();
    refresh_sums();
    update_trim_currents();
  endtask

  // Charge q + slope * (the output's level above the other output) per um of width into
  // one output; spread is V(OUTP) - V(OUTN) at the switching instant
  task automatic deposit(input int which, input real q, input real slope, input real width, input real spread);
    if (which == SIDE_P) v_p += (q + slope * spread) * width / cap_p;
    if (which == SIDE_N) v_n += (q - slope * spread) * width / cap_n;
  endtask

  // Transition charge of one source that moves from one side to another
  task automatic transition(input int from_side, input int to_side, input real width, input bit small_cell,
                            input real spread);
    if (from_side == to_side)
      return;
    if (from_side == SIDE_P || from_side == SIDE_N)
      deposit(from_side, small_cell ? lsb_q_leave[from_side] : msb_q_leave[from_side],
              small_cell ? lsb_q_leave_slope[from_side] : msb_q_leave_slope[from_side], width, spread);
    if (to_side == SIDE_P || to_side == SIDE_N)
      deposit(to_side, small_cell ? lsb_q_join[to_side] : msb_q_join[to_side],
              small_cell ? lsb_q_join_slope[to_side] : msb_q_join_slope[to_side] + msb_q_toggle_slope[to_side],
              width, spread);
  endtask

  // New switch states, with the charge of every source that changes side. Each output keeps
  // its voltage as its capacitance steps: a source brings its own capacitance charged to
  // about the level of the side it joins, and the charge that it trades because the two
  // outputs sit at different levels is already in the transition charge's level slope. The
  // charge lands on the capacitance after the move.
  task automatic apply_switches(input logic [14:0] new_msb_d, input logic [14:0] new_msb_t,
                                input logic [5:0] new_lsb_d, input logic new_lsb_t,
                                input logic [6:0] new_cal_d, input logic [6:0] new_cal_t);
    logic [14:0] old_msb_d, old_msb_t;
    logic [5:0]  old_lsb_d;
    logic        old_lsb_t;
    logic [6:0]  old_cal_d, old_cal_t;
    real spread;
    if (new_msb_d === sw_msb_d && new_msb_t === sw_msb_t && new_lsb_d === sw_lsb_d && new_lsb_t === sw_lsb_t
        && new_cal_d === sw_cal_d && new_cal_t === sw_cal_t)
      return;
    advance();
    spread = v_p - v_n;
    old_msb_d = sw_msb_d;
    old_msb_t = sw_msb_t;
    old_lsb_d = sw_lsb_d;
    old_lsb_t = sw_lsb_t;
    old_cal_d = sw_cal_d;
    old_cal_t = sw_cal_t;
    sw_msb_d = new_msb_d;
    sw_msb_t = new_msb_t;
    sw_lsb_d = new_lsb_d;
    sw_lsb_t = new_lsb_t;
    sw_cal_d = new_cal_d;
    sw_cal_t = new_cal_t;

    // sums first, then the charges onto the capacitance after the move
    for (int u = 0; u < UNITS; u++)
      if (old_msb_d[u] !== new_msb_d[u] || old_msb_t[u] !== new_msb_t[u])
        move_source(side(old_msb_d[u], old_msb_t[u], SIDE_TRIMP), side(new_msb_d[u], new_msb_t[u], SIDE_TRIMP),
                    i_msb[u + 1], g_msb[u + 1], c_msb[SIDE_P][u + 1], c_msb[SIDE_N][u + 1]);
    for (int b = 0; b < BITS; b++)
      if (old_lsb_d[b] !== new_lsb_d[b] || old_lsb_t !== new_lsb_t)
        move_source(side(old_lsb_d[b], old_lsb_t, SIDE_TRIMN), side(new_lsb_d[b], new_lsb_t, SIDE_TRIMN),
                    i_lsb[b], g_lsb[b], c_lsb[SIDE_P][b], c_lsb[SIDE_N][b]);
    for (int b = 0; b < CAL_BITS; b++)
      if (old_cal_d[b] !== new_cal_d[b] || old_cal_t[b] !== new_cal_t[b])
        move_source(side(old_cal_d[b], old_cal_t[b], SIDE_TRIMP), side(new_cal_d[b], new_cal_t[b], SIDE_TRIMP),
                    i_cal[b], g_cal[b], c_cal[SIDE_P][b], c_cal[SIDE_N][b]);

    for (int u = 0; u < UNITS; u++)
      if (old_msb_d[u] !== new_msb_d[u] || old_msb_t[u] !== new_msb_t[u])
        transition(side(old_msb_d[u], old_msb_t[u], SIDE_TRIMP), side(new_msb_d[u], new_msb_t[u], SIDE_TRIMP), w_msb, 1'b0, spread);
    for (int b = 0; b < BITS; b++)
      if (old_lsb_d[b] !== new_lsb_d[b] || old_lsb_t !== new_lsb_t)
        transition(side(old_lsb_d[b], old_lsb_t, SIDE_TRIMN), side(new_lsb_d[b], new_lsb_t, SIDE_TRIMN), w_lsb[b], 1'b1, spread);
    for (int b = 0; b < CAL_BITS; b++)
      if (old_cal_d[b] !== new_cal_d[b] || old_cal_t[b] !== new_cal_t[b])
        transition(side(old_cal_d[b], old_cal_t[b], SIDE_TRIMP), side(new_cal_d[b], new_cal_t[b], SIDE_TRIMP), w_cal[b], 1'b1, spread);
    update_trim_currents();
  endtask

  // Latch drivers: open while CLK is low, and held open in trim mode
  logic [14:0] next_msb_d = '0, next_msb_t = '0;
  logic [5:0]  next_lsb_d = '0;
  logic        next_lsb_t = 1'b0;
  logic [6:0]  next_cal_d = 7'd64, next_cal_t = '0;

  // Each bit is scheduled only when it differs from what was last scheduled for it: a held
  // bit would still cost an event at its own instant every period. The six LSB bits share one
  // trim line, which keeps the class delay.
  logic [14:0] sent_msb_d = '0, sent_msb_t = '0;
  logic [5:0]  sent_lsb_d = '0;
  logic        sent_lsb_t = 1'b0;
  logic [6:0]  sent_cal_d = 7'd64, sent_cal_t = '0;

  always @(clk or cmp_en or msb_d or msb_t or lsb_d or lsb_t or cal_d or cal_t)
    if (!clk || cmp_en) begin
      for (int u = 0; u < UNITS; u++) begin
        if (msb_d[u] !== sent_msb_d[u]) begin
          next_msb_d[u] <= #(msb_delay_ns + msb_skew_ns[u + 1]) msb_d[u];
          sent_msb_d[u] = msb_d[u];
        end
        if (msb_t[u] !== sent_msb_t[u]) begin
          next_msb_t[u] <= #(msb_delay_ns + msb_skew_ns[u + 1]) msb_t[u];
          sent_msb_t[u] = msb_t[u];
        end
      end
      for (int b = 0; b < BITS; b++)
        if (lsb_d[b] !== sent_lsb_d[b]) begin
          next_lsb_d[b] <= #(lsb_delay_ns + lsb_skew_ns[b]) lsb_d[b];
          sent_lsb_d[b] = lsb_d[b];
        end
      if (lsb_t !== sent_lsb_t) begin
        next_lsb_t <= #(lsb_delay_ns) lsb_t;
        sent_lsb_t = lsb_t;
      end
      for (int b = 0; b < CAL_BITS; b++) begin
        if (cal_d[b] !== sent_cal_d[b]) begin
          next_cal_d[b] <= #(lsb_delay_ns + cal_skew_ns[b]) cal_d[b];
          sent_cal_d[b] = cal_d[b];
        end
        if (cal_t[b] !== sent_cal_t[b]) begin
          next_cal_t[b] <= #(lsb_delay_ns + cal_skew_ns[b]) cal_t[b];
          sent_cal_t[b] = cal_t[b];
        end
      end
    end

  always @(next_msb_d or next_msb_t or next_lsb_d or next_lsb_t or next_cal_d or next_cal_t)
    apply_switches(next_msb_d, next_msb_t, next_lsb_d, next_lsb_t, next_cal_d, next_cal_t);

  // Output grid: 64 steps a clock period, from each rising edge
  realtime last_rise = 0.0;
  realtime period = 0.0;
  always @(posedge clk) begin
    if (last_rise > 0.0)
      period = $realtime - last_rise;
    last_rise = $realtime;
    if (period > 0.0)
      fork
        begin
          repeat (63) begin
            #(period / 64.0);
            advance();
          end
        end
      join_none
  end

  // Period and late averages, taken at each falling edge before the drivers move
  real integral_at_fall = 0.0;
  real integral_at_late = 0.0;
  realtime late_start = 0.0;
  realtime last_fall = 0.0;
  always @(negedge clk) begin
    advance();
    if (last_fall > 0.0)
      period_average = (integral - integral_at_fall) / ($realtime - last_fall);
    if (late_start > last_fall)
      late_average = (integral - integral_at_late) / ($realtime - late_start);
    integral_at_fall = integral;
    last_fall = $realtime;
    held_code = $countones(sw_msb_d) * 64 + sw_lsb_d;
    held_word = sw_cal_d;
    if (period > 0.0)
      fork
        begin
          #(0.75 * period);
          advance();
          integral_at_late = integral;
          late_start = $realtime;
        end
      join_none
  end

  // Comparator: the StrongARM decides as CLK falls. The plus node is above the minus node
  // when TRIMP carries less current than TRIMN; chopping crosses the inputs, not the offset.
  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(noise_seed)) % 1000000 + 0.5) / 1000000.0;
    u2 = ($unsigned($random(noise_seed)) % 1000000 + 0.5) / 1000000.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  always @(negedge clk) begin
    real input_current;
    if (cmp_en) begin
      input_current = cmp_chop ? trim_p_current - trim_n_current : trim_n_current - trim_p_current;
      input_current += offset_current;
      if (noise_on)
        input_current += noise_current * gaussian();
      cmp_out <= #0.5 input_current > 0.0;
    end else
      cmp_out <= #0.5 1'b0;
  end

endmodule
