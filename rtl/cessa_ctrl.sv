`timescale 1ns / 1ps

// Control of the Cessa flip front end. After reset we let the bias and the
// comparator's gate line settle, then trim the comparator with a 5-bit
// successive-approximation search on a grounded input, and switch in the
// operating threshold. From then on we watch the low harvester terminal: it
// arms when the terminal reads below threshold (rectifier conducting) and
// fires a flip when it reads above threshold on two samples in a row. If
// nothing arms within a measured half period, a restart flip is fired with
// the present selection, so a single missed flip never stops harvesting.
module cessa_ctrl #(
    parameter int WAIT_CYCLES  = 12,
    parameter int BIT_CYCLES   = 8,
    parameter int DWELL_CYCLES = 8,
    parameter int DEFAULT_HALF = 745,
    parameter int SLIP_AFTER   = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       done,
    output logic       sel,
    output logic       cal,
    output logic       ratio,
    output logic       start,
    output logic [4:0] trim,
    output logic       cal_done
);

  typedef enum logic [2:0] {
    CALIBRATE = 3'd0,
    PROBE     = 3'd1,
    WATCH     = 3'd2,
    ARMED     = 3'd3,
    ABOVE     = 3'd4,
    FIRE      = 3'd5,
    RELEASE   = 3'd6
  } state_t;

  localparam int SEARCH_END = WAIT_CYCLES + 5 * BIT_CYCLES;

  state_t     state;
  logic [1:0] cmp_sync;
  logic [1:0] done_sync;
  logic [9:0] timer;
  logic [9:0] period;
  logic [1:0] restarts;
  logic       held_sel;
  logic       last_armed;
  logic       calibrated;
  logic       firing;

  wire        cmp_high  = cmp_sync[1];
  wire        done_high = done_sync[1];
  wire [10:0] limit     = 11'(period) + 11'(period >> 4);
  wire        timeout   = 11'(timer) >= limit || timer == '1;
  wire        searching = !calibrated;
  wire        probe_sel = held_sel ^ timer[3];
  wire        probe_end = timer[2:0] == 3'(DWELL_CYCLES - 1);

  // Events
  wire armed_fire = state == ABOVE && cmp_high;
  wire restart    = (state == PROBE || state == WATCH) && timeout;
  wire probe_arm  = state == PROBE && !timeout && probe_end && !cmp_high;
  wire fire_now   = armed_fire || restart;
  wire flip_ended = state == RELEASE && !done_high;
  wire flip_done  = state == FIRE && done_high;

  // Calibration search
  // The free-running timer counts the cycles of the search too.
  wire [9:0] search_cycle = timer - 10'(WAIT_CYCLES);
  wire [2:0] bit_index    = 3'(3'd4 - 3'(search_cycle / 10'(BIT_CYCLES)));
  wire       bit_end      = timer >= 10'(WAIT_CYCLES) && int'(timer) < SEARCH_END
                            && search_cycle % 10'(BIT_CYCLES) == 10'(BIT_CYCLES - 1);

  // The outputs that reach the analog blocks come straight from flip-flops: a decode of the
  // state would glitch while several of its bits change, and close the cal switch or start a flip.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim       <= 5'b10000;
      calibrated <= 1'b0;
    end else if (searching) begin
      if (int'(timer) == SEARCH_END) calibrated <= 1'b1;
      if (bit_end) begin
        // A high comparator with the input grounded means the code is too high.
        if (cmp_high) trim[bit_index] <= 1'b0;
        if (bit_index != 3'd0) trim[bit_index-3'd1] <= 1'b1;
      end
    end
  end

  // Synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cmp_sync <= '0;
    else cmp_sync <= {cmp_sync[0], cmp};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) done_sync <= '0;
    else done_sync <= {done_sync[0], done};
  end

  // Sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= CALIBRATE;
      timer <= '0;
    end else begin
      if (timer != '1) timer <= timer + 10'd1;
      if (fire_now) begin
        state <= FIRE;
        timer <= '0;
      end else begin
        case (state)
          CALIBRATE:
            if (calibrated) begin
              state <= PROBE;
              timer <= '0;
            end
          PROBE:   if (probe_arm) state <= ARMED;
          // The old terminal's comparator state may linger for a few samples after the flip.
          WATCH:   if (!cmp_high && timer >= 10'd32) state <= ARMED;
          ARMED:   if (cmp_high) state <= ABOVE;
          ABOVE:   state <= ARMED;
          FIRE:    if (done_high) state <= RELEASE;
          RELEASE: if (flip_ended) state <= WATCH;
          default: state <= WATCH;
        endcase
      end
    end
  end

  // Selection, measured half period and restart count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_sel   <= 1'b0;
      period     <= 10'(DEFAULT_HALF);
      restarts   <= '0;
      last_armed <= 1'b0;
      firing     <= 1'b0;
    end else if (flip_done) begin
      firing <= 1'b0;
    end else if (flip_ended) begin
      held_sel <= !held_sel;
    end else if (probe_arm) begin
      held_sel <= probe_sel;
    end else if (fire_now) begin
      firing     <= 1'b1;
      last_armed <= armed_fire;
      if (armed_fire) begin
        restarts <= '0;
        // A conduction window far shorter than the source's half period is not a period.
        if (last_armed && timer > 10'(DEFAULT_HALF / 2)) period <= timer;
      end else if (restarts == 2'(SLIP_AFTER)) begin
        // Several restarts in a row without conduction: slip the polarity once.
        restarts <= '0;
        held_sel <= !sel;
      end else begin
        restarts <= restarts + 2'd1;
        held_sel <= sel;
      end
    end
  end

  assign sel      = state == PROBE ? probe_sel : held_sel;
  assign cal      = !calibrated;
  assign ratio    = calibrated;
  assign cal_done = calibrated;
  assign start    = firing;

endmodule
