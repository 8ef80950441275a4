// Behavioural stand-in for the GATMO macro, with a period of M times 8 us times a factor per code.
`timescale 1ns / 1ps

module macro_stand_in #(
  parameter real WAKE_US = 2.1,
  parameter real HALF_UNIT_US = 4.0
) (
  input  logic       en,
  input  logic [3:0] k,
  output logic       clk_out
);

  real factor [0:15];  // period error per code, 1.0 is nominal

  initial
    for (int i = 0; i < 16; i++) factor[i] = 1.0;

  function automatic real half_period_ns();
    return (k + 1) * HALF_UNIT_US * factor[k] * 1000.0;
  endfunction

  // Each half period takes the code in use when it starts
  always begin
    clk_out = 1'b0;
    wait (en === 1'b1);
    fork : running
      begin
        #(WAKE_US * 1000.0);
        forever begin
          clk_out = 1'b1;
          #(half_period_ns());
          clk_out = 1'b0;
          #(half_period_ns());
        end
      end
      wait (en !== 1'b1);
    join_any
    disable running;
  end

endmodule
