// Real-number model of the GATMO oscillator macro, built from block-level figures at one corner.
`timescale 1ns/1ps

module gatmo_model (
    input  logic       en,
    input  logic [3:0] k,
    input  logic [5:0] tr,     // frequency trim code
    input  real        ib,     // A, bench current into the ib pin
    input  real        vref,   // V
    output logic       clk_out
);

    // The bench writes this file for its corner: thresholds, currents, capacitances, for every code
    // Out2's gain and standing current, Rs and the two comparator delays on that code's ramp, and the
    // trim DAC's current at every trim code over its current at the reset code.
`include "gatmo_model_params.svh"

    // EQUATIONS
    // The wiring between the plates is multiplied with Cplaced. The groups' gains do not add up,
    // because a unit's standing current follows 1/M, so Out2's gain is taken at each code.
    function automatic real capacitance(input logic [3:0] code);
        capacitance = (CPLACED + CWIRING) * (1.0 + out2_gain(code)) + CVIN;
    endfunction

    // The ramp currents follow ib and the trim. Rs is 1/G of a loop biased from the same trimmed
    // current in weak inversion, so it follows their inverse, and the taps follow vref.
    real scale;
    real source, sink, resistance, ceq;
    real charging, discharging;  // capacitor currents, with Out2's standing current into vin
    real high_turn, low_turn;  // capacitor voltage where each ramp reverses
    real start_level, up_time, down_time;

    always_comb scale = ib / IB_EXTRACTED * trim_factor(tr);

    task automatic half_periods(input logic [3:0] code, inout real level, output real rising, output real falling);
        source = SOURCE_CURRENT * scale;
        sink = SINK_CURRENT * scale;
        resistance = series_resistance(code) / scale;
        ceq = capacitance(code);
        charging = source + out2_current(code) * scale;
        discharging = sink - out2_current(code) * scale;

        // vin = vc + i Rs, so each comparator trips with vc short of its tap by i Rs, and vc runs on
        // through the comparator's delay before the current turns. Each comparator also takes charge
        // from vin on the last millivolts before its tap and gives it back after the turn, so the
        // current carries it both ways and the turn moves out by that charge over ceq.
        high_turn = THRESHOLD_HIGH * vref / VREF_EXTRACTED - charging * resistance + charging * delay_high(code) / ceq
                  + charge_high(code) / ceq;
        low_turn = THRESHOLD_LOW * vref / VREF_EXTRACTED + discharging * resistance - discharging * delay_low(code) / ceq
                 - charge_low(code) / ceq;

        rising = ceq * (high_turn - level) / charging;
        falling = ceq * (high_turn - low_turn) / discharging;
        level = low_turn;
    endtask

    // SEQUENCE
    initial clk_out = 1'b0;

    always @(posedge en) begin : running
        #(WAKE_DELAY * 1e9);
        wait (ib > 0.0);

        // the plates are released with vin and x at the lower threshold
        start_level = THRESHOLD_LOW * vref / VREF_EXTRACTED;
        forever begin
            half_periods(k, start_level, up_time, down_time);
            clk_out = 1'b1;
            #(up_time * 1e9);
            clk_out = 1'b0;
            #(down_time * 1e9);
        end
    end

    always @(negedge en) begin
        disable running;
        clk_out = 1'b0;
    end

endmodule
