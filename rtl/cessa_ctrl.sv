`timescale 1ns / 1ps

// Control of the Cessa flip front end. After reset we let the bias and the
// comparator's gate line settle, then trim the comparator with a 5-bit
// successive-approximation search on a grounded input, and switch in the
// operating threshold. From then on we watch the low harvester terminal: it
// arms when the terminal reads below threshold (rectifier conducting) and
// fires a flip when it reads above threshold on two samples in a row. If
// nothing arms within a measured half period, a restart flip is fired, and
// the probe reads both terminals again. Restarts follow a fixed schedule that
// steps the flip's phase against the source, since nothing tells the phase
// while the rectifier is idle. A flip that has not returned done within
// FLIP_CYCLES is ended, and the probe takes over.
module cessa_ctrl #(
    parameter int WAIT_CYCLES  = 12,
    parameter int BIT_CYCLES   = 8,
    parameter int DWELL_CYCLES = 8,
    parameter int DEFAULT_HALF = 745,
    // Seven phases of up to 84 us and six gaps of up to 7.4 us take 632 us over mismatch at
    // ss_cold, and done needs two more cycles through its synchroniser: 23 cycles in all.
    parameter int FLIP_CYCLES  = 32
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
  logic [10:0] timer;
  // The half period in pairs of cycles, so that 10 bits reach 15 Hz
  logic [9:0] period;
  logic [1:0] restarts;
  logic       held_sel;
  logic       last_armed;
  logic       calibrated;
  logic       firing;

  wire        cmp_high  = cmp_sync[1];
  wire        done_high = done_sync[1];
  // Restart schedule in half periods: 17/16 after an armed flip or calibration, then 7/4 and
  // 3/2, which step the flip's phase by 135 and 90 degrees, then 17/16 again and again.
  wire [11:0] half      = {1'b0, period, 1'b0};
  wire [11:0] step      = restarts == 2'd1 ? (half >> 1) + (half >> 2)
                        : restarts == 2'd2 ? half >> 1
                        : half >> 4;
  wire [11:0] limit     = half + step;
  wire        timeout   = 12'(timer) >= limit || timer == '1;
  wire        searching = !calibrated;
  wire        probe_end = timer[2:0] == 3'(DWELL_CYCLES - 1);
  wire [11:0] timer_after = 12'(timer) + 12'd1;
  wire        timeout_next = timer_after >= limit || timer_after == 12'h7ff;

  // Events
  wire armed_fire = state == ABOVE && cmp_high;
  // A probe that reads low holds the restart off until its dwell ends and it arms. After a restart
  // flip the probe waits 32 cycles, as the watch does; after calibration no flip has run, and a
  // conduction window that is already ending must still be caught.
  wire restart    = (state == WATCH || state == PROBE && cmp_high) && timeout;
  wire probe_arm  = state == PROBE && probe_end && !cmp_high && (restarts == 2'd0 || timer >= 11'd32);
  wire fire_now   = armed_fire || restart;
  wire flip_ended = state == RELEASE && !done_high;
  wire flip_done  = state == FIRE && done_high;
  // Watchdog: a lost done would hold a flip capacitor across the harvester for ever
  wire flip_lost  = state == FIRE && !done_high && timer >= 11'(FLIP_CYCLES);
  wire watch_arm  = state == WATCH && !cmp_high && timer >= 11'd32;
  wire stay_probe = state == PROBE && !fire_now && !probe_arm;

  // The phase generator decodes d1 with sel as soon as start rises, so sel settles a cycle before
  // start: the probe hands the selection back to held_sel on the cycle before a restart.
  wire probe_last = stay_probe && timeout_next && cmp_sync[0];

  // Calibration search
  // The free-running timer counts the cycles of the search too.
  wire [10:0] search_cycle = timer - 11'(WAIT_CYCLES);
  wire [2:0]  bit_index    = 3'(3'd4 - 3'(search_cycle / 11'(BIT_CYCLES)));
  wire        bit_end      = timer >= 11'(WAIT_CYCLES) && int'(timer) < SEARCH_END
                             && search_cycle % 11'(BIT_CYCLES) == 11'(BIT_CYCLES - 1);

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
      if (timer != '1) timer <= timer + 11'd1;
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
          WATCH:   if (watch_arm) state <= ARMED;
          ARMED:   if (cmp_high) state <= ABOVE;
          ABOVE:   state <= ARMED;
          FIRE:    if (flip_done || flip_lost) state <= RELEASE;
          // After a restart the polarity is unknown, so the probe reads both terminals.
          RELEASE:
            if (flip_ended) begin
              if (last_armed) state <= WATCH;
              else state <= PROBE;
            end
          default: state <= WATCH;
        endcase
      end
    end
  end

  // Selection
  logic held_next;
  always_comb begin
    held_next = held_sel;
    if (flip_ended) held_next = !held_sel;
    else if (probe_arm) held_next = sel;
  end

  // sel is the decode's next value held in a flip-flop. Decoded from the state, it glitched on a
  // restart from the probe, where the state, held_sel and the timer all change on one edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_sel <= 1'b0;
      sel      <= 1'b0;
    end else begin
      held_sel <= held_next;
      sel      <= stay_probe && !probe_last ? held_sel ^ timer_after[3] : held_next;
    end
  end

  // Measured half period and restart count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period     <= 10'(DEFAULT_HALF / 2);
      restarts   <= '0;
      last_armed <= 1'b0;
      firing     <= 1'b0;
    end else if (flip_done) begin
      firing <= 1'b0;
    end else if (flip_lost) begin
      // The harvester's polarity is unknown after a flip cut short, so the probe reads it again.
      firing     <= 1'b0;
      last_armed <= 1'b0;
    end else if (fire_now) begin
      firing     <= 1'b1;
      last_armed <= armed_fire;
      if (armed_fire) begin
        restarts <= '0;
        // Two armed flips closer than 5/8 of the half period are a disturbance, not a period:
        // kept, such a value would time every later restart at the wrong rate.
        if (last_armed && 12'(timer) >= half - (half >> 2) - (half >> 3)) period <= timer[10:1];
      end else if (restarts != 2'd3) begin
        restarts <= restarts + 2'd1;
      end
    end
  end

  assign cal      = !calibrated;
  assign ratio    = calibrated;
  assign cal_done = calibrated;
  assign start    = firing;

endmodule
