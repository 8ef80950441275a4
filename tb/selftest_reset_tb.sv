// Reset test of gatmo_selftest, which counts unknown output bits after reset.
`timescale 1ns / 1ps

module selftest_reset_tb;

  logic       tclk = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_en = 1'b0;
  logic       osc_clk = 1'b0;
  logic [3:0] k_user = 4'd3;
  logic       en_user = 1'b0;
  logic       trim_en = 1'b0;
  logic [5:0] tr_user = 6'd12;

  logic [3:0] k;
  logic       en;
  logic       st_done;
  logic       st_pass;
  logic [3:0] st_fail_code;
  logic [5:0] tr;
  logic [5:0] tr_code;
  logic       trim_done;
  logic       trim_fail;

  int unknown = 0;

  gatmo_selftest dut (
    .tclk(tclk), .rst_n(rst_n), .test_en(test_en), .osc_clk(osc_clk), .k_user(k_user), .en_user(en_user),
    .trim_en(trim_en), .tr_user(tr_user), .k(k), .en(en), .tr(tr), .st_done(st_done), .st_pass(st_pass),
    .st_fail_code(st_fail_code), .tr_code(tr_code), .trim_done(trim_done), .trim_fail(trim_fail));

  task automatic cycles(input int count);
    repeat (count) begin
      #125 tclk = 1'b1;
      #125 tclk = 1'b0;
    end
  endtask

  task automatic count_unknown(input string when);
    logic [29:0] outputs;
    int found;
    outputs = {k, en, st_done, st_pass, st_fail_code, tr, tr_code, trim_done, trim_fail};
    found = 0;
    for (int i = 0; i < 30; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
    unknown += found;
    if (found != 0) $display("MISMATCH %s: %0d unknown output bits", when, found);
    $display("%s: k %b, en %b, st_done %b, st_pass %b, st_fail_code %b, tr %b, tr_code %b, trim_done %b, trim_fail %b, %0d unknown",
             when, k, en, st_done, st_pass, st_fail_code, tr, tr_code, trim_done, trim_fail, found);
  endtask

  initial begin
    #1_000_000;
    $display("selftest_reset_tb: simulation time limit of 1 ms reached");
    $fatal(1);
  end

  initial begin
    #5 rst_n = 1'b0;
    #1000;
    count_unknown("in reset, before any tclk edge");
    cycles(8);
    count_unknown("in reset, after 8 tclk cycles");
    rst_n = 1'b1;
    cycles(8);
    count_unknown("after reset, test_en low");
    test_en = 1'b1;
    cycles(16);
    count_unknown("after reset, test_en high for 16 cycles");
    test_en = 1'b0;
    trim_en = 1'b1;
    cycles(16);
    count_unknown("after reset, trim_en high for 16 cycles");
    test_en = 1'b1;
    cycles(16);
    count_unknown("after reset, test_en and trim_en high for 16 cycles");
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
