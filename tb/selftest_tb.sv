// Self-checking testbench of gatmo_selftest around the real-number model of the macro.
`timescale 1ns / 1ps

module selftest_tb;

  localparam real TCLK_HALF_NS = 125.0;
  localparam real TIMEOUT_US = 256.0;
  localparam real LIMIT_US = 4000.0;
  localparam real POLL_NS = 20.0;
  localparam real TRIM_LIMIT_US = 1500.0;
  localparam real EDGE_LATENCY_NS = 1000.0;  // a rising edge of clk_out to a change it causes
  localparam real IB = 0.5e-6;
  localparam real VREF = 1.2;
  localparam real TARGET_US = 16.0;  // trimmed period at M = 2

  logic       tclk = 1'b0;
  logic       tclk_running = 1'b1;
  logic       rst_n = 1'b1;
  logic       test_en = 1'b0;
  logic [3:0] k_user = 4'd0;
  logic       en_user = 1'b0;
  logic       trim_en = 1'b0;
  logic [5:0] tr_user = 6'd0;
  logic       en_intact = 1'b1;  // the macro's enable wire, opened to stop clk_out
  real        period_factor [0:15];  // period of each code against the model's own, set through ib
  real        to_line [0:15];        // factor that puts a code's period on M/2 times the period at M = 2
  real        ib;
  logic       ib_open = 1'b0;  // the macro's ib pin left open

  logic [3:0] k;
  logic       en;
  logic       osc_clk;
  logic       st_done;
  logic       st_pass;
  logic [3:0] st_fail_code;
  logic [5:0] tr;
  logic [5:0] tr_code;
  logic       trim_done;
  logic       trim_fail;

  int         failures = 0;
  string      case_name;
  string      history;  // codes the macro has run at, in order
  logic [3:0] history_code;
  realtime    osc_rises [$];
  realtime    started;
  real        expected_us;
  real        period_m2_us;

  // Trim search
  real        trim_counts [0:63];  // count over a trial expected at each code, from trim_factor
  real        period_us [0:1];     // period at M = 2 at trim codes 0 and 63, from the last prediction
  real        beyond;              // period factor that puts an end code 5% past the target
  int         nearest;             // code whose count is nearest the target
  string      trim_history;        // codes the search has put on tr, in order
  int         trim_codes [$];
  realtime    trim_owned_at;
  realtime    trim_done_at;
  int         trim_rises_before;   // clk_out edges before the trim took the macro
  int         trim_changes;
  int         result_nominal;

  gatmo_selftest dut (
    .tclk(tclk), .rst_n(rst_n), .test_en(test_en), .osc_clk(osc_clk), .k_user(k_user), .en_user(en_user),
    .trim_en(trim_en), .tr_user(tr_user), .k(k), .en(en), .tr(tr), .st_done(st_done), .st_pass(st_pass),
    .st_fail_code(st_fail_code), .tr_code(tr_code), .trim_done(trim_done), .trim_fail(trim_fail));

  gatmo_model macro (.en(en && en_intact), .k(k), .tr(tr), .ib(ib), .vref(VREF), .clk_out(osc_clk));

  // A code's period is scaled by lowering or raising ib while that code is applied, because the
  // model's ramp currents follow ib. The comparator delays do not scale, which leaves the error at
  // about 0.99 of the factor's.
  always @*
    ib = ib_open ? 0.0 : IB / period_factor[k];

  // TESTER CLOCK
  // The phase offset keeps the model's first edges off the tclk edges
  initial begin
    #37;
    forever #(TCLK_HALF_NS) if (tclk_running) tclk = !tclk;
  end

  // MONITORS
  always @(k or en)
    if (en === 1'b1) begin
      if (k === 4'd0) begin
        failures++;
        $display("MISMATCH %s: macro enabled at K = 0 at %0.3f us", case_name, $realtime / 1000.0);
      end
      if (k !== history_code) begin
        history = {history, $sformatf(" %0d", k)};
        history_code = k;
      end
    end else begin
      history_code = 4'bx;
    end

  always @(posedge osc_clk) osc_rises.push_back($realtime);

  always @(posedge dut.trim_owned) begin
    trim_owned_at = $realtime;
    trim_rises_before = osc_rises.size();
    trim_changes = 0;
    #1;
    trim_history = $sformatf(" %0d", tr);
    trim_codes.delete();
    trim_codes.push_back(tr);
  end

  always @(posedge trim_done) trim_done_at = $realtime;

  // Every change of tr in a search follows a rising edge of clk_out. The change is judged 1 ns
  // later, because the takeover, which also changes tr, is recorded in the same time step.
  always @(tr) begin
    realtime changed;
    changed = $realtime;
    #1;
    if (dut.trim_owned === 1'b1 && changed > trim_owned_at) begin
      trim_history = {trim_history, $sformatf(" %0d", tr)};
      trim_codes.push_back(tr);
      trim_changes++;
      if (osc_rises.size() == 0 || changed - osc_rises[$] > EDGE_LATENCY_NS) begin
        failures++;
        $display("MISMATCH %s: tr changed to %0d at %0.3f us, not after a rising edge of clk_out",
                 case_name, tr, changed / 1000.0);
      end
    end
  end

  always @(negedge en)
    if (dut.trim_owned === 1'b1) begin
      failures++;
      $display("MISMATCH %s: en fell while the trim owned the macro at %0.3f us", case_name, $realtime / 1000.0);
    end

  // TIME LIMIT
  initial begin
    #100_000_000;
    $display("selftest_tb: simulation time limit of 100 ms reached in case %s", case_name);
    $fatal(1);
  end

  // CHECKS
  task automatic expect_bits(input string label, input logic [31:0] actual, input logic [31:0] expected);
    if (actual !== expected) begin
      failures++;
      $display("MISMATCH %s: %s is %0h, expected %0h", case_name, label, actual, expected);
    end
  endtask

  task automatic expect_between(input string label, input real actual, input real low, input real high);
    if (!(actual >= low && actual <= high)) begin
      failures++;
      $display("MISMATCH %s: %s is %0.3f, expected %0.3f to %0.3f", case_name, label, actual, low, high);
    end
  endtask

  function automatic string steps(input int first, input int last);
    string text = "";
    for (int code = first; code <= last; code++) text = {text, $sformatf(" %0d", code)};
    return text;
  endfunction

  task automatic expect_outcome(input logic pass, input logic [3:0] code, input string codes);
    expect_bits("st_done", st_done, 1'b1);
    expect_bits("st_pass", st_pass, pass);
    expect_bits("st_fail_code", st_fail_code, code);
    if (history != codes) begin
      failures++;
      $display("MISMATCH %s: codes run%s, expected%s", case_name, history, codes);
    end
    $display("case %s: done %b, pass %b, failing code %0d after %0.1f us, codes%s",
             case_name, st_done, st_pass, st_fail_code, ($realtime - started) / 1000.0, history);
  endtask

  task automatic expect_idle(input string when);
    expect_bits({"st_done ", when}, st_done, 1'b0);
    expect_bits({"st_pass ", when}, st_pass, 1'b0);
    expect_bits({"st_fail_code ", when}, st_fail_code, 4'd0);
    expect_bits({"k ", when}, k, k_user);
    expect_bits({"en ", when}, en, en_user);
  endtask

  task automatic expect_trim_idle(input string when, input logic [5:0] code);
    expect_bits({"trim_done ", when}, trim_done, 1'b0);
    expect_bits({"trim_fail ", when}, trim_fail, 1'b0);
    expect_bits({"tr_code ", when}, tr_code, code);
    expect_bits({"tr ", when}, tr, tr_user);
  endtask

  // SEQUENCING
  task automatic start_case(input string name, input logic [3:0] code = 4'd0, input logic enabled = 1'b0);
    case_name = name;
    tclk_running = 1'b1;
    test_en = 1'b0;
    rst_n = 1'b0;
    en_intact = 1'b1;
    ib_open = 1'b0;
    k_user = code;
    en_user = enabled;
    trim_en = 1'b0;
    tr_user = macro.TRIM_RESET;
    for (int i = 0; i < 16; i++) period_factor[i] = 1.0;
    #2000;
    rst_n = 1'b1;
    history = "";
    if (en === 1'b1) history = $sformatf(" %0d", k);
    history_code = en === 1'b1 ? k : 4'bx;
    #2000;
    osc_rises.delete();
  endtask

  task automatic start_test();
    test_en = 1'b1;
    started = $realtime;
  endtask

  // Polled, because Icarus 12 aborts on a disabled fork inside an automatic task
  task automatic wait_done(input real limit_us);
    realtime give_up;
    give_up = $realtime + limit_us * 1000.0;
    while (st_done !== 1'b1 && $realtime < give_up) #(POLL_NS);
  endtask

  task automatic wait_code(input logic [3:0] code);
    realtime give_up;
    give_up = $realtime + LIMIT_US * 1000.0;
    while (!(k === code && en === 1'b1) && $realtime < give_up) #(POLL_NS);
    expect_bits("code reached", k, code);
  endtask

  // A stopped clk_out must fail within the time-out plus the synchroniser's delay
  task automatic expect_timeout(input realtime since);
    expect_between("time from the last edge to st_done (us)", ($realtime - since) / 1000.0,
                   TIMEOUT_US, TIMEOUT_US + 2.0);
  endtask

  // Sets code's period to factor times M/2 times the period at M = 2, the line that the self-test
  // judges against; the model's own codes lie up to a few percent off it
  task automatic off_line(input logic [3:0] code, input real factor);
    period_factor[code] = factor * to_line[code];
  endtask

  // TRIM EXPECTATIONS
  // The model's period at M = 2 is A / trim_factor + D, D from the comparator delays, which do not
  // follow the current. A and D are fitted to the periods measured at codes 0 and 63, and the count
  // at every code follows from trim_factor.
  task automatic predict_trim(input string label, input real factor);
    real gain, delay;
    real period, best;
    for (int end_code = 0; end_code < 2; end_code++) begin
      start_case($sformatf("%s, period at trim code %0d", label, 63 * end_code), 4'd1);
      for (int i = 0; i < 16; i++) period_factor[i] = factor;
      tr_user = 6'(63 * end_code);
      en_user = 1'b1;
      while (osc_rises.size() < 4) #(POLL_NS);
      period_us[end_code] = (osc_rises[3] - osc_rises[2]) / 1000.0;
    end
    gain = (period_us[0] - period_us[1]) / (1.0 / macro.trim_factor(6'd0) - 1.0 / macro.trim_factor(6'd63));
    delay = period_us[0] - gain / macro.trim_factor(6'd0);
    best = 1.0e9;
    for (int code = 0; code < 64; code++) begin
      period = gain / macro.trim_factor(6'(code)) + delay;
      trim_counts[code] = dut.PERIODS * period * 1000.0 / TCLK_HALF_NS;
      if ($abs(trim_counts[code] - dut.TARGET_COUNTS) < best) begin
        best = $abs(trim_counts[code] - dut.TARGET_COUNTS);
        nearest = code;
      end
    end
    $display("%s: periods %0.3f us at trim code 0 and %0.3f us at 63, nearest code %0d at %0.2f counts of %0d",
             label, period_us[0], period_us[1], nearest, trim_counts[nearest], dut.TARGET_COUNTS);
  endtask

  task automatic start_trim();
    trim_en = 1'b1;
    started = $realtime;
  endtask

  task automatic wait_trim_done(input real limit_us);
    realtime give_up;
    give_up = $realtime + limit_us * 1000.0;
    while (trim_done !== 1'b1 && $realtime < give_up) #(POLL_NS);
  endtask

  // Waits until the search started last has changed tr the given number of times
  task automatic wait_trial(input int changes);
    realtime give_up;
    give_up = $realtime + TRIM_LIMIT_US * 1000.0;
    while (!(trim_owned_at > started && trim_changes >= changes) && $realtime < give_up) #(POLL_NS);
    expect_bits("trial reached", trim_owned_at > started && trim_changes >= changes, 1'b1);
  endtask

  // Codes a six-bit search may put on tr: each trial keeps or clears its bit and sets the next
  function automatic logic sar_order();
    int kept, cleared, tried;
    if (trim_codes.size() < 6 || trim_codes.size() > 7 || trim_codes[0] != dut.TRIM_FIRST) return 1'b0;
    for (int trial = 1; trial < trim_codes.size(); trial++) begin
      tried = 6 - trial;
      kept = trim_codes[trial - 1];
      cleared = kept & ~(1 << tried);
      if (tried > 0) begin
        kept |= 1 << (tried - 1);
        cleared |= 1 << (tried - 1);
      end
      if (trim_codes[trial] != kept && trim_codes[trial] != cleared) return 1'b0;
      if (trial == 6 && trim_codes[trial] != cleared) return 1'b0;
    end
    return 1'b1;
  endfunction

  // The logic's count is within one of the real count, and it rounds at HALF_STEP below the target
  // rather than halfway between two codes. Its rounding point can therefore lie 1 + |step/2 - HALF_STEP|
  // counts from the midpoint, and the two codes' distances from the target can differ by twice that.
  // A neighbour of the nearest code within this quantisation band is accepted.
  task automatic expect_trim_code(input logic [5:0] expected);
    real step, band, distance, distance_expected;
    if (tr_code == expected) return;
    distance = $abs(trim_counts[tr_code] - dut.TARGET_COUNTS);
    distance_expected = $abs(trim_counts[expected] - dut.TARGET_COUNTS);
    step = $abs(trim_counts[expected] - trim_counts[tr_code]);
    band = 2.0 + $abs(step - 2.0 * dut.HALF_STEP);
    if ((tr_code == expected + 1 || tr_code + 1 == expected) && distance - distance_expected <= band) begin
      $display("case %s: code %0d for %0d, a neighbour within the quantisation band (%0.2f against %0.2f counts, band %0.2f)",
               case_name, tr_code, expected, distance, distance_expected, band);
    end else begin
      failures++;
      $display("MISMATCH %s: tr_code is %0d, expected %0d (%0.2f and %0.2f counts from the target)",
               case_name, tr_code, expected, distance, distance_expected);
    end
  endtask

  // The end codes fail when they miss the target by more than half a step, with one count of
  // quantisation either way
  task automatic expect_trim_fail();
    real miss;
    miss = 0.0;
    if (tr_code == 6'd63) miss = trim_counts[63] - dut.TARGET_COUNTS;
    if (tr_code == 6'd0) miss = dut.TARGET_COUNTS - trim_counts[0];
    if (miss > dut.HALF_STEP + 1.0) expect_bits("trim_fail", trim_fail, 1'b1);
    else if (miss < dut.HALF_STEP - 1.0) expect_bits("trim_fail", trim_fail, 1'b0);
  endtask

  // A finished search: FIND and the settling period, then six trials and the final count, each
  // after SKIP_PERIODS periods
  task automatic expect_trim(input logic [5:0] expected);
    int rises;
    int trials;
    int expected_rises;
    expect_bits("trim_done", trim_done, 1'b1);
    expect_trim_code(expected);
    expect_trim_fail();
    expect_bits("tr after the search", tr, tr_code);
    expect_bits("k in trim mode", k, 4'd1);
    expect_bits("en in trim mode", en, 1'b1);
    if (!sar_order()) begin
      failures++;
      $display("MISMATCH %s: codes on tr%s are not a six-bit search", case_name, trim_history);
    end
    rises = 0;
    for (int i = trim_rises_before; i < osc_rises.size(); i++) if (osc_rises[i] < trim_done_at) rises++;
    expected_rises = 2 + dut.PERIODS + 6 * (dut.SKIP_PERIODS + dut.PERIODS);
    trials = (rises - 2 + dut.SKIP_PERIODS) / (dut.SKIP_PERIODS + dut.PERIODS);
    expect_bits("clk_out edges in the search", rises, expected_rises);
    expect_bits("trials", trials, 7);
    expect_between("time from the last edge to trim_done (us)", (trim_done_at - osc_rises[$]) / 1000.0,
                   0.0, EDGE_LATENCY_NS / 1000.0);
    $display("case %s: code %0d, fail %b, nearest %0d, %0d trials in %0.1f us, codes%s",
             case_name, tr_code, trim_fail, expected, trials, (trim_done_at - started) / 1000.0, trim_history);
  endtask

  // CASES
  initial begin
    // Each code's period in the model, run outside test mode
    for (int code = 1; code <= 15; code++) begin
      real period_us;
      start_case($sformatf("period of code %0d", code), code[3:0], 1'b1);
      while (osc_rises.size() < 4) #(POLL_NS);
      period_us = (osc_rises[3] - osc_rises[2]) / 1000.0;
      if (code == 1) period_m2_us = period_us;
      to_line[code] = (code + 1) / 2.0 * period_m2_us / period_us;
      $display("code %0d: period %0.3f us, %+0.2f%% against the line", code, period_us, 100.0 * (1.0 / to_line[code] - 1.0));
    end

    // Healthy macro
    start_case("healthy");
    start_test();
    wait_done(LIMIT_US);
    expect_outcome(1'b1, 4'd0, steps(1, 15));
    // After the first edge, two periods a code, each M/2 times that at M = 2 within the 5% of the
    // linearity row. The model finishes a half period at the old code after each change.
    period_m2_us = (osc_rises[2] - osc_rises[1]) / 1000.0;
    expected_us = (osc_rises[0] - started) / 1000.0 + 2 * period_m2_us;
    for (int m = 3; m <= 16; m++) expected_us += (m - 0.25) * period_m2_us;
    expect_between("test time (us)", ($realtime - started) / 1000.0, 0.95 * expected_us, 1.05 * expected_us);
    expect_between("N(1)", dut.step_high / 53.0 + 1.0, period_m2_us * 1000.0 / TCLK_HALF_NS - 1.0,
                   period_m2_us * 1000.0 / TCLK_HALF_NS + 1.0);
    expect_bits("limit_high at M = 16", dut.limit_high, 16 * dut.step_high);
    expect_bits("limit_low at M = 16", dut.limit_low, 16 * dut.step_low);
    expect_bits("k when done", k, 4'd15);
    expect_bits("en when done", en, 1'b1);
    test_en = 1'b0;
    #1000;
    expect_idle("after test mode");

    // Uniform period errors, which the ratio does not see
    start_case("slow by 20%");
    for (int i = 0; i < 16; i++) period_factor[i] = 1.2;
    start_test();
    wait_done(LIMIT_US);
    expect_outcome(1'b1, 4'd0, steps(1, 15));

    start_case("fast by 20%");
    for (int i = 0; i < 16; i++) period_factor[i] = 0.8;
    start_test();
    wait_done(LIMIT_US);
    expect_outcome(1'b1, 4'd0, steps(1, 15));

    // One code 6.5% off the line
    start_case("code 9 long of the line by 6.5%");
    off_line(9, 1.065);
    start_test();
    wait_done(LIMIT_US);
    expect_outcome(1'b0, 4'd9, steps(1, 9));

    start_case("code 15 long of the line by 6.5%");
    off_line(15, 1.065);
    start_test();
    wait_done(LIMIT_US);
    expect_outcome(1'b0, 4'd15, steps(1, 15));

    start_case("code 4 short of the line by 6.5%");
    off_line(4, 0.935);
    start_test();
    wait_done(LIMIT_US);
    expect_outcome(1'b0, 4'd4, steps(1, 4));

    // One code 3% off the line
    start_case("code 12 long of the line by 3%");
    off_line(12, 1.03);
    start_test();
    wait_done(LIMIT_US);
    expect_outcome(1'b1, 4'd0, steps(1, 15));

    start_case("code 2 short of the line by 3%");
    off_line(2, 0.97);
    start_test();
    wait_done(LIMIT_US);
    expect_outcome(1'b1, 4'd0, steps(1, 15));

    // Two codes off the line
    start_case("codes 5 and 11 off the line by 7%");
    off_line(5, 0.93);
    off_line(11, 1.07);
    start_test();
    wait_done(LIMIT_US);
    expect_outcome(1'b0, 4'd5, steps(1, 5));

    // N(1) is the reference, so an error at code 1 shows at code 2
    start_case("code 1 short by 7%");
    period_factor[1] = 0.93;
    start_test();
    wait_done(LIMIT_US);
    expect_outcome(1'b0, 4'd2, steps(1, 2));

    // clk_out stopping
    start_case("clk_out never starts");
    en_intact = 1'b0;
    start_test();
    wait_done(LIMIT_US);
    expect_outcome(1'b0, 4'd1, steps(1, 1));
    expect_timeout(started);

    start_case("ib open");
    ib_open = 1'b1;
    start_test();
    wait_done(LIMIT_US);
    expect_outcome(1'b0, 4'd1, steps(1, 1));
    expect_timeout(started);

    start_case("clk_out stops at the change to code 7");
    start_test();
    wait_code(4'd7);
    en_intact = 1'b0;
    wait_done(LIMIT_US);
    expect_outcome(1'b0, 4'd7, steps(1, 7));
    expect_timeout(osc_rises[$]);

    start_case("clk_out stops while code 10 is measured");
    start_test();
    wait_code(4'd10);
    #(1.5 * 11 * 8000.0);
    en_intact = 1'b0;
    wait_done(LIMIT_US);
    expect_outcome(1'b0, 4'd10, steps(1, 10));
    expect_timeout(osc_rises[$]);

    // Missing tester clock
    start_case("no tester clock", 4'd5);
    @(negedge tclk) tclk_running = 1'b0;
    rst_n = 1'b0;
    #1000;
    rst_n = 1'b1;
    history = "";
    start_test();
    #(3000.0 * 1000.0);
    expect_idle("without tclk");
    expect_bits("history without tclk", history == "", 1'b1);
    $display("case %s: done %b, pass %b, failing code %0d, k %0d, en %b after %0.1f us",
             case_name, st_done, st_pass, st_fail_code, k, en, ($realtime - started) / 1000.0);

    // Reset in the middle of a test
    start_case("reset at code 6");
    start_test();
    wait_code(4'd6);
    #10000;
    rst_n = 1'b0;
    #1;
    expect_idle("in reset");
    #2000;
    rst_n = 1'b1;
    wait_done(LIMIT_US);
    expect_outcome(1'b1, 4'd0, {steps(1, 6), steps(1, 15)});

    // Test mode dropped in the middle, with the macro running at the user's code 3
    start_case("test_en low at code 8", 4'd3, 1'b1);
    start_test();
    wait_code(4'd8);
    #10000;
    test_en = 1'b0;
    #1000;
    expect_idle("with test_en low");
    #5000;
    start_test();
    wait_done(LIMIT_US);
    expect_outcome(1'b1, 4'd0, {" 3", steps(1, 8), " 3", steps(1, 15)});
    test_en = 1'b0;
    #1000;
    expect_idle("after test mode");

    // TRIM CASES
    predict_trim("nominal", 1.0);
    start_case("trim nominal");
    start_trim();
    wait_trim_done(TRIM_LIMIT_US);
    expect_trim(nearest[5:0]);
    result_nominal = tr_code;
    #50000;
    expect_bits("tr held", tr, result_nominal[5:0]);
    trim_en = 1'b0;
    #1000;
    expect_idle("after trim mode");
    expect_trim_idle("after trim mode", result_nominal[5:0]);

    predict_trim("long by 15%", 1.15);
    start_case("trim long by 15%");
    for (int i = 0; i < 16; i++) period_factor[i] = 1.15;
    start_trim();
    wait_trim_done(TRIM_LIMIT_US);
    expect_trim(nearest[5:0]);

    predict_trim("short by 15%", 0.85);
    start_case("trim short by 15%");
    for (int i = 0; i < 16; i++) period_factor[i] = 0.85;
    start_trim();
    wait_trim_done(TRIM_LIMIT_US);
    expect_trim(nearest[5:0]);

    // No code reaches the target: the factors put code 63 5% long of 16 us and code 0 5% short,
    // from the model's own periods at this corner's parameters
    predict_trim("nominal", 1.0);
    beyond = 1.05 * TARGET_US / period_us[1];
    predict_trim("long beyond code 63", beyond);
    expect_bits("nearest code, long beyond code 63", nearest, 63);
    start_case("trim long beyond code 63");
    for (int i = 0; i < 16; i++) period_factor[i] = beyond;
    start_trim();
    wait_trim_done(TRIM_LIMIT_US);
    expect_trim(6'd63);
    expect_bits("trim_fail at code 63", trim_fail, 1'b1);

    predict_trim("nominal", 1.0);
    beyond = 0.95 * TARGET_US / period_us[0];
    predict_trim("short beyond code 0", beyond);
    expect_bits("nearest code, short beyond code 0", nearest, 0);
    start_case("trim short beyond code 0");
    for (int i = 0; i < 16; i++) period_factor[i] = beyond;
    start_trim();
    wait_trim_done(TRIM_LIMIT_US);
    expect_trim(6'd0);
    expect_bits("trim_fail at code 0", trim_fail, 1'b1);

    predict_trim("nominal", 1.0);

    // Test mode first
    start_case("test_en and trim_en together", 4'd2, 1'b1);
    tr_user = 6'd12;
    start_trim();
    start_test();
    wait_done(LIMIT_US);
    expect_outcome(1'b1, 4'd0, {" 2", steps(1, 15)});
    expect_trim_idle("in test mode", dut.TRIM_RESET);
    expect_bits("trim took the macro in test mode", trim_owned_at > started, 1'b0);
    test_en = 1'b0;
    started = $realtime;
    wait_trim_done(TRIM_LIMIT_US);
    expect_trim(nearest[5:0]);

    start_case("test_en during the third trial");
    tr_user = 6'd50;
    start_trim();
    wait_trial(2);
    #30000;
    // The trim leaves K = 1 on the macro, where the test starts
    history = " 1";
    history_code = 4'd1;
    start_test();
    #1000;
    expect_trim_idle("in test mode", dut.TRIM_RESET);
    wait_done(LIMIT_US);
    expect_outcome(1'b1, 4'd0, steps(1, 15));
    expect_trim_idle("after the test", dut.TRIM_RESET);
    test_en = 1'b0;
    started = $realtime;
    wait_trim_done(TRIM_LIMIT_US);
    expect_trim(nearest[5:0]);

    // trim_en dropped in a search, first with no result yet, then after one
    start_case("trim_en low in the third trial", 4'd3, 1'b1);
    tr_user = 6'd40;
    start_trim();
    wait_trial(2);
    #20000;
    trim_en = 1'b0;
    #1000;
    expect_idle("after trim_en fell");
    expect_trim_idle("after trim_en fell", dut.TRIM_RESET);
    start_trim();
    wait_trim_done(TRIM_LIMIT_US);
    expect_trim(nearest[5:0]);
    result_nominal = tr_code;
    trim_en = 1'b0;
    #1000;
    expect_trim_idle("after the search", result_nominal[5:0]);
    start_trim();
    wait_trial(4);
    trim_en = 1'b0;
    #1000;
    expect_idle("after trim_en fell again");
    expect_trim_idle("after trim_en fell again", result_nominal[5:0]);
    $display("case %s: code %0d kept after the second search stopped at codes%s", case_name, tr_code,
             trim_history);

    // The trim owns en
    start_case("en_user low in a search", 4'd7, 1'b1);
    tr_user = 6'd5;
    start_trim();
    wait_trial(1);
    en_user = 1'b0;
    wait_trim_done(TRIM_LIMIT_US);
    expect_trim(nearest[5:0]);

    // clk_out stopping
    start_case("trim with clk_out never starting");
    en_intact = 1'b0;
    start_trim();
    wait_trim_done(TRIM_LIMIT_US);
    expect_bits("trim_done", trim_done, 1'b1);
    expect_bits("trim_fail", trim_fail, 1'b1);
    expect_bits("tr_code", tr_code, dut.TRIM_RESET);
    expect_between("time to trim_done (us)", (trim_done_at - started) / 1000.0, TIMEOUT_US, TIMEOUT_US + 2.0);
    $display("case %s: done %b, fail %b, code %0d after %0.1f us", case_name, trim_done, trim_fail, tr_code,
             (trim_done_at - started) / 1000.0);

    start_case("clk_out stops in the fourth trial");
    start_trim();
    wait_trim_done(TRIM_LIMIT_US);
    result_nominal = tr_code;
    trim_en = 1'b0;
    #1000;
    start_trim();
    wait_trial(3);
    #20000;
    en_intact = 1'b0;
    wait_trim_done(TRIM_LIMIT_US);
    expect_bits("trim_done", trim_done, 1'b1);
    expect_bits("trim_fail", trim_fail, 1'b1);
    expect_bits("tr_code", tr_code, result_nominal[5:0]);
    expect_between("time from the last edge to trim_done (us)", (trim_done_at - osc_rises[$]) / 1000.0,
                   TIMEOUT_US, TIMEOUT_US + 2.0);
    $display("case %s: done %b, fail %b, code %0d after %0.1f us", case_name, trim_done, trim_fail, tr_code,
             (trim_done_at - started) / 1000.0);

    // Missing tester clock
    start_case("trim without a tester clock", 4'd5, 1'b1);
    tr_user = 6'd9;
    @(negedge tclk) tclk_running = 1'b0;
    rst_n = 1'b0;
    #1000;
    rst_n = 1'b1;
    start_trim();
    #(1000.0 * 1000.0);
    expect_idle("without tclk");
    expect_trim_idle("without tclk", dut.TRIM_RESET);
    $display("case %s: done %b, fail %b, code %0d, tr %0d, k %0d, en %b", case_name, trim_done, trim_fail,
             tr_code, tr, k, en);

    // The tester clock stops one period into the count of the second trial and starts again just
    // before an edge, so that the count spans about three periods and the bit is cleared. The search
    // then runs on and keeps every lower bit.
    start_case("tclk stopped in the second trial");
    start_trim();
    wait_trial(1);
    @(posedge osc_clk);
    @(posedge osc_clk);
    #1000;
    @(negedge tclk) tclk_running = 1'b0;
    begin : stopped
      logic [19:0] held;
      logic [19:0] now;
      realtime     period;
      held = {tr, tr_code, en, k, trim_done, trim_fail};
      repeat (3) @(posedge osc_clk);
      period = osc_rises[osc_rises.size() - 1] - osc_rises[osc_rises.size() - 2];
      #(period - 2000.0);
      now = {tr, tr_code, en, k, trim_done, trim_fail};
      expect_bits("outputs known without tclk", $isunknown(now), 1'b0);
      expect_bits("outputs held without tclk", now, held);
    end
    tclk_running = 1'b1;
    wait_trim_done(TRIM_LIMIT_US);
    expect_bits("trim_done after tclk resumed", trim_done, 1'b1);
    expect_bits("tr_code after tclk resumed", tr_code,
                nearest[4] ? (nearest[5:0] & 6'b100000) | 6'b001111 : nearest[5:0]);
    $display("case %s: code %0d, fail %b, nearest %0d, codes%s", case_name, tr_code, trim_fail, nearest,
             trim_history);
    trim_en = 1'b0;
    #1000;
    start_trim();
    wait_trim_done(TRIM_LIMIT_US);
    expect_trim(nearest[5:0]);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
