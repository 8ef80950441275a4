// Self-checking testbench of gatmo_selftest around the real-number model of the macro.
`timescale 1ns / 1ps

module selftest_tb;

  localparam real TCLK_HALF_NS = 125.0;
  localparam real TIMEOUT_US = 256.0;
  localparam real LIMIT_US = 4000.0;
  localparam real POLL_NS = 20.0;
  localparam real IB = 0.5e-6;
  localparam real VREF = 1.2;

  logic       tclk = 1'b0;
  logic       tclk_running = 1'b1;
  logic       rst_n = 1'b1;
  logic       test_en = 1'b0;
  logic [3:0] k_user = 4'd0;
  logic       en_user = 1'b0;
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

  int         failures = 0;
  string      case_name;
  string      history;  // codes the macro has run at, in order
  logic [3:0] history_code;
  realtime    osc_rises [$];
  realtime    started;
  real        expected_us;
  real        period_m2_us;

  gatmo_selftest dut (
    .tclk(tclk), .rst_n(rst_n), .test_en(test_en), .osc_clk(osc_clk), .k_user(k_user), .en_user(en_user),
    .k(k), .en(en), .st_done(st_done), .st_pass(st_pass), .st_fail_code(st_fail_code));

  gatmo_model macro (.en(en && en_intact), .k(k), .tr(macro.TRIM_RESET), .ib(ib), .vref(VREF), .clk_out(osc_clk));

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

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
