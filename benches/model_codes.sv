`timescale 1ns/1ps

module model_codes;

    logic       en;
    logic [3:0] k;
    real        ib, vref;
    logic       clk_out;
    realtime    rises [1:4];

    gatmo_model dut (.en, .k, .tr(dut.TRIM_RESET), .ib, .vref, .clk_out);

    // Each code starts from power-down, as in the oscillator bench, and the period is taken between
    // the third and fourth rising edges.
    initial begin
        if (!$value$plusargs("ib=%f", ib) || !$value$plusargs("vref=%f", vref))
            $fatal(1, "model_codes: +ib and +vref are required");
        en = 1'b0;
        k = 4'd0;
        for (int code = 1; code <= 15; code++) begin
            en = 1'b0;
            k = code[3:0];
            #10us;
            if (clk_out !== 1'b0)
                $fatal(1, "model_codes: clk_out is %b in power-down", clk_out);
            en = 1'b1;
            for (int n = 1; n <= 4; n++) begin
                @(posedge clk_out);
                rises[n] = $realtime;
            end
            $display("period_m%0d_us = %.6f", code + 1, (rises[4] - rises[3]) / 1us);
        end
        $finish;
    end

    // WATCHDOG
    initial begin
        #20ms;
        $fatal(1, "model_codes: no clock after 20 ms");
    end

endmodule
