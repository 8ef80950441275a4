// Written by make tb_params: the model bench's parameters at tt (1.8 V, 27 C) with cmult extracted
    localparam real IB_EXTRACTED = 5.000000e-07;
    localparam real VREF_EXTRACTED = 1.200000e+00;
    localparam real WAKE_DELAY = 1.046107e-05;
    localparam real THRESHOLD_HIGH = 6.990217e-01;
    localparam real THRESHOLD_LOW = 2.995807e-01;
    localparam real SOURCE_CURRENT = 5.010394e-07;
    localparam real SINK_CURRENT = 5.005497e-07;
    localparam real CPLACED = 5.030045e-12;
    localparam real CVIN = 1.737485e-13;
    localparam real UNIT_GAIN_1 = 1.020028e+00;
    localparam real UNIT_GAIN_2 = 1.067612e+00;
    localparam real UNIT_GAIN_4 = 1.070771e+00;
    localparam real UNIT_GAIN_8 = 1.071629e+00;

    function automatic real series_resistance(input logic [3:0] code);
        case (code)
            4'd0: series_resistance = 6.916436e+03;
            4'd1: series_resistance = 1.370068e+04;
            4'd2: series_resistance = 1.394873e+04;
            4'd3: series_resistance = 1.489553e+04;
            4'd4: series_resistance = 1.462526e+04;
            4'd5: series_resistance = 1.541560e+04;
            4'd6: series_resistance = 1.530053e+04;
            4'd7: series_resistance = 1.594902e+04;
            4'd8: series_resistance = 1.544952e+04;
            4'd9: series_resistance = 1.601833e+04;
            4'd10: series_resistance = 1.588072e+04;
            4'd11: series_resistance = 1.637023e+04;
            4'd12: series_resistance = 1.613388e+04;
            4'd13: series_resistance = 1.656651e+04;
            4'd14: series_resistance = 1.641413e+04;
            4'd15: series_resistance = 1.679805e+04;
        endcase
    endfunction

    function automatic real delay_high(input logic [3:0] code);
        case (code)
            4'd0: delay_high = 7.579202e-08;
            4'd1: delay_high = 7.579202e-08;
            4'd2: delay_high = 7.552321e-08;
            4'd3: delay_high = 7.526674e-08;
            4'd4: delay_high = 7.502939e-08;
            4'd5: delay_high = 7.480585e-08;
            4'd6: delay_high = 7.829538e-08;
            4'd7: delay_high = 7.436564e-08;
            4'd8: delay_high = 7.414186e-08;
            4'd9: delay_high = 6.391452e-08;
            4'd10: delay_high = 6.368341e-08;
            4'd11: delay_high = 6.344833e-08;
            4'd12: delay_high = 6.320907e-08;
            4'd13: delay_high = 6.296562e-08;
            4'd14: delay_high = 6.423798e-08;
            4'd15: delay_high = 5.246871e-08;
        endcase
    endfunction

    function automatic real delay_low(input logic [3:0] code);
        case (code)
            4'd0: delay_low = 5.825417e-08;
            4'd1: delay_low = 5.825417e-08;
            4'd2: delay_low = 7.405059e-08;
            4'd3: delay_low = 7.984937e-08;
            4'd4: delay_low = 8.565005e-08;
            4'd5: delay_low = 9.145250e-08;
            4'd6: delay_low = 8.725618e-08;
            4'd7: delay_low = 9.306133e-08;
            4'd8: delay_low = 9.886770e-08;
            4'd9: delay_low = 1.046751e-07;
            4'd10: delay_low = 1.104831e-07;
            4'd11: delay_low = 1.162917e-07;
            4'd12: delay_low = 1.221007e-07;
            4'd13: delay_low = 1.179099e-07;
            4'd14: delay_low = 1.237195e-07;
            4'd15: delay_low = 1.295293e-07;
        endcase
    endfunction

    localparam logic [5:0] TRIM_RESET = 6'd27;

    function automatic real trim_factor(input logic [5:0] code);
        trim_factor = (91.0 + code) / 118.0;
    endfunction
