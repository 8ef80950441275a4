// Settled period of the real-number model at M = 2 at every trim code.
`timescale 1ns / 1ps

module trim_period_tb;

  logic       en = 1'b0;
  logic [5:0] tr = 6'd0;
  logic       clk_out;
  realtime    rises [1:4];

  gatmo_model macro (.en(en), .k(4'd1), .tr(tr), .ib(0.5e-6), .vref(1.2), .clk_out(clk_out));

  // Each code starts from power-down, and the period is taken between the third and fourth edges
  initial begin
    for (int code = 0; code < 64; code++) begin
      en = 1'b0;
      tr = code[5:0];
      #1us;
      en = 1'b1;
      for (int n = 1; n <= 4; n++) begin
        @(posedge clk_out);
        rises[n] = $realtime;
      end
      $display("trim_period_c%0d_us = %.5f", code, (rises[4] - rises[3]) / 1us);
    end
    $finish;
  end

  // WATCHDOG
  initial begin
    #20ms;
    $fatal(1, "trim_period_tb: no clock after 20 ms");
  end

endmodule
