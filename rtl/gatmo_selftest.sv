// Period self-test of the GATMO oscillator over codes 1 to 15, timed by the tester clock.
`timescale 1ns / 1ps

module gatmo_selftest (
  input  logic       tclk,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic       osc_clk,
  input  logic [3:0] k_user,
  input  logic       en_user,
  output logic [3:0] k,
  output logic       en,
  output logic       st_done,
  output logic       st_pass,
  output logic [3:0] st_fail_code
);

  // 256 us at 4 MHz, twice the nominal period at M = 16
  localparam int TIMEOUT_CYCLES = 1024;
  localparam int SILENCE_WIDTH = $clog2(TIMEOUT_CYCLES + 1);
  localparam int EDGES_MAX = 2 * TIMEOUT_CYCLES + 1;
  localparam int SCALED_WIDTH = $clog2(100 * (EDGES_MAX + 2));
  localparam int STEP_WIDTH = $clog2(53 * (EDGES_MAX + 2));
  localparam int LIMIT_WIDTH = $clog2(16 * 53 * (EDGES_MAX + 2));

  typedef enum logic [2:0] {IDLE, FIND, SETTLE, MEASURE, CHECK, DONE} state_t;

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
  logic       owned;
  logic [3:0] code;

  assign k  = owned ? code : k_user;
  assign en = owned || en_user;

  // PERIOD CHECK
  // A code passes when 100·(2N(K) ± 2) lies within 106·M·(N(1) - 1) and 94·M·(N(1) + 1). Both
  // sides are halved, and counters that add 100, 53 and 47 for each tclk edge stand in for
  // multipliers. The steps are counted at code 1, and the limits grow by one step a code.
  state_t                   state;
  logic [SILENCE_WIDTH-1:0] silence;     // tclk cycles since the last rising edge of osc_clk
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
      owned        <= 1'b0;
      code         <= 4'd1;
      silence      <= '0;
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
      owned        <= 1'b0;
      code         <= 4'd1;
      st_done      <= 1'b0;
      st_pass      <= 1'b0;
      st_fail_code <= 4'd0;
    end else begin
      if (osc_rise || state == IDLE) silence <= '0;
      else if (state != DONE)        silence <= silence + 1'b1;

      if (code == 4'd1 && (state == MEASURE || (state == SETTLE && osc_rise))) begin
        step_high  <= high_next;
        step_low   <= low_next;
        limit_high <= 2 * high_next;
        limit_low  <= 2 * low_next;
      end

      case (state)
        IDLE: begin
          owned <= 1'b1;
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
      if ((state == FIND || state == SETTLE || state == MEASURE) && !osc_rise
          && silence == SILENCE_WIDTH'(TIMEOUT_CYCLES - 1)) begin
        st_done      <= 1'b1;
        st_fail_code <= code;
        state        <= DONE;
      end
    end

endmodule
