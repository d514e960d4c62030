`timescale 1ns / 1ps

// Outputs of the controller that are unknown in reset and after it, inputs held low
module tb_reset;
  localparam real CLOCK_NS = 1e9 / 32768.0;

  logic clk = 1'b0, rst_n = 1'bx, cmp = 1'b0, done = 1'b0;
  logic sel, cal, ratio, start, cal_done;
  logic [4:0] trim;
  always #(CLOCK_NS / 2) clk = !clk;

  cessa_ctrl dut (.*);

  int unknown = 0;
  task automatic count(input string when);
    logic [9:0] outputs;
    outputs = {sel, cal, ratio, start, trim, cal_done};
    for (int k = 0; k < 10; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
        unknown++;
        $display("unknown output bit %0d of {sel, cal, ratio, start, trim, cal_done} %s", 9 - k, when);
      end
  endtask

  // Reset comes up low from an unknown level, as at power-up
  initial begin
    #1 rst_n = 1'b0;
    #(CLOCK_NS / 4);
    count("in reset before the first clock");
    repeat (3) @(posedge clk);
    #1 count("in reset");
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1 count("two cycles after reset");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
