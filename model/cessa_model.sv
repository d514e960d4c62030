`timescale 1ns / 1ps

// Real-number model of Cessa around the controller's RTL, in SI units
module cessa_model (
    input logic clk,
    input logic rst_n
);

  // Parameters from the block extraction and the bench conditions
  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%g"}, value)) $fatal(1, "missing plusarg +%s", name);
    return value;
  endfunction

  real cp, rp, ip, frequency, cf, esr, vrect;
  // Switch tables, five points each: 0 top plate, 1 to 3 bottom plates, 4 short
  localparam int TOP = 0, SHORT = 4;
  real ron[0:24];
  real c_vp, c_vn, c_top[1:3], c_bottom[1:3];
  real zcd_threshold, zcd_delay, trim_lsb, zcd_offset;
  real phase_width[1:7], gap[1:6], phase_delay;
  real diode_is, diode_n, pmos_ron, diode_leak, temperature;

  initial begin
    cp        = required("cp");
    rp        = required("rp");
    ip        = required("ip");
    frequency = required("freq");
    cf        = required("cf");
    esr       = required("esr");
    vrect     = required("vrect");
    for (int k = 0; k <= 4; k++) begin
      ron[5 * TOP + k]   = required($sformatf("ron_top_%0d", k));
      ron[5 * SHORT + k] = required($sformatf("ron_short_%0d", k));
      for (int n = 1; n <= 3; n++) ron[5 * n + k] = required($sformatf("ron_bot%0d_%0d", n, k));
    end
    c_vp = required("c_vp");
    c_vn = required("c_vn");
    for (int n = 1; n <= 3; n++) begin
      c_top[n]    = required($sformatf("c_cf%0dt", n));
      c_bottom[n] = required($sformatf("c_cf%0db", n));
    end
    zcd_threshold = required("zcd_threshold");
    zcd_delay     = required("zcd_delay");
    trim_lsb      = required("trim_lsb");
    if (!$value$plusargs("zcd_offset=%g", zcd_offset)) zcd_offset = 0.0;
    phase_width[1] = required("phase_d1");
    phase_width[2] = required("phase_d2");
    phase_width[3] = required("phase_d3");
    phase_width[4] = required("phase_sh");
    phase_width[5] = required("phase_c3");
    phase_width[6] = required("phase_c2");
    phase_width[7] = required("phase_c1");
    for (int k = 1; k <= 6; k++) gap[k] = required($sformatf("gap_%0d", k));
    phase_delay = required("phase_delay");
    diode_is    = required("diode_is");
    diode_n     = required("diode_n");
    pmos_ron    = required("pmos_ron");
    diode_leak  = required("diode_leak");
    temperature = required("temperature");
  end

  // The pair's PMOS holds the high terminal at vrect while the harvester voltage exceeds its threshold.
  // The extraction gives no threshold, so a typical 5 V PMOS figure stands here.
  localparam real PAIR_THRESHOLD = 0.9;
  localparam real PI = 3.14159265358979;
  localparam real FINE_STEP = 1e-6;
  localparam real COARSE_STEP = 20e-6;

  // State
  real    v;             // harvester voltage vp - vn
  real    vp, vn;        // terminal voltages
  real    common_charge; // charge on the terminals' own capacitance while both float
  real    vf[1:3];       // flip capacitors, top minus bottom
  real    vt[1:3], vb[1:3];
  real    theta;         // source phase, rad
  real    time_s;
  real    harvested;     // energy into vrect, J
  real    rectified;     // charge through the pair into vrect, C
  int     flips_done;
  logic   switches = 1'b1;  // 0 for the full bridge
  int     terminal_state;   // 0 floating, 1 held by the pair, 2 conducting

  function automatic real vt_thermal();
    return 1.380649e-23 * (temperature + 273.15) / 1.602176634e-19;
  endfunction

  // Switch resistance over the swing, linear between the five extracted points
  function automatic real interpolate(input int which, input real node);
    real x;
    int k;
    x = 4.0 * node / vrect;
    if (x <= 0.0) return ron[5 * which];
    if (x >= 4.0) return ron[5 * which + 4];
    k = int'($floor(x));
    return ron[5 * which + k] + (x - k) * (ron[5 * which + k + 1] - ron[5 * which + k]);
  endfunction

  // Loop current of the rectifier's PMOS and NMOS diode at a harvester voltage magnitude. It is
  // solved on the diode voltage, where the loop equation is convex, so Newton from above converges.
  real diode_drop;
  function automatic real loop_current(input real magnitude);
    real excess, drop, residual, slope, n_vt;
    excess = magnitude - vrect;
    if (excess <= 0.0) begin
      diode_drop = 0.0;
      return 0.0;
    end
    n_vt = diode_n * vt_thermal();
    drop = excess;
    for (int iteration = 0; iteration < 60; iteration++) begin
      residual = drop + pmos_ron * diode_is * ($exp(drop / n_vt) - 1.0) - excess;
      slope    = 1.0 + pmos_ron * diode_is / n_vt * $exp(drop / n_vt);
      drop     = drop - residual / slope;
      if (residual < 1e-9) break;
    end
    diode_drop = drop;
    return diode_is * ($exp(drop / n_vt) - 1.0);
  endfunction

  function automatic real loop_conductance(input real current);
    return 1.0 / (pmos_ron + diode_n * vt_thermal() / (current + diode_is));
  endfunction

  // Leakage of a terminal to ground, scaled from the extracted figure at vrect/2
  function automatic real leak(input real node);
    return node > 0.0 ? diode_leak * node / (vrect / 2.0) : 0.0;
  endfunction

  function automatic real differential_capacitance();
    case (terminal_state)
      2: return cp;
      1: return cp + (v > 0.0 ? c_vn : c_vp);
      default: return cp + c_vp * c_vn / (c_vp + c_vn);
    endcase
  endfunction

  // Terminals: conducting, held by the pair, or floating on their own capacitance
  task automatic place_terminals();
    real magnitude, current, high, low;
    magnitude = v > 0.0 ? v : -v;
    if (magnitude > vrect) begin
      current = loop_current(magnitude);
      high = vrect + current * pmos_ron;
      low  = -diode_drop;
      terminal_state = 2;
    end else if (magnitude > PAIR_THRESHOLD) begin
      high = vrect;
      low  = vrect - magnitude;
      terminal_state = 1;
    end else begin
      terminal_state = 0;
    end
    if (terminal_state != 0) begin
      vp = v > 0.0 ? high : low;
      vn = v > 0.0 ? low : high;
      common_charge = c_vp * vp + c_vn * vn;
    end else begin
      vp = (common_charge + c_vn * v) / (c_vp + c_vn);
      vn = vp - v;
      // A diode holds the lower terminal at ground, for the picoamps that the floating terminals need
      if (vp < 0.0 || vn < 0.0) begin
        if (vp < vn) begin
          vn = vn - vp;
          vp = 0.0;
        end else begin
          vp = vp - vn;
          vn = 0.0;
        end
        common_charge = c_vp * vp + c_vn * vn;
      end
    end
  endtask

  // Phase generator: 0 idle, 1 to 3 d1 to d3, 4 sh, 5 to 7 c3 to c1
  int   phase = 0;
  logic flip_sel;
  logic done = 1'b0;
  logic start_model;
  int   stall_phase = 0;  // the bench may stall the chain in this phase, so that done never comes

  task automatic run_phases(input logic selection);
    flip_sel = selection;
    wait_fine(phase_delay);
    for (int k = 1; k <= 7; k++) begin
      phase = k;
      wait_fine(phase_width[k]);
      while (k == stall_phase) wait_fine(phase_width[k]);
      phase = 0;
      if (k < 7) wait_fine(gap[k]);
    end
    flips_done++;
    done = 1'b1;
  endtask

  // Fine steps through a flip, so that every phase boundary falls on a step
  task automatic wait_fine(input real duration);
    int count;
    count = int'($ceil(duration / FINE_STEP));
    if (count < 1) count = 1;
    repeat (count) begin
      #(duration / count * 1e9);
      catch_up();
    end
  endtask

  // Phase k of selection sel: which flip capacitor, and +1 if its top plate meets vp
  function automatic int phase_capacitor(input int k);
    return k <= 3 ? k : 8 - k;
  endfunction

  function automatic int top_to_vp(input int k, input logic selection);
    return (k <= 3) ^ selection ? 1 : -1;
  endfunction

  // One step of the harvester, the rectifier and the switch in use
  task automatic advance(input real dt);
    real cd, theta_next, source_charge, current, conductance, total, drive, settle, moved;
    real magnitude, sign, loop_r, top_r, bottom_r, series, difference, charge, u, step_leak;
    real top_node, bottom_node, top_next, bottom_next, top_charge, bottom_charge, loop_i;
    int n, side;

    // Source charge over the step, integrated exactly
    theta_next = theta + 2.0 * PI * frequency * dt;
    source_charge = ip / (2.0 * PI * frequency) * ($cos(theta) - $cos(theta_next));
    theta = theta_next;
    time_s = time_s + dt;

    // Harvester and rectifier, linearised at the step's start and integrated exactly
    cd = differential_capacitance();
    magnitude = v > 0.0 ? v : -v;
    sign = v >= 0.0 ? 1.0 : -1.0;
    current = loop_current(magnitude);
    conductance = current > 0.0 ? loop_conductance(current) : 0.0;
    step_leak = 0.0;
    if (terminal_state == 1) step_leak = sign * leak(vrect - magnitude);
    total = 1.0 / rp + conductance + (terminal_state == 0 ? diode_leak / vrect : 0.0)
            + (terminal_state == 1 ? 2.0 * diode_leak / vrect : 0.0);
    drive = source_charge / dt - v / rp - sign * current + step_leak
            - (terminal_state == 0 ? v * diode_leak / vrect : 0.0);
    settle = 1.0 - $exp(-total * dt / cd);
    moved = drive / total * settle;
    v = v + moved;
    if (current > 0.0) begin
      charge = current * dt + conductance * sign * drive / total * (dt - cd / total * settle);
      if (charge > 0.0) begin
        rectified = rectified + charge;
        harvested = harvested + vrect * charge;
      end
    end

    // The pair supplies the held terminal's leakage from vrect
    if (terminal_state != 0) harvested = harvested - vrect * leak(vrect) * dt;
    else common_charge = common_charge - (leak(vp) + leak(vn)) * dt;

    // Switch phase: the loop through both switches relaxes exactly
    if (switches && phase == 4) begin
      // A PMOS switch conducts by the higher of its two ends (its source), an NMOS by the lower.
      loop_r = 0.5 * interpolate(SHORT, vp > vn ? vp : vn);
      v = v * $exp(-dt / (loop_r * cd));
    end else if (switches && phase != 0) begin
      n = phase_capacitor(phase);
      side = top_to_vp(phase, flip_sel);
      top_node = side > 0 ? vp : vn;
      bottom_node = side > 0 ? vn : vp;
      top_r = interpolate(TOP, top_node > vt[n] ? top_node : vt[n]);
      bottom_r = interpolate(n, bottom_node < vb[n] ? bottom_node : vb[n]);
      loop_r = top_r + bottom_r + esr;
      series = cd * cf / (cd + cf);
      u = side * v;
      difference = u - vf[n];
      charge = series * difference * (1.0 - $exp(-dt / (loop_r * series)));
      u = u - charge / cd;
      vf[n] = vf[n] + charge / cf;
      v = side * u;
      place_terminals();

      // Each plate's own capacitance charges from the terminal it meets
      loop_i = (u - vf[n]) / loop_r;
      top_node = side > 0 ? vp : vn;
      bottom_node = side > 0 ? vn : vp;
      top_next = top_node - loop_i * top_r;
      bottom_next = bottom_node + loop_i * bottom_r;
      top_charge = c_top[n] * (top_next - vt[n]);
      bottom_charge = c_bottom[n] * (bottom_next - vb[n]);
      vt[n] = top_next;
      vb[n] = bottom_next;
      draw(side > 0 ? 1 : 0, top_charge, cd);
      draw(side > 0 ? 0 : 1, bottom_charge, cd);
    end
    place_terminals();
  endtask

  // Charge drawn from a terminal (1 vp, 0 vn). vrect supplies a held terminal, and Cp the others.
  task automatic draw(input int positive, input real charge, input real cd);
    logic high_side, held;
    high_side = (v > 0.0) == (positive == 1);
    held = (terminal_state == 1 && high_side) || terminal_state == 2;
    if (held) begin
      if (high_side) harvested = harvested - vrect * charge;
    end else begin
      v = v - (positive == 1 ? 1.0 : -1.0) * charge / cd;
      if (terminal_state == 0) common_charge = common_charge - charge;
    end
  endtask

  // Comparator: the selected terminal, or ground while cal is closed, against the trimmed threshold
  logic sel, cal, ratio, start, cal_done;
  logic [4:0] trim;
  logic compare_raw = 1'b0, cmp = 1'b0;
  logic hold_compare = 1'b0;  // the bench may hold cmp high
  real  residual, threshold, comparator_input;

  always @* begin
    residual = zcd_offset - (real'(trim) - 16.0) * trim_lsb;
    threshold = (ratio === 1'b1 ? zcd_threshold : 0.0) + residual;
  end

  always @(compare_raw or hold_compare) cmp <= #(zcd_delay * 1e9) compare_raw | hold_compare;

  // Controller, or the bench in its place
  logic bench_fires = 1'b0;
  logic bench_start = 1'b0;
  logic bench_sel = 1'b0;

  cessa_ctrl ctrl (
      .clk,
      .rst_n,
      .cmp,
      .done,
      .sel,
      .cal,
      .ratio,
      .start,
      .trim,
      .cal_done
  );

  assign start_model = bench_fires ? bench_start : start;

  always @(posedge start_model) begin : flip_run
    catch_up();
    done = 1'b0;
    run_phases(bench_fires ? bench_sel : sel);
  end

  // A start that falls before done, as at a reset, stops the chain where it is
  always @(negedge start_model) begin
    if (phase != 0 || done !== 1'b1) begin
      catch_up();
      disable flip_run;
      phase = 0;
    end
    #1000 done = 1'b0;
  end

  // The state is advanced lazily to the present: coarse steps between flips, fine ones inside
  task automatic catch_up();
    real dt;
    dt = $realtime * 1e-9 - time_s;
    if (dt > 1e-12) advance(dt);
    comparator_input = cal === 1'b1 ? 0.0 : (sel === 1'b1 ? vp : vn);
    compare_raw = comparator_input > threshold;
  endtask

  initial begin
    theta = 0.0;
    time_s = 0.0;
    harvested = 0.0;
    rectified = 0.0;
    flips_done = 0;
    v = 0.0;
    common_charge = 0.0;
    for (int n = 1; n <= 3; n++) begin
      vf[n] = 0.0;
      vt[n] = 0.0;
      vb[n] = 0.0;
    end
    place_terminals();
    forever begin
      #(COARSE_STEP * 1e9);
      catch_up();
    end
  end

  // Preset from the bench: harvester voltage, flip capacitors, source phase in degrees.
  // Each top plate starts at the terminal it meets first, so only the loop moves it at d1.
  task automatic preset(input real harvester, input real cf1, input real cf2, input real cf3, input real degrees);
    real caps[1:3];
    catch_up();
    caps[1] = cf1;
    caps[2] = cf2;
    caps[3] = cf3;
    v = harvester;
    theta = degrees * PI / 180.0;
    common_charge = 0.0;
    place_terminals();
    for (int n = 1; n <= 3; n++) begin
      vf[n] = caps[n];
      vt[n] = v >= 0.0 ? vp : vn;
      vb[n] = vt[n] - vf[n];
    end
  endtask

  // Mirror the harvester and the source about the vp-vn axis
  task automatic mirror();
    catch_up();
    v = -v;
    theta = theta + PI;
    common_charge = c_vp * vn + c_vn * vp;
    place_terminals();
  endtask

  function automatic real source_degrees();
    return theta * 180.0 / PI;
  endfunction

endmodule
