`timescale 1ns / 1ps

// Self-checking testbench of cessa_ctrl with a behavioural comparator and harvester.
module tb_cessa_ctrl;
  localparam real CLOCK_NS = 30517.578;
  localparam real LSB_MV = 1.7;

  logic clk = 0, rst_n = 0, cmp = 0, done = 0;
  logic sel, cal, ratio, start, cal_done;
  logic [4:0] trim;

  cessa_ctrl dut (.*);

  always #(CLOCK_NS / 2) clk = !clk;

  // Comparator: threshold moves down by one LSB a code, and to -150 mV at the operating ratio
  real offset_mv = 0.0;
  real threshold_mv;
  real vp_mv = 0.0, vn_mv = 0.0;
  always_comb threshold_mv = (ratio ? -150.0 : 0.0) + offset_mv - (real'(trim) - 16.0) * LSB_MV;
  always #1000 cmp = (cal ? 0.0 : (sel ? vp_mv : vn_mv)) > threshold_mv;

  // Phase generator: done 400 us after start, low again after start falls, or never while lost
  bit lose_done = 0;
  always @(posedge start) begin
    if (!lose_done) begin
      #400000 done = 1;
      wait (!start);
      #20000 done = 0;
    end
  end

  int failures = 0, checks = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0.3f ms", what, $realtime / 1e6);
    end
  endtask

  // Harvester: which terminal conducts, or none
  int conducting = -1;  // -1 none, 0 vn low (sel 0), 1 vp low (sel 1)
  always #2000 begin
    vn_mv = conducting == 0 ? -300.0 : 1200.0;
    vp_mv = conducting == 1 ? -300.0 : 1200.0;
  end

  // sel reaches the phase generator's decode, which starts d1 as start rises: it settles a
  // cycle before start, holds until done falls, and changes at most once in a time step.
  realtime sel_changed = -1.0e12;
  always @(sel) begin
    if (rst_n === 1'b1) begin
      check($realtime != sel_changed, $sformatf("sel changes once at %0.6f ms", $realtime / 1e6));
      check(start !== 1'b1 && done !== 1'b1, "sel holds while start or done is high");
    end
    sel_changed = $realtime;
  end
  always @(posedge start) begin
    realtime rose;
    rose = $realtime;
    #1 check(rose - sel_changed > CLOCK_NS - 1.0, $sformatf("sel settled %0.1f us before start rose", (rose - sel_changed) / 1e3));
  end

  int fires = 0;
  bit verbose = 0;
  logic last_sel;
  logic fired_sel[$];
  always @(posedge start) begin
    fires++;
    last_sel = sel;
    fired_sel.push_back(sel);
    if (verbose) $display("fire %0d at %0.3f ms sel %0d period %0d", fires, $realtime / 1e6, sel, dut.period);
  end


  task automatic reset_and_calibrate(input real offset, output int cycles);
    offset_mv = offset;
    rst_n = 0;
    repeat (3) @(posedge clk);
    #100 rst_n = 1;
    cycles = 0;
    while (!cal_done) begin
      @(posedge clk);
      cycles++;
      #1;
    end
  endtask

  int cycles;
  real residual;
  real offsets[5] = '{-22.0, -7.3, 0.4, 5.1, 24.0};
  realtime ended, rose;
  initial begin
    // Calibration over the trim range
    foreach (offsets[i]) begin
      reset_and_calibrate(offsets[i], cycles);
      check((^{sel, cal, ratio, start, trim, cal_done}) !== 1'bx, $sformatf("no unknown output after reset (%b %b %b %b %b %b)", sel, cal, ratio, start, trim, cal_done));
      residual = offsets[i] - (real'(trim) - 16.0) * LSB_MV;
      check(cycles == 53, $sformatf("cal_done after %0d cycles", cycles));
      check(residual > -0.01 && residual < LSB_MV + 0.01, $sformatf("residual %0.2f mV at offset %0.1f", residual, offsets[i]));
      check(!cal && ratio, "cal switch open and operating ratio after calibration");
    end

    // Harvesting: conduction ends every half period, on alternating terminals
    conducting = 0;
    reset_and_calibrate(3.0, cycles);
    fires = 0;
    for (int flip = 1; flip <= 6; flip++) begin
      #20ms conducting = -1;
      ended = $realtime;
      wait (start);
      check($realtime - ended < 200us, $sformatf("flip %0d fired %0.1f us after conduction ended", flip, ($realtime - ended) / 1e3));
      check(last_sel == (flip + 1) % 2, $sformatf("flip %0d fired with sel %0d", flip, last_sel));
      wait (!done && !start);
      #200us check(sel == !last_sel, "sel toggles after each flip");
      if (flip < 6) conducting = sel;
      #1.3ms;
    end
    check(fires == 6, $sformatf("six flips for six ends of conduction, saw %0d", fires));

    // Restart: conduction stops for good, yet flips continue about every half period
    fires = 0;
    conducting = -1;
    #30ms check(fires == 1, $sformatf("one restart within a measured half period, saw %0d", fires));
    check(last_sel == 0, "the restart fires with the selection that the last flip left");
    // 17/16, 7/4 and 3/2 half periods apart, then every 17/16
    #100ms check(fires == 4, $sformatf("four restarts within 130 ms, saw %0d", fires));
    begin
      int repeats = 0;
      for (int i = fired_sel.size() - 3; i < fired_sel.size(); i++) repeats += fired_sel[i] == fired_sel[i-1];
      check(repeats == 0, $sformatf("restarts alternate their selection, saw %0d repeats", repeats));
    end

    // Probe from reset with nothing conducting
    conducting = -1;
    reset_and_calibrate(0.0, cycles);
    fires = 0;
    #30ms check(fires == 1, $sformatf("a probe with nothing conducting still fires, saw %0d", fires));

    // Watchdog: done never comes, so start falls after FLIP_CYCLES and the probe arms again
    conducting = 0;
    reset_and_calibrate(0.0, cycles);
    lose_done = 1;
    #20ms conducting = -1;
    wait (start);
    rose = $realtime;
    fork
      wait (!start);
      #5ms;
    join_any
    disable fork;
    // The longest flip over mismatch returns done 23 cycles after start
    check(!start && ($realtime - rose) / CLOCK_NS > 24.0 && ($realtime - rose) / CLOCK_NS < 34.0,
          $sformatf("a flip without done ends after %0.1f cycles", ($realtime - rose) / CLOCK_NS));
    lose_done = 0;
    #200us check(dut.state == dut.PROBE, "the probe follows a flip without done");
    fires = 0;
    conducting = 1;
    #20ms conducting = -1;
    ended = $realtime;
    #200us check(fires == 1 && last_sel == 1, $sformatf("%0d armed flips with sel %0d after the probe", fires, last_sel));

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end
endmodule
