`timescale 1ns / 1ps

module tb_run;
  localparam real CLOCK_NS = 1e9 / 32768.0;

  // The clock stops where the controller stays in reset, which saves most of a run's events
  logic clk = 1'b0, rst_n = 1'b0, clock_on = 1'b0;
  initial forever begin
    wait (clock_on);
    #(CLOCK_NS / 2) clk = !clk;
  end

  cessa_model model (.clk, .rst_n);

  string mode;
  real harvester, caps[1:3], delta, degrees;

  function automatic real plusarg(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%g"}, value)) return value;
    return fallback;
  endfunction

  // One flip fired by the bench, with the source crossing zero at start unless +degrees gives its phase
  task automatic bench_flip(input real voltage, input real cf1, input real cf2, input real cf3);
    real phase;
    phase = plusarg("degrees", voltage >= 0.0 ? 180.0 : 0.0);
    model.preset(voltage, cf1, cf2, cf3, phase);
    model.bench_sel = voltage >= 0.0 ? 1'b0 : 1'b1;
    model.bench_start = 1'b1;
    wait (model.done === 1'b1);
    model.catch_up();
    model.bench_start = 1'b0;
    #2000;
  endtask

  // Energy into vrect over whole source periods after the settling ones
  real period, energy_start, rectified_start, settle_periods, measure_periods, fire_zero;
  int flips_start;
  real last_theta;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "missing plusarg +mode");
    harvester = plusarg("v", 0.0);
    caps[1] = plusarg("cf1", 0.0);
    caps[2] = plusarg("cf2", 0.0);
    caps[3] = plusarg("cf3", 0.0);
    #1;
    if (mode == "flip") begin
      model.bench_fires = 1'b1;
      bench_flip(harvester, caps[1], caps[2], caps[3]);
      $display("v_before = %.9g", harvester);
      $display("v_after = %.9g", model.v);
      $display("flip_coefficient = %.9g", -model.v / harvester);
      for (int n = 1; n <= 3; n++) $display("cf%0d = %.9g", n, model.vf[n]);
    end else if (mode == "chain") begin
      model.bench_fires = 1'b1;
      delta = plusarg("delta", 0.01);
      for (int preset = 0; preset <= 3; preset++) begin
        real moved[1:3];
        for (int n = 1; n <= 3; n++) moved[n] = caps[n] + (n == preset ? delta : 0.0);
        bench_flip(harvester, moved[1], moved[2], moved[3]);
        for (int n = 1; n <= 3; n++) $display("chain_%0d_cf%0d = %.9g", preset, n, model.vf[n]);
        $display("chain_%0d_v = %.9g", preset, model.v);
      end
    end else if (mode == "harvest") begin
      degrees = plusarg("degrees", 100.0);
      settle_periods = plusarg("settle_periods", 3.0);
      measure_periods = plusarg("measure_periods", 2.0);
      fire_zero = plusarg("fire_zero", 0.0);
      if (plusarg("bridge", 0.0) != 0.0) begin
        model.switches = 1'b0;
        fire_zero = 1.0;
      end
      model.preset(harvester, caps[1], caps[2], caps[3], degrees);
      period = 1.0 / model.frequency;
      if (fire_zero != 0.0) begin
        model.bench_fires = 1'b1;
        fork
          forever begin
            last_theta = model.theta;
            #(CLOCK_NS);
            model.catch_up();
            // Fire as the source current crosses zero, with sel for the terminal that conducted
            if ($floor(model.theta / 3.14159265358979) != $floor(last_theta / 3.14159265358979)) begin
              model.bench_sel = model.v >= 0.0 ? 1'b0 : 1'b1;
              model.bench_start = 1'b1;
              wait (model.done === 1'b1);
              model.bench_start = 1'b0;
            end
          end
        join_none
      end else begin
        clock_on = 1'b1;
        #(3 * CLOCK_NS) rst_n = 1'b1;
      end
      #(settle_periods * period * 1e9);
      model.catch_up();
      energy_start = model.harvested;
      rectified_start = model.rectified;
      flips_start = model.flips_done;
      #(measure_periods * period * 1e9);
      model.catch_up();
      $display("power_nw = %.9g", (model.harvested - energy_start) / (measure_periods * period) * 1e9);
      $display("current_na = %.9g", (model.rectified - rectified_start) / (measure_periods * period) * 1e9);
      $display("flips = %0d", model.flips_done - flips_start);
      for (int n = 1; n <= 3; n++) $display("cf%0d = %.9g", n, model.vf[n]);
    end else begin
      $fatal(1, "unknown mode %s", mode);
    end
    $finish;
  end
endmodule
