// Written by make tb_params: the model bench's parameters at ff_hot, cmult extracted, run build/sim/tb_params at commit 6202b7a
    localparam real IB_EXTRACTED = 5.000000e-07;
    localparam real VREF_EXTRACTED = 1.200000e+00;
    localparam real WAKE_DELAY = 1.036861e-05;
    localparam real THRESHOLD_HIGH = 6.991175e-01;
    localparam real THRESHOLD_LOW = 2.996208e-01;
    localparam real SOURCE_CURRENT = 5.095506e-07;
    localparam real SINK_CURRENT = 5.080644e-07;
    localparam real CPLACED = 4.459795e-12;
    localparam real CWIRING = 2.898470e-14;
    localparam real CVIN = 1.435458e-13;

    function automatic real out2_gain(input logic [3:0] code);
        case (code)
            4'd0: out2_gain = 0.000000e+00;
            4'd1: out2_gain = 1.020671e+00;
            4'd2: out2_gain = 2.129483e+00;
            4'd3: out2_gain = 3.100868e+00;
            4'd4: out2_gain = 4.266578e+00;
            4'd5: out2_gain = 5.218676e+00;
            4'd6: out2_gain = 6.294528e+00;
            4'd7: out2_gain = 7.237286e+00;
            4'd8: out2_gain = 8.537328e+00;
            4'd9: out2_gain = 9.474254e+00;
            4'd10: out2_gain = 1.053990e+01;
            4'd11: out2_gain = 1.147475e+01;
            4'd12: out2_gain = 1.261364e+01;
            4'd13: out2_gain = 1.354730e+01;
            4'd14: out2_gain = 1.460970e+01;
            4'd15: out2_gain = 1.554311e+01;
        endcase
    endfunction

    function automatic real out2_current(input logic [3:0] code);
        case (code)
            4'd0: out2_current = 0.000000e+00;
            4'd1: out2_current = -2.488577e-09;
            4'd2: out2_current = -8.427976e-10;
            4'd3: out2_current = 2.560322e-08;
            4'd4: out2_current = 2.288723e-08;
            4'd5: out2_current = 3.870442e-08;
            4'd6: out2_current = 4.201516e-08;
            4'd7: out2_current = 5.108056e-08;
            4'd8: out2_current = 3.785925e-08;
            4'd9: out2_current = 4.498557e-08;
            4'd10: out2_current = 4.646788e-08;
            4'd11: out2_current = 5.125740e-08;
            4'd12: out2_current = 4.838229e-08;
            4'd13: out2_current = 5.203948e-08;
            4'd14: out2_current = 5.262421e-08;
            4'd15: out2_current = 5.531899e-08;
        endcase
    endfunction

    function automatic real series_resistance(input logic [3:0] code);
        case (code)
            4'd0: series_resistance = 7.636849e+03;
            4'd1: series_resistance = 1.635814e+04;
            4'd2: series_resistance = 1.643181e+04;
            4'd3: series_resistance = 1.731450e+04;
            4'd4: series_resistance = 1.689562e+04;
            4'd5: series_resistance = 1.768052e+04;
            4'd6: series_resistance = 1.751855e+04;
            4'd7: series_resistance = 1.816774e+04;
            4'd8: series_resistance = 1.758421e+04;
            4'd9: series_resistance = 1.815682e+04;
            4'd10: series_resistance = 1.800549e+04;
            4'd11: series_resistance = 1.849197e+04;
            4'd12: series_resistance = 1.823521e+04;
            4'd13: series_resistance = 1.866067e+04;
            4'd14: series_resistance = 1.850572e+04;
            4'd15: series_resistance = 1.888070e+04;
        endcase
    endfunction

    function automatic real delay_high(input logic [3:0] code);
        case (code)
            4'd0: delay_high = 7.388357e-08;
            4'd1: delay_high = 7.388357e-08;
            4'd2: delay_high = 7.262187e-08;
            4'd3: delay_high = 7.138761e-08;
            4'd4: delay_high = 7.018195e-08;
            4'd5: delay_high = 5.899139e-08;
            4'd6: delay_high = 5.780296e-08;
            4'd7: delay_high = 5.660989e-08;
            4'd8: delay_high = 5.540878e-08;
            4'd9: delay_high = 5.419699e-08;
            4'd10: delay_high = 4.297176e-08;
            4'd11: delay_high = 4.172862e-08;
            4'd12: delay_high = 4.046995e-08;
            4'd13: delay_high = 3.921755e-08;
            4'd14: delay_high = 2.799384e-08;
            4'd15: delay_high = 2.680740e-08;
        endcase
    endfunction

    function automatic real delay_low(input logic [3:0] code);
        case (code)
            4'd0: delay_low = 6.905232e-08;
            4'd1: delay_low = 6.905232e-08;
            4'd2: delay_low = 7.524442e-08;
            4'd3: delay_low = 8.144201e-08;
            4'd4: delay_low = 8.764221e-08;
            4'd5: delay_low = 9.384425e-08;
            4'd6: delay_low = 1.000483e-07;
            4'd7: delay_low = 1.062531e-07;
            4'd8: delay_low = 1.124590e-07;
            4'd9: delay_low = 1.186670e-07;
            4'd10: delay_low = 1.248750e-07;
            4'd11: delay_low = 1.210833e-07;
            4'd12: delay_low = 1.272921e-07;
            4'd13: delay_low = 1.335013e-07;
            4'd14: delay_low = 1.397106e-07;
            4'd15: delay_low = 1.459202e-07;
        endcase
    endfunction

    function automatic real charge_high(input logic [3:0] code);
        case (code)
            4'd0: charge_high = 1.849086e-15;
            4'd1: charge_high = 1.849086e-15;
            4'd2: charge_high = 2.331264e-15;
            4'd3: charge_high = 2.654077e-15;
            4'd4: charge_high = 2.862932e-15;
            4'd5: charge_high = 3.010154e-15;
            4'd6: charge_high = 3.114069e-15;
            4'd7: charge_high = 3.195341e-15;
            4'd8: charge_high = 3.255263e-15;
            4'd9: charge_high = 3.308247e-15;
            4'd10: charge_high = 3.351683e-15;
            4'd11: charge_high = 3.387862e-15;
            4'd12: charge_high = 3.433745e-15;
            4'd13: charge_high = 3.466411e-15;
            4'd14: charge_high = 3.497109e-15;
            4'd15: charge_high = 3.524646e-15;
        endcase
    endfunction

    function automatic real charge_low(input logic [3:0] code);
        case (code)
            4'd0: charge_low = 4.873436e-16;
            4'd1: charge_low = 4.873436e-16;
            4'd2: charge_low = 5.767668e-16;
            4'd3: charge_low = 6.321104e-16;
            4'd4: charge_low = 6.700499e-16;
            4'd5: charge_low = 6.978315e-16;
            4'd6: charge_low = 7.188076e-16;
            4'd7: charge_low = 7.373449e-16;
            4'd8: charge_low = 7.481291e-16;
            4'd9: charge_low = 7.585637e-16;
            4'd10: charge_low = 7.672057e-16;
            4'd11: charge_low = 7.757296e-16;
            4'd12: charge_low = 7.825789e-16;
            4'd13: charge_low = 7.847745e-16;
            4'd14: charge_low = 7.897655e-16;
            4'd15: charge_low = 7.940815e-16;
        endcase
    endfunction

    localparam logic [5:0] TRIM_RESET = 6'd29;

    function automatic real trim_factor(input logic [5:0] code);
        case (code)
            6'd0: trim_factor = 7.817990e-01;
            6'd1: trim_factor = 7.885497e-01;
            6'd2: trim_factor = 7.953496e-01;
            6'd3: trim_factor = 8.021966e-01;
            6'd4: trim_factor = 8.090968e-01;
            6'd5: trim_factor = 8.160441e-01;
            6'd6: trim_factor = 8.230444e-01;
            6'd7: trim_factor = 8.300979e-01;
            6'd8: trim_factor = 8.372064e-01;
            6'd9: trim_factor = 8.443660e-01;
            6'd10: trim_factor = 8.515806e-01;
            6'd11: trim_factor = 8.588484e-01;
            6'd12: trim_factor = 8.661751e-01;
            6'd13: trim_factor = 8.735568e-01;
            6'd14: trim_factor = 8.809956e-01;
            6'd15: trim_factor = 8.884914e-01;
            6'd16: trim_factor = 8.960579e-01;
            6'd17: trim_factor = 9.036716e-01;
            6'd18: trim_factor = 9.113482e-01;
            6'd19: trim_factor = 9.190858e-01;
            6'd20: trim_factor = 9.268863e-01;
            6'd21: trim_factor = 9.347477e-01;
            6'd22: trim_factor = 9.426740e-01;
            6'd23: trim_factor = 9.506632e-01;
            6'd24: trim_factor = 9.587212e-01;
            6'd25: trim_factor = 9.668401e-01;
            6'd26: trim_factor = 9.750298e-01;
            6'd27: trim_factor = 9.832825e-01;
            6'd28: trim_factor = 9.916078e-01;
            6'd29: trim_factor = 1.000000e+00;
            6'd30: trim_factor = 1.008463e+00;
            6'd31: trim_factor = 1.016997e+00;
            6'd32: trim_factor = 1.025613e+00;
            6'd33: trim_factor = 1.034292e+00;
            6'd34: trim_factor = 1.043046e+00;
            6'd35: trim_factor = 1.051873e+00;
            6'd36: trim_factor = 1.060778e+00;
            6'd37: trim_factor = 1.069758e+00;
            6'd38: trim_factor = 1.078817e+00;
            6'd39: trim_factor = 1.087952e+00;
            6'd40: trim_factor = 1.097174e+00;
            6'd41: trim_factor = 1.106470e+00;
            6'd42: trim_factor = 1.115849e+00;
            6'd43: trim_factor = 1.125311e+00;
            6'd44: trim_factor = 1.134859e+00;
            6'd45: trim_factor = 1.144490e+00;
            6'd46: trim_factor = 1.154209e+00;
            6'd47: trim_factor = 1.164012e+00;
            6'd48: trim_factor = 1.173918e+00;
            6'd49: trim_factor = 1.183901e+00;
            6'd50: trim_factor = 1.193978e+00;
            6'd51: trim_factor = 1.204143e+00;
            6'd52: trim_factor = 1.214405e+00;
            6'd53: trim_factor = 1.224759e+00;
            6'd54: trim_factor = 1.235211e+00;
            6'd55: trim_factor = 1.245758e+00;
            6'd56: trim_factor = 1.256409e+00;
            6'd57: trim_factor = 1.267154e+00;
            6'd58: trim_factor = 1.278004e+00;
            6'd59: trim_factor = 1.288952e+00;
            6'd60: trim_factor = 1.300008e+00;
            6'd61: trim_factor = 1.311168e+00;
            6'd62: trim_factor = 1.322434e+00;
            6'd63: trim_factor = 1.333806e+00;
        endcase
    endfunction
