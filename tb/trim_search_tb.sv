// Trim search on the real-number model, which gives the model's trim code at one corner.
`timescale 1ns / 1ps

module trim_search_tb;

  logic       tclk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim_en = 1'b0;
  real        ib, vref;

  logic [3:0] k;
  logic       en;
  logic [5:0] tr;
  logic [5:0] tr_code;
  logic       trim_done;
  logic       trim_fail;
  logic       osc_clk;

  gatmo_selftest dut (
    .tclk(tclk), .rst_n(rst_n), .test_en(1'b0), .trim_en(trim_en), .osc_clk(osc_clk), .k_user(4'd0),
    .en_user(1'b0), .tr_user(dut.TRIM_RESET), .k(k), .en(en), .tr(tr), .st_done(), .st_pass(),
    .st_fail_code(), .tr_code(tr_code), .trim_done(trim_done), .trim_fail(trim_fail));

  gatmo_model macro (.en(en), .k(k), .tr(tr), .ib(ib), .vref(vref), .clk_out(osc_clk));

  // TESTER CLOCK
  // The phase offset keeps the model's first edges off the tclk edges
  initial begin
    #37;
    forever #125 tclk = !tclk;
  end

  initial begin
    if (!$value$plusargs("ib=%f", ib) || !$value$plusargs("vref=%f", vref))
      $fatal(1, "trim_search_tb: +ib and +vref are required");
    #2000 rst_n = 1'b1;
    #1000 trim_en = 1'b1;
    wait (trim_done === 1'b1);
    $display("trim_code = %0d", tr_code);
    $display("trim_fail = %0d", trim_fail);
    $display("search_us = %0.3f", ($realtime - 3000) / 1000.0);
    $finish;
  end

  // WATCHDOG
  initial begin
    #5ms;
    $fatal(1, "trim_search_tb: no trim_done after 5 ms");
  end

endmodule
