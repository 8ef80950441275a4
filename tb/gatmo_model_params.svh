// Written by make tb_params: the model bench's parameters at tt (1.8 V, 27 C) with cmult extracted
    localparam real IB_EXTRACTED = 5.000000e-07;
    localparam real VREF_EXTRACTED = 1.200000e+00;
    localparam real WAKE_DELAY = 9.114990e-06;
    localparam real THRESHOLD_HIGH = 6.990217e-01;
    localparam real THRESHOLD_LOW = 2.995807e-01;
    localparam real SOURCE_CURRENT = 5.008618e-07;
    localparam real SINK_CURRENT = 5.003954e-07;
    localparam real CPLACED = 5.030045e-12;
    localparam real CVIN = 1.828826e-13;
    localparam real UNIT_GAIN_1 = 1.057002e+00;
    localparam real UNIT_GAIN_2 = 1.059736e+00;
    localparam real UNIT_GAIN_4 = 1.060187e+00;
    localparam real UNIT_GAIN_8 = 1.057071e+00;

    function automatic real series_resistance(input logic [3:0] code);
        case (code)
            4'd0: series_resistance = 6.415306e+03;
            4'd1: series_resistance = 1.305125e+04;
            4'd2: series_resistance = 1.334712e+04;
            4'd3: series_resistance = 1.378088e+04;
            4'd4: series_resistance = 1.377474e+04;
            4'd5: series_resistance = 1.422932e+04;
            4'd6: series_resistance = 1.416415e+04;
            4'd7: series_resistance = 1.457354e+04;
            4'd8: series_resistance = 1.447698e+04;
            4'd9: series_resistance = 1.483959e+04;
            4'd10: series_resistance = 1.472017e+04;
            4'd11: series_resistance = 1.504394e+04;
            4'd12: series_resistance = 1.491332e+04;
            4'd13: series_resistance = 1.520558e+04;
            4'd14: series_resistance = 1.507252e+04;
            4'd15: series_resistance = 1.534038e+04;
        endcase
    endfunction

    function automatic real delay_high(input logic [3:0] code);
        case (code)
            4'd0: delay_high = 7.579206e-08;
            4'd1: delay_high = 7.579206e-08;
            4'd2: delay_high = 8.179210e-08;
            4'd3: delay_high = 7.526678e-08;
            4'd4: delay_high = 7.502941e-08;
            4'd5: delay_high = 7.480585e-08;
            4'd6: delay_high = 7.816578e-08;
            4'd7: delay_high = 7.436563e-08;
            4'd8: delay_high = 7.414186e-08;
            4'd9: delay_high = 6.975715e-08;
            4'd10: delay_high = 6.368342e-08;
            4'd11: delay_high = 6.344834e-08;
            4'd12: delay_high = 6.653127e-08;
            4'd13: delay_high = 6.296564e-08;
            4'd14: delay_high = 6.424534e-08;
            4'd15: delay_high = 6.128532e-08;
        endcase
    endfunction

    function automatic real delay_low(input logic [3:0] code);
        case (code)
            4'd0: delay_low = 5.825419e-08;
            4'd1: delay_low = 5.825419e-08;
            4'd2: delay_low = 7.405061e-08;
            4'd3: delay_low = 7.984937e-08;
            4'd4: delay_low = 8.565006e-08;
            4'd5: delay_low = 9.145252e-08;
            4'd6: delay_low = 8.725619e-08;
            4'd7: delay_low = 9.306133e-08;
            4'd8: delay_low = 9.886771e-08;
            4'd9: delay_low = 1.046751e-07;
            4'd10: delay_low = 1.104831e-07;
            4'd11: delay_low = 1.162917e-07;
            4'd12: delay_low = 1.221007e-07;
            4'd13: delay_low = 1.179099e-07;
            4'd14: delay_low = 1.237195e-07;
            4'd15: delay_low = 1.295293e-07;
        endcase
    endfunction
