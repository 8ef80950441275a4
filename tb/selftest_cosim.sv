// Self-test logic with its ports packed into one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module selftest_cosim (
  input  logic [3:0]  pins_in,   // tclk, rst_n, test_en, osc_clk
  output logic [10:0] pins_out   // en, k[3:0], st_done, st_pass, st_fail_code[3:0]
);

  logic [3:0] k;
  logic       en;
  logic       st_done;
  logic       st_pass;
  logic [3:0] st_fail_code;

  // The user's code and enable stay low, so the macro runs only when the self-test owns it
  gatmo_selftest selftest (
    .tclk         (pins_in[3]),
    .rst_n        (pins_in[2]),
    .test_en      (pins_in[1]),
    .osc_clk      (pins_in[0]),
    .k_user       (4'd0),
    .en_user      (1'b0),
    .trim_en      (1'b0),
    .tr_user      (6'd0),
    .k            (k),
    .en           (en),
    .tr           (),
    .st_done      (st_done),
    .st_pass      (st_pass),
    .st_fail_code (st_fail_code),
    .tr_code      (),
    .trim_done    (),
    .trim_fail    ()
  );

  assign pins_out = {en, k, st_done, st_pass, st_fail_code};

endmodule
