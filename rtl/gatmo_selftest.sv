// Period self-test and frequency trim of the GATMO oscillator, timed by the tester clock.
`timescale 1ns / 1ps

module gatmo_selftest (
  input  logic       tclk,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic       osc_clk,
  input  logic [3:0] k_user,
  input  logic       en_user,
  input  logic       trim_en,
  input  logic [5:0] tr_user,
  output logic [3:0] k,
  output logic       en,
  output logic [5:0] tr,
  output logic       st_done,
  output logic       st_pass,
  output logic [3:0] st_fail_code,
  output logic [5:0] tr_code,
  output logic       trim_done,
  output logic       trim_fail
);

  // 256 us at 4 MHz, twice the nominal period at M = 16
  localparam int TIMEOUT_CYCLES = 1024;
  localparam int SILENCE_WIDTH = $clog2(TIMEOUT_CYCLES + 1);
  localparam int EDGES_MAX = 2 * TIMEOUT_CYCLES + 1;
  localparam int SCALED_WIDTH = $clog2(100 * (EDGES_MAX + 2));
  localparam int STEP_WIDTH = $clog2(53 * (EDGES_MAX + 2));
  localparam int LIMIT_WIDTH = $clog2(16 * 53 * (EDGES_MAX + 2));

  typedef enum logic [2:0] {IDLE, FIND, SETTLE, MEASURE, CHECK, DONE} state_t;

  // Trim search at M = 2
  localparam logic [5:0] TRIM_RESET = 6'd29;
  localparam logic [5:0] TRIM_FIRST = 6'b100000;
  localparam int PERIODS = 4;            // periods in a count
  localparam int SKIP_PERIODS = 1;       // periods left out after each change of tr
  localparam int TARGET_COUNTS = 512;    // 4 periods of 16 us at 8 counts a microsecond
  localparam int HALF_STEP = 2;          // counts
  localparam int MISS_COUNTS = HALF_STEP + 1;  // half a step and the count's own quantisation
  localparam int WAIT_MAX = PERIODS > SKIP_PERIODS ? PERIODS : SKIP_PERIODS;
  localparam int PERIOD_WIDTH = $clog2(WAIT_MAX);
  localparam int COUNT_WIDTH = $clog2(PERIODS * EDGES_MAX + 1);

  typedef enum logic [2:0] {TRIM_IDLE, TRIM_FIND, TRIM_WAIT, TRIM_COUNT, TRIM_DONE} trim_state_t;

  // RESET RELEASE
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge tclk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // TEST MODE SYNCHRONISER
  logic [1:0] test_sync;
  logic       test_mode;

  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n) test_sync <= 2'b00;
    else          test_sync <= {test_sync[0], test_en};

  assign test_mode = test_sync[1];

  // TRIM MODE SYNCHRONISER
  // Test mode takes precedence, and the trim starts again when it ends
  logic [1:0] trim_sync;
  logic       trim_mode;

  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n) trim_sync <= 2'b00;
    else          trim_sync <= {trim_sync[0], trim_en};

  assign trim_mode = trim_sync[1] && !test_mode;

  // OSC_CLK SAMPLING
  // osc_clk is sampled on both tclk edges, each through its own two flops, so that its rising
  // edge is placed to half a tclk cycle with single-edge flops only. The samples start high, so
  // that leaving reset never looks like a rising edge.
  logic [1:0] rise_sample;
  logic [1:0] fall_sample;
  logic       fall_previous;
  logic       edge_early;
  logic       edge_late;
  logic       osc_rise;

  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n) rise_sample <= 2'b11;
    else          rise_sample <= {rise_sample[0], osc_clk};

  always_ff @(negedge tclk or negedge reset_n)
    if (!reset_n) fall_sample <= 2'b11;
    else          fall_sample <= {fall_sample[0], osc_clk};

  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n) fall_previous <= 1'b1;
    else          fall_previous <= fall_sample[1];

  // In time order the samples are fall_previous, rise_sample[1], fall_sample[1]
  assign edge_early = !fall_previous && rise_sample[1];
  assign edge_late  = !rise_sample[1] && fall_sample[1];
  assign osc_rise   = edge_early || edge_late;

  // MACRO CONTROL
  // One flop holds the macro for either mode, so that en has no glitch when one mode hands it
  // to the other on the same tclk edge. The trim runs at code, which stays at 1 outside test mode.
  logic [3:0] code;
  logic       trim_owned;
  logic [5:0] trim_code;
  logic       held;

  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n) held <= 1'b0;
    else          held <= test_mode || trim_mode;

  assign k  = held ? code : k_user;
  assign en = held || en_user;
  assign tr = trim_owned ? trim_code : tr_user;

  // SILENCE COUNTER
  // Shared by both modes, which never run together. It stops at the time-out, where each
  // mode leaves its waiting states.
  state_t                   state;
  trim_state_t              trim_state;
  logic [SILENCE_WIDTH-1:0] silence;     // tclk cycles since the last rising edge of osc_clk
  logic                     test_waiting;
  logic                     trim_waiting;
  logic                     timed_out;

  assign test_waiting = test_mode && state != IDLE && state != DONE;
  assign trim_waiting = trim_mode && (trim_state == TRIM_FIND || trim_state == TRIM_WAIT
                                      || trim_state == TRIM_COUNT);
  assign timed_out = !osc_rise && silence == SILENCE_WIDTH'(TIMEOUT_CYCLES - 1);

  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n)                                         silence <= '0;
    else if (osc_rise || !(test_waiting || trim_waiting)) silence <= '0;
    else                                                  silence <= silence + 1'b1;

  // PERIOD CHECK
  // A code passes when 100·(2N(K) ± 2) lies within 106·M·(N(1) - 1) and 94·M·(N(1) + 1). Both
  // sides are halved, and counters that add 100, 53 and 47 for each tclk edge stand in for
  // multipliers. The steps are counted at code 1, and the limits grow by one step a code.
  logic [1:0]               edges;       // tclk edges counted in this cycle
  logic [SCALED_WIDTH-1:0]  scaled;      // 100·N(K)
  logic [STEP_WIDTH-1:0]    step_high;   // 53·(N(1) - 1)
  logic [STEP_WIDTH-1:0]    step_low;    // 47·(N(1) + 1)
  logic [LIMIT_WIDTH-1:0]   limit_high;  // 53·M·(N(1) - 1)
  logic [LIMIT_WIDTH-1:0]   limit_low;   // 47·M·(N(1) + 1)
  logic [STEP_WIDTH-1:0]    high_next;
  logic [STEP_WIDTH-1:0]    low_next;
  logic                     in_band;

  // A rising edge of osc_clk in the later half of a cycle moves one tclk edge from the period
  // that starts to the period that ends
  always_comb
    if (!osc_rise)            edges = 2'd2;
    else if (state == SETTLE) edges = edge_late ? 2'd1 : 2'd2;
    else                      edges = {1'b0, edge_late};

  // Steps at code 1, with one guard count of N(1) on each side
  always_comb
    if (state == SETTLE) begin
      high_next = 53 * edges - 53;
      low_next  = 47 * edges + 47;
    end else begin
      high_next = step_high + 53 * edges;
      low_next  = step_low + 47 * edges;
    end

  assign in_band = LIMIT_WIDTH'(scaled) + 100 <= limit_high
                && LIMIT_WIDTH'(scaled) - 100 >= limit_low;

  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n) begin
      state        <= IDLE;
      code         <= 4'd1;
      scaled       <= '0;
      step_high    <= '0;
      step_low     <= '0;
      limit_high   <= '0;
      limit_low    <= '0;
      st_done      <= 1'b0;
      st_pass      <= 1'b0;
      st_fail_code <= 4'd0;
    end else if (!test_mode) begin
      state        <= IDLE;
      code         <= 4'd1;
      st_done      <= 1'b0;
      st_pass      <= 1'b0;
      st_fail_code <= 4'd0;
    end else begin
      if (code == 4'd1 && (state == MEASURE || (state == SETTLE && osc_rise))) begin
        step_high  <= high_next;
        step_low   <= low_next;
        limit_high <= 2 * high_next;
        limit_low  <= 2 * low_next;
      end

      case (state)
        IDLE: begin
          code  <= 4'd1;
          state <= FIND;
        end

        // The first code starts at an arbitrary point of the period, so a rising edge is
        // found before the settling period. Later codes change right after a measured edge.
        FIND:
          if (osc_rise) state <= SETTLE;

        SETTLE:
          if (osc_rise) begin
            scaled <= 100 * edges;
            state  <= MEASURE;
          end

        MEASURE: begin
          scaled <= scaled + 100 * edges;
          if (osc_rise) state <= CHECK;
        end

        CHECK:
          if (!in_band) begin
            st_done      <= 1'b1;
            st_fail_code <= code;
            state        <= DONE;
          end else if (code == 4'd15) begin
            st_done <= 1'b1;
            st_pass <= 1'b1;
            state   <= DONE;
          end else begin
            code       <= code + 1'b1;
            limit_high <= limit_high + LIMIT_WIDTH'(step_high);
            limit_low  <= limit_low + LIMIT_WIDTH'(step_low);
            state      <= SETTLE;
          end

        default: ;
      endcase

      // Time-out
      if ((state == FIND || state == SETTLE || state == MEASURE) && timed_out) begin
        st_done      <= 1'b1;
        st_fail_code <= code;
        state        <= DONE;
      end
    end

  // TRIM SEARCH
  // Successive approximation over tr, MSB first, at M = 2. A higher code shortens the period,
  // so a bit is kept while the count still reaches the target less half a step, which rounds
  // to the nearest code. tr changes at the edge that ends a count, and the macro may finish
  // the next period at the old current, so that period is left out of the next count.
  logic [5:0]              trial_bit;    // bit under trial, none in the final count
  logic [PERIOD_WIDTH-1:0] periods;      // rising edges still to come in this wait or count
  logic [COUNT_WIDTH-1:0]  trim_count;   // tclk edges in this count
  logic [COUNT_WIDTH-1:0]  count_total;  // with the edges of the cycle that ends it
  logic [1:0]              start_edges;
  logic                    keep;
  logic                    missed;
  logic [5:0]              decided;

  // The same split of the tclk cycle at an edge as in the period check
  assign start_edges = edge_late ? 2'd1 : 2'd2;
  assign count_total = trim_count + edge_late;
  assign keep = count_total >= COUNT_WIDTH'(TARGET_COUNTS - HALF_STEP);
  assign decided = keep ? trim_code : trim_code & ~trial_bit;

  // An end code that no other code can correct. The final count is read one count wide of the
  // decisions' threshold, so a period within half a step of the target never raises the flag.
  assign missed = (trim_code == 6'd63 && count_total > COUNT_WIDTH'(TARGET_COUNTS + MISS_COUNTS))
               || (trim_code == 6'd0 && count_total < COUNT_WIDTH'(TARGET_COUNTS - MISS_COUNTS));

  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n) begin
      trim_state <= TRIM_IDLE;
      trim_owned <= 1'b0;
      trim_code  <= TRIM_FIRST;
      trial_bit  <= TRIM_FIRST;
      periods    <= '0;
      trim_count <= '0;
      tr_code    <= TRIM_RESET;
      trim_done  <= 1'b0;
      trim_fail  <= 1'b0;
    end else if (!trim_mode) begin
      trim_state <= TRIM_IDLE;
      trim_owned <= 1'b0;
      trim_done  <= 1'b0;
      trim_fail  <= 1'b0;
    end else begin
      case (trim_state)
        TRIM_IDLE: begin
          trim_owned <= 1'b1;
          trim_code  <= TRIM_FIRST;
          trial_bit  <= TRIM_FIRST;
          trim_state <= TRIM_FIND;
        end

        // Wake, then one settling period
        TRIM_FIND:
          if (osc_rise) begin
            periods    <= '0;
            trim_state <= TRIM_WAIT;
          end

        TRIM_WAIT:
          if (osc_rise) begin
            if (periods == '0) begin
              trim_count <= COUNT_WIDTH'(start_edges);
              periods    <= PERIOD_WIDTH'(PERIODS - 1);
              trim_state <= TRIM_COUNT;
            end else begin
              periods <= periods - 1'b1;
            end
          end

        TRIM_COUNT:
          if (!osc_rise) begin
            trim_count <= trim_count + 2'd2;
          end else if (periods != '0) begin
            trim_count <= trim_count + 2'd2;
            periods    <= periods - 1'b1;
          end else if (trial_bit != '0) begin
            trim_code <= decided | (trial_bit >> 1);
            trial_bit <= trial_bit >> 1;
            if (SKIP_PERIODS > 0) begin
              periods    <= PERIOD_WIDTH'(SKIP_PERIODS - 1);
              trim_state <= TRIM_WAIT;
            end else begin
              trim_count <= COUNT_WIDTH'(start_edges);
              periods    <= PERIOD_WIDTH'(PERIODS - 1);
            end
          end else begin
            tr_code    <= trim_code;
            trim_done  <= 1'b1;
            trim_fail  <= missed;
            trim_state <= TRIM_DONE;
          end

        default: ;
      endcase

      // Time-out, with tr_code kept
      if (trim_waiting && timed_out) begin
        trim_done  <= 1'b1;
        trim_fail  <= 1'b1;
        trim_state <= TRIM_DONE;
      end
    end

endmodule
