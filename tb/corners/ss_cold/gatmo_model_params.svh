// Written by make tb_params: the model bench's parameters at ss_cold, cmult extracted, run build/sim/tb_params at commit 6202b7a
    localparam real IB_EXTRACTED = 5.000000e-07;
    localparam real VREF_EXTRACTED = 1.200000e+00;
    localparam real WAKE_DELAY = 1.101546e-05;
    localparam real THRESHOLD_HIGH = 6.986541e-01;
    localparam real THRESHOLD_LOW = 2.994231e-01;
    localparam real SOURCE_CURRENT = 4.932271e-07;
    localparam real SINK_CURRENT = 4.927228e-07;
    localparam real CPLACED = 5.629769e-12;
    localparam real CWIRING = 2.898470e-14;
    localparam real CVIN = 1.465840e-13;

    function automatic real out2_gain(input logic [3:0] code);
        case (code)
            4'd0: out2_gain = 0.000000e+00;
            4'd1: out2_gain = 1.014569e+00;
            4'd2: out2_gain = 2.128983e+00;
            4'd3: out2_gain = 3.107988e+00;
            4'd4: out2_gain = 4.275798e+00;
            4'd5: out2_gain = 5.240190e+00;
            4'd6: out2_gain = 6.319805e+00;
            4'd7: out2_gain = 7.279688e+00;
            4'd8: out2_gain = 8.563820e+00;
            4'd9: out2_gain = 9.519534e+00;
            4'd10: out2_gain = 1.058686e+01;
            4'd11: out2_gain = 1.154337e+01;
            4'd12: out2_gain = 1.267520e+01;
            4'd13: out2_gain = 1.363254e+01;
            4'd14: out2_gain = 1.469557e+01;
            4'd15: out2_gain = 1.565455e+01;
        endcase
    endfunction

    function automatic real out2_current(input logic [3:0] code);
        case (code)
            4'd0: out2_current = 0.000000e+00;
            4'd1: out2_current = -8.227060e-09;
            4'd2: out2_current = -2.869794e-08;
            4'd3: out2_current = -8.050929e-09;
            4'd4: out2_current = -3.612438e-08;
            4'd5: out2_current = -2.027677e-08;
            4'd6: out2_current = -2.938833e-08;
            4'd7: out2_current = -1.843405e-08;
            4'd8: out2_current = -5.785780e-08;
            4'd9: out2_current = -4.634437e-08;
            4'd10: out2_current = -5.250806e-08;
            4'd11: out2_current = -4.342955e-08;
            4'd12: out2_current = -5.708093e-08;
            4'd13: out2_current = -4.895718e-08;
            4'd14: out2_current = -5.420731e-08;
            4'd15: out2_current = -4.731665e-08;
        endcase
    endfunction

    function automatic real series_resistance(input logic [3:0] code);
        case (code)
            4'd0: series_resistance = 6.121449e+03;
            4'd1: series_resistance = 1.059363e+04;
            4'd2: series_resistance = 1.113946e+04;
            4'd3: series_resistance = 1.206610e+04;
            4'd4: series_resistance = 1.198277e+04;
            4'd5: series_resistance = 1.272899e+04;
            4'd6: series_resistance = 1.268564e+04;
            4'd7: series_resistance = 1.330804e+04;
            4'd8: series_resistance = 1.293436e+04;
            4'd9: series_resistance = 1.348864e+04;
            4'd10: series_resistance = 1.337405e+04;
            4'd11: series_resistance = 1.386091e+04;
            4'd12: series_resistance = 1.366002e+04;
            4'd13: series_resistance = 1.409762e+04;
            4'd14: series_resistance = 1.395261e+04;
            4'd15: series_resistance = 1.434952e+04;
        endcase
    endfunction

    function automatic real delay_high(input logic [3:0] code);
        case (code)
            4'd0: delay_high = 9.315851e-08;
            4'd1: delay_high = 9.315851e-08;
            4'd2: delay_high = 9.660603e-08;
            4'd3: delay_high = 1.027879e-07;
            4'd4: delay_high = 1.051061e-07;
            4'd5: delay_high = 9.696462e-08;
            4'd6: delay_high = 1.037718e-07;
            4'd7: delay_high = 1.038923e-07;
            4'd8: delay_high = 1.073547e-07;
            4'd9: delay_high = 1.120370e-07;
            4'd10: delay_high = 1.076193e-07;
            4'd11: delay_high = 1.109660e-07;
            4'd12: delay_high = 1.154497e-07;
            4'd13: delay_high = 1.146512e-07;
            4'd14: delay_high = 1.081085e-07;
            4'd15: delay_high = 1.115659e-07;
        endcase
    endfunction

    function automatic real delay_low(input logic [3:0] code);
        case (code)
            4'd0: delay_low = 5.508505e-08;
            4'd1: delay_low = 5.508505e-08;
            4'd2: delay_low = 6.930488e-08;
            4'd3: delay_low = 7.352570e-08;
            4'd4: delay_low = 7.774612e-08;
            4'd5: delay_low = 8.196847e-08;
            4'd6: delay_low = 8.619135e-08;
            4'd7: delay_low = 9.041585e-08;
            4'd8: delay_low = 9.464105e-08;
            4'd9: delay_low = 9.886712e-08;
            4'd10: delay_low = 1.030941e-07;
            4'd11: delay_low = 1.073214e-07;
            4'd12: delay_low = 1.115496e-07;
            4'd13: delay_low = 1.157781e-07;
            4'd14: delay_low = 1.200070e-07;
            4'd15: delay_low = 1.242363e-07;
        endcase
    endfunction

    function automatic real charge_high(input logic [3:0] code);
        case (code)
            4'd0: charge_high = 2.627133e-15;
            4'd1: charge_high = 2.627133e-15;
            4'd2: charge_high = 3.097705e-15;
            4'd3: charge_high = 3.363303e-15;
            4'd4: charge_high = 3.517277e-15;
            4'd5: charge_high = 3.621384e-15;
            4'd6: charge_high = 3.690606e-15;
            4'd7: charge_high = 3.742706e-15;
            4'd8: charge_high = 3.776186e-15;
            4'd9: charge_high = 3.804964e-15;
            4'd10: charge_high = 3.825097e-15;
            4'd11: charge_high = 3.839923e-15;
            4'd12: charge_high = 3.858569e-15;
            4'd13: charge_high = 3.866802e-15;
            4'd14: charge_high = 3.879441e-15;
            4'd15: charge_high = 3.890150e-15;
        endcase
    endfunction

    function automatic real charge_low(input logic [3:0] code);
        case (code)
            4'd0: charge_low = 6.656454e-16;
            4'd1: charge_low = 6.656454e-16;
            4'd2: charge_low = 7.559648e-16;
            4'd3: charge_low = 8.093460e-16;
            4'd4: charge_low = 8.444625e-16;
            4'd5: charge_low = 8.699325e-16;
            4'd6: charge_low = 8.890213e-16;
            4'd7: charge_low = 9.054217e-16;
            4'd8: charge_low = 9.150519e-16;
            4'd9: charge_low = 9.245921e-16;
            4'd10: charge_low = 9.324947e-16;
            4'd11: charge_low = 9.413108e-16;
            4'd12: charge_low = 9.473138e-16;
            4'd13: charge_low = 9.489641e-16;
            4'd14: charge_low = 9.537193e-16;
            4'd15: charge_low = 9.576358e-16;
        endcase
    endfunction

    localparam logic [5:0] TRIM_RESET = 6'd29;

    function automatic real trim_factor(input logic [5:0] code);
        case (code)
            6'd0: trim_factor = 7.830043e-01;
            6'd1: trim_factor = 7.897358e-01;
            6'd2: trim_factor = 7.965140e-01;
            6'd3: trim_factor = 8.033389e-01;
            6'd4: trim_factor = 8.102207e-01;
            6'd5: trim_factor = 8.171432e-01;
            6'd6: trim_factor = 8.241186e-01;
            6'd7: trim_factor = 8.311427e-01;
            6'd8: trim_factor = 8.382298e-01;
            6'd9: trim_factor = 8.453576e-01;
            6'd10: trim_factor = 8.525402e-01;
            6'd11: trim_factor = 8.597737e-01;
            6'd12: trim_factor = 8.670681e-01;
            6'd13: trim_factor = 8.744114e-01;
            6'd14: trim_factor = 8.818135e-01;
            6'd15: trim_factor = 8.892685e-01;
            6'd16: trim_factor = 8.968007e-01;
            6'd17: trim_factor = 9.043695e-01;
            6'd18: trim_factor = 9.120014e-01;
            6'd19: trim_factor = 9.196881e-01;
            6'd20: trim_factor = 9.274418e-01;
            6'd21: trim_factor = 9.352484e-01;
            6'd22: trim_factor = 9.431201e-01;
            6'd23: trim_factor = 9.510507e-01;
            6'd24: trim_factor = 9.590565e-01;
            6'd25: trim_factor = 9.671131e-01;
            6'd26: trim_factor = 9.752367e-01;
            6'd27: trim_factor = 9.834234e-01;
            6'd28: trim_factor = 9.916832e-01;
            6'd29: trim_factor = 1.000000e+00;
            6'd30: trim_factor = 1.008388e+00;
            6'd31: trim_factor = 1.016841e+00;
            6'd32: trim_factor = 1.025393e+00;
            6'd33: trim_factor = 1.033984e+00;
            6'd34: trim_factor = 1.042651e+00;
            6'd35: trim_factor = 1.051386e+00;
            6'd36: trim_factor = 1.060201e+00;
            6'd37: trim_factor = 1.069083e+00;
            6'd38: trim_factor = 1.078040e+00;
            6'd39: trim_factor = 1.087068e+00;
            6'd40: trim_factor = 1.096189e+00;
            6'd41: trim_factor = 1.105372e+00;
            6'd42: trim_factor = 1.114636e+00;
            6'd43: trim_factor = 1.123975e+00;
            6'd44: trim_factor = 1.133405e+00;
            6'd45: trim_factor = 1.142905e+00;
            6'd46: trim_factor = 1.152490e+00;
            6'd47: trim_factor = 1.162154e+00;
            6'd48: trim_factor = 1.171932e+00;
            6'd49: trim_factor = 1.181765e+00;
            6'd50: trim_factor = 1.191688e+00;
            6'd51: trim_factor = 1.201695e+00;
            6'd52: trim_factor = 1.211801e+00;
            6'd53: trim_factor = 1.221985e+00;
            6'd54: trim_factor = 1.232265e+00;
            6'd55: trim_factor = 1.242631e+00;
            6'd56: trim_factor = 1.253110e+00;
            6'd57: trim_factor = 1.263665e+00;
            6'd58: trim_factor = 1.274317e+00;
            6'd59: trim_factor = 1.285062e+00;
            6'd60: trim_factor = 1.295917e+00;
            6'd61: trim_factor = 1.306860e+00;
            6'd62: trim_factor = 1.317906e+00;
            6'd63: trim_factor = 1.329050e+00;
        endcase
    endfunction
