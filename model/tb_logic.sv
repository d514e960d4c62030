`timescale 1ns / 1ps

// Self-checking bench of the controller in the model, one PASS or FAIL line a case
module tb_logic;
  localparam real CLOCK_NS = 1e9 / 32768.0;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0, rst_n = 1'b0;
  always #(CLOCK_NS / 2) clk = !clk;

  cessa_model model (.clk, .rst_n);

  function automatic real plusarg(input string name);
    real value;
    if (!$value$plusargs({name, "=%g"}, value)) $fatal(1, "missing plusarg +%s", name);
    return value;
  endfunction

  real vrect, frequency, period, steady[1:3];
  // Calibration and steady flipping apart from the restart and recovery cases
  int failures = 0, cases = 0, steady_failures = 0;
  bit steady_case = 1'b0;

  task automatic verdict(input bit ok, input string name, input string detail);
    cases++;
    if (!ok) failures++;
    if (!ok && steady_case) steady_failures++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  // At least a nanosecond, so that a crossing just reached is not met again
  task automatic wait_until(input real time_s);
    if (time_s > now_s() + 1e-9) #((time_s - now_s()) * 1e9);
    else #1;
  endtask

  // Flips, sampled between clock edges: the controller acts on them at the next rising edge
  real  armed_times[$];
  int   restarts = 0;
  event armed;
  always @(negedge clk) begin
    if (rst_n === 1'b1 && model.ctrl.armed_fire) begin
      armed_times.push_back(now_s() + CLOCK_NS / 2 * 1e-9);
      ->armed;
    end
    if (rst_n === 1'b1 && model.ctrl.restart) restarts++;
  end

  function automatic int armed_between(input real from, input real to);
    int count = 0;
    foreach (armed_times[k]) if (armed_times[k] >= from && armed_times[k] < to) count++;
    return count;
  endfunction

  function automatic real first_armed_after(input real from);
    foreach (armed_times[k]) if (armed_times[k] >= from) return armed_times[k];
    return -1.0;
  endfunction

  // Next zero crossing of the source current after the present time
  function automatic real next_crossing();
    real theta;
    theta = model.theta + 2.0 * PI * frequency * (now_s() - model.time_s);
    return now_s() + (($floor(theta / PI) + 1.0) * PI - theta) / (2.0 * PI * frequency);
  endfunction

  // A new case: reset held, the source at its frequency, the harvester and capacitors preset
  task automatic begin_case(input real harvester, input bit charged);
    rst_n = 1'b0;
    model.bench_start = 1'b0;
    model.hold_compare = 1'b0;
    #(2 * CLOCK_NS);
    model.bench_fires = 1'b1;
    model.frequency = frequency;
    if (charged) model.preset(harvester, steady[1], steady[2], steady[3], 100.0);
    else model.preset(harvester, 0.0, 0.0, 0.0, 100.0);
    armed_times.delete();
    restarts = 0;
  endtask

  // The bench flips at the source's zero crossings while the controller is held in reset
  task automatic hold_reset_until(input real release_at, input bit flipping);
    real crossing;
    forever begin
      // A crossing at the release itself is left to the controller
      crossing = next_crossing();
      if (crossing >= release_at - 1e-6) break;
      wait_until(crossing);
      if (flipping) begin
        model.catch_up();
        model.bench_sel = model.v >= 0.0 ? 1'b0 : 1'b1;
        model.bench_start = 1'b1;
        wait (model.done === 1'b1);
        model.bench_start = 1'b0;
        #2000;
      end
    end
    wait_until(release_at);
    model.bench_fires = 1'b0;
    rst_n = 1'b1;
  endtask

  // Every window of a quarter period about a crossing holds one armed flip, and nothing restarts
  task automatic steady_flipping(input real from, input int crossings, output bit ok, output string detail);
    real crossing;
    int seen, restarts_before;
    ok = 1'b1;
    detail = "";
    restarts_before = restarts;
    wait_until(from);
    for (int k = 1; k <= crossings; k++) begin
      crossing = next_crossing();
      wait_until(crossing + period / 4);
      seen = armed_between(crossing - period / 4, crossing + period / 4);
      if (seen != 1 && ok) begin
        ok = 1'b0;
        detail = $sformatf("crossing %0d at %.2f ms has %0d armed flips", k, crossing * 1e3, seen);
      end
    end
    if (ok && restarts != restarts_before) begin
      ok = 1'b0;
      detail = $sformatf("%0d restart flips among them", restarts - restarts_before);
    end
  endtask

  function automatic string where(input real degrees);
    string text;
    text = $sformatf("vrect %.1f V, %.0f Hz", vrect, frequency);
    if (degrees >= 0.0) text = {text, $sformatf(", %.0f degrees", degrees)};
    return text;
  endfunction

  // Calibration: the code found against the best code for each placed offset
  task automatic calibration(input real offset);
    int cycles, best, code;
    real lsb;
    lsb = model.trim_lsb;
    rst_n = 1'b0;
    model.zcd_offset = offset;
    #(3 * CLOCK_NS) rst_n = 1'b1;
    cycles = 0;
    while (model.cal_done !== 1'b1 && cycles < 100) begin
      @(posedge clk);
      #1 cycles++;
    end
    best = 0;
    for (int c = 1; c < 32; c++)
      if (magnitude(offset - (c - 16) * lsb) < magnitude(offset - (best - 16) * lsb)) best = c;
    code = model.trim;
    steady_case = 1'b1;
    verdict(model.cal_done === 1'b1 && code - best <= 1 && best - code <= 1,
            $sformatf("calibration offset %+.1f mV", offset * 1e3),
            $sformatf("code %0d, best %0d, residual %+.2f mV, cal_done after %0d cycles",
                      code, best, (offset - (code - 16) * lsb) * 1e3, cycles));
    steady_case = 1'b0;
    model.zcd_offset = 0.0;
  endtask

  // Steady state from reset: every crossing flipped
  task automatic every_crossing();
    bit ok;
    string detail;
    begin_case(vrect + 0.3, 1'b1);
    hold_reset_until(now_s() + 3 * CLOCK_NS * 1e-9, 1'b0);
    steady_flipping(now_s(), 20, ok, detail);
    if (ok) detail = "20 crossings, 20 armed flips";
    steady_case = 1'b1;
    verdict(ok, {"every crossing flipped, ", where(-1.0)}, detail);
    steady_case = 1'b0;
  endtask

  // Reset released at a phase of the source, the capacitors charged or empty
  task automatic restart(input real degrees, input bit charged, input int allowed);
    real release_at, first;
    string name, detail;
    // Release at the phase on or after 280 degrees, so the bench has flipped once before
    release_at = degrees;
    while (release_at < 280.0) release_at += 360.0;
    begin_case(charged ? vrect + 0.3 : 0.0, charged);
    release_at = now_s() + (release_at - 100.0) / 360.0 * period;
    hold_reset_until(release_at, charged);
    first = -1.0;
    while (now_s() < release_at + allowed * period && first < 0.0) begin
      #(period / 8 * 1e9);
      first = first_armed_after(release_at);
    end
    if (first >= 0.0)
      detail = $sformatf("first armed flip after %.2f periods, %0d restart flips before it",
                         (first - release_at) / period, restarts);
    else detail = $sformatf("no armed flip within %0d periods, %0d restart flips", allowed, restarts);
    name = charged ? "restart, capacitors charged, " : "restart, capacitors empty, ";
    verdict(first >= 0.0 && first <= release_at + allowed * period, {name, where(degrees)}, detail);
  endtask

  // Watchdog: the chain stalls in d2 with a flip capacitor across the harvester, and done never
  // comes. The flip must end within the bound, leave the chain at rest, and the controller fire again.
  task automatic watchdog();
    real rose, fell, cycles;
    bit ok;
    string detail;
    begin_case(vrect + 0.3, 1'b1);
    hold_reset_until(now_s() + 3 * CLOCK_NS * 1e-9, 1'b0);
    steady_flipping(now_s(), 2, ok, detail);
    steady_case = 1'b1;
    if (!ok) begin
      verdict(1'b0, {"flip watchdog, ", where(-1.0)}, {"not steady before the stall: ", detail});
      steady_case = 1'b0;
      return;
    end
    model.stall_phase = 2;
    @(posedge model.start);
    rose = now_s();
    fork
      @(negedge model.start);
      #(5e6);
    join_any
    disable fork;
    fell = now_s();
    cycles = (fell - rose) / (CLOCK_NS * 1e-9);
    model.stall_phase = 0;
    #(CLOCK_NS / 2);
    ok = model.start === 1'b0 && cycles > 24.0 && cycles < 34.0 && model.phase == 0 && model.done === 1'b0;
    detail = $sformatf("start high for %.1f cycles, then phase %0d and done %b", cycles, model.phase, model.done);
    if (ok) begin
      fork
        @(posedge model.start);
        #(period * 1e9);
      join_any
      disable fork;
      ok = model.start === 1'b1;
      if (ok) detail = {detail, $sformatf(", fired again after %.2f periods", (now_s() - fell) / period)};
      else detail = {detail, ", no flip within a period"};
    end
    verdict(ok, {"flip watchdog, ", where(-1.0)}, detail);
    steady_case = 1'b0;
  endtask

  // A disturbance at steady state: the controller must arm again and flip steadily
  task automatic recovery(input bit mirror);
    real crossing, disturbed, first;
    bit ok;
    string detail, name;
    name = mirror ? "wrong polarity, " : "unarmed half cycle, ";
    begin_case(vrect + 0.3, 1'b1);
    hold_reset_until(now_s() + 3 * CLOCK_NS * 1e-9, 1'b0);
    steady_flipping(now_s(), 2, ok, detail);
    if (!ok) begin
      verdict(1'b0, {name, where(-1.0)}, {"not steady before the disturbance: ", detail});
      return;
    end
    if (mirror) begin
      // Once the next flip is over, the harvester turns over, and the controller watches the high terminal
      @(armed);
      wait (model.ctrl.state == 3'd2);
      model.mirror();
      disturbed = now_s();
    end else begin
      // cmp held high over the next conduction window, so nothing arms in it
      crossing = next_crossing();
      model.hold_compare = 1'b1;
      wait_until(crossing + period / 4);
      model.hold_compare = 1'b0;
      disturbed = crossing;
    end
    first = -1.0;
    while (now_s() < disturbed + 3 * period && first < 0.0) begin
      #(period / 8 * 1e9);
      first = first_armed_after(disturbed);
    end
    if (first < 0.0 || first > disturbed + 3 * period) begin
      verdict(1'b0, {name, where(-1.0)}, $sformatf("no armed flip within 3 periods, %0d restart flips", restarts));
      return;
    end
    steady_flipping(first + period / 4, 4, ok, detail);
    if (ok) detail = "4 crossings flipped";
    verdict(ok, {name, where(-1.0)}, {$sformatf("armed again after %.2f periods, then ", (first - disturbed) / period), detail});
  endtask

  initial begin
    #1;
    vrect = plusarg("vrect");
    if (plusarg("calibration") != 0.0) begin
      for (int millivolts = -20; millivolts <= 20; millivolts += 5) calibration(millivolts * 1e-3);
    end else begin
      frequency = plusarg("freq");
      period = 1.0 / frequency;
      for (int n = 1; n <= 3; n++) steady[n] = plusarg($sformatf("steady_cf%0d", n));
      every_crossing();
      watchdog();
      for (int degrees = 0; degrees < 360; degrees += 30) restart(degrees, 1'b1, 3);
      for (int degrees = 0; degrees < 360; degrees += 30) restart(degrees, 1'b0, 10);
      if (vrect >= 5.0) recovery(1'b0);
      recovery(1'b1);
    end
    $display("cases = %0d", cases);
    $display("steady_failures = %0d", steady_failures);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
