// Trim logic with its ports packed into one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module trim_cosim (
  input  logic [4:0]  pins_in,   // tclk, rst_n, test_en, trim_en, osc_clk
  output logic [18:0] pins_out   // en, k[3:0], tr[5:0], trim_done, trim_fail, tr_code[5:0]
);

  logic [3:0] k;
  logic       en;
  logic [5:0] tr;
  logic [5:0] tr_code;
  logic       trim_done;
  logic       trim_fail;

  // The user's code and enable stay low, and the user's trim is the reset code
  gatmo_selftest selftest (
    .tclk         (pins_in[4]),
    .rst_n        (pins_in[3]),
    .test_en      (pins_in[2]),
    .trim_en      (pins_in[1]),
    .osc_clk      (pins_in[0]),
    .k_user       (4'd0),
    .en_user      (1'b0),
    .tr_user      (selftest.TRIM_RESET),
    .k            (k),
    .en           (en),
    .tr           (tr),
    .st_done      (),
    .st_pass      (),
    .st_fail_code (),
    .tr_code      (tr_code),
    .trim_done    (trim_done),
    .trim_fail    (trim_fail)
  );

  assign pins_out = {en, k, tr, trim_done, trim_fail, tr_code};

endmodule
