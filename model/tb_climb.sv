`timescale 1ns / 1ps

// The controller flipping with rst_n high while the storage capacitor charges with no load. vrect
// is a fixed level inside the model, so the bench moves it once a source period by the net charge
// that the period delivered.
module tb_climb;
  localparam real CLOCK_NS = 1e9 / 32768.0;

  logic clk = 1'b0, rst_n = 1'b0;
  initial forever #(CLOCK_NS / 2) clk = !clk;

  cessa_model model (.clk, .rst_n);

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%g"}, value)) $fatal(1, "missing plusarg +%s", name);
    return value;
  endfunction

  real storage, load, period, energy, charge;
  int periods;

  // Flips by kind, sampled between clock edges
  int armed = 0, restarted = 0;
  always @(negedge clk) begin
    if (rst_n === 1'b1 && model.ctrl.armed_fire) armed++;
    if (rst_n === 1'b1 && model.ctrl.restart) restarted++;
  end

  initial begin
    storage = required("storage");
    load = required("load");
    periods = int'(required("periods"));
    if (storage <= 0.0 || load < 0.0 || periods < 1) $fatal(1, "storage, load or periods out of range");
    #1;
    model.preset(required("v"), required("cf1"), required("cf2"), required("cf3"), required("degrees"));
    period = 1.0 / model.frequency;
    #(3 * CLOCK_NS) rst_n = 1'b1;

    // Period boundaries fall near 100 degrees of the source, away from the flips at its zero crossings
    for (int k = 1; k <= periods; k++) begin
      energy = model.harvested;
      #(period * 1e9);
      model.catch_up();
      charge = (model.harvested - energy) / model.vrect - load * period;
      model.vrect = model.vrect + charge / storage;
      $display("climb %0d %.9g %.9g %0d %0d %0d", k, model.time_s, model.vrect, model.flips_done, armed, restarted);
    end
    $finish;
  end
endmodule
