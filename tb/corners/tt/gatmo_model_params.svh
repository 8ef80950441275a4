// Written by make tb_params: the model bench's parameters at tt, cmult extracted, run build/sim/tb_params at commit 6202b7a
    localparam real IB_EXTRACTED = 5.000000e-07;
    localparam real VREF_EXTRACTED = 1.200000e+00;
    localparam real WAKE_DELAY = 1.033996e-05;
    localparam real THRESHOLD_HIGH = 6.990217e-01;
    localparam real THRESHOLD_LOW = 2.995807e-01;
    localparam real SOURCE_CURRENT = 5.031368e-07;
    localparam real SINK_CURRENT = 5.014619e-07;
    localparam real CPLACED = 5.030045e-12;
    localparam real CWIRING = 2.898470e-14;
    localparam real CVIN = 1.447790e-13;

    function automatic real out2_gain(input logic [3:0] code);
        case (code)
            4'd0: out2_gain = 0.000000e+00;
            4'd1: out2_gain = 1.020028e+00;
            4'd2: out2_gain = 2.135220e+00;
            4'd3: out2_gain = 3.111313e+00;
            4'd4: out2_gain = 4.283082e+00;
            4'd5: out2_gain = 5.240915e+00;
            4'd6: out2_gain = 6.321557e+00;
            4'd7: out2_gain = 7.271756e+00;
            4'd8: out2_gain = 8.573025e+00;
            4'd9: out2_gain = 9.517801e+00;
            4'd10: out2_gain = 1.058730e+01;
            4'd11: out2_gain = 1.153094e+01;
            4'd12: out2_gain = 1.267170e+01;
            4'd13: out2_gain = 1.361474e+01;
            4'd14: out2_gain = 1.468057e+01;
            4'd15: out2_gain = 1.562390e+01;
        endcase
    endfunction

    function automatic real out2_current(input logic [3:0] code);
        case (code)
            4'd0: out2_current = 0.000000e+00;
            4'd1: out2_current = -7.496443e-09;
            4'd2: out2_current = -1.435859e-08;
            4'd3: out2_current = 9.997838e-09;
            4'd4: out2_current = -2.637233e-09;
            4'd5: out2_current = 1.338258e-08;
            4'd6: out2_current = 1.179339e-08;
            4'd7: out2_current = 2.178109e-08;
            4'd8: out2_current = -2.024913e-09;
            4'd9: out2_current = 6.911030e-09;
            4'd10: out2_current = 5.387703e-09;
            4'd11: out2_current = 1.191272e-08;
            4'd12: out2_current = 4.704491e-09;
            4'd13: out2_current = 1.012991e-08;
            4'd14: out2_current = 8.430833e-09;
            4'd15: out2_current = 1.276472e-08;
        endcase
    endfunction

    function automatic real series_resistance(input logic [3:0] code);
        case (code)
            4'd0: series_resistance = 6.909007e+03;
            4'd1: series_resistance = 1.368404e+04;
            4'd2: series_resistance = 1.393196e+04;
            4'd3: series_resistance = 1.487775e+04;
            4'd4: series_resistance = 1.460807e+04;
            4'd5: series_resistance = 1.539741e+04;
            4'd6: series_resistance = 1.528270e+04;
            4'd7: series_resistance = 1.593039e+04;
            4'd8: series_resistance = 1.543161e+04;
            4'd9: series_resistance = 1.599972e+04;
            4'd10: series_resistance = 1.586242e+04;
            4'd11: series_resistance = 1.635135e+04;
            4'd12: series_resistance = 1.611539e+04;
            4'd13: series_resistance = 1.654749e+04;
            4'd14: series_resistance = 1.639543e+04;
            4'd15: series_resistance = 1.677889e+04;
        endcase
    endfunction

    function automatic real delay_high(input logic [3:0] code);
        case (code)
            4'd0: delay_high = 7.579202e-08;
            4'd1: delay_high = 7.579202e-08;
            4'd2: delay_high = 7.552321e-08;
            4'd3: delay_high = 8.141339e-08;
            4'd4: delay_high = 7.502939e-08;
            4'd5: delay_high = 7.480585e-08;
            4'd6: delay_high = 7.822528e-08;
            4'd7: delay_high = 7.436564e-08;
            4'd8: delay_high = 7.414186e-08;
            4'd9: delay_high = 6.391452e-08;
            4'd10: delay_high = 6.368341e-08;
            4'd11: delay_high = 6.344832e-08;
            4'd12: delay_high = 6.653117e-08;
            4'd13: delay_high = 6.296562e-08;
            4'd14: delay_high = 6.423792e-08;
            4'd15: delay_high = 5.246870e-08;
        endcase
    endfunction

    function automatic real delay_low(input logic [3:0] code);
        case (code)
            4'd0: delay_low = 5.825417e-08;
            4'd1: delay_low = 5.825417e-08;
            4'd2: delay_low = 7.405059e-08;
            4'd3: delay_low = 7.984905e-08;
            4'd4: delay_low = 8.565005e-08;
            4'd5: delay_low = 9.145202e-08;
            4'd6: delay_low = 8.725581e-08;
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

    function automatic real charge_high(input logic [3:0] code);
        case (code)
            4'd0: charge_high = 2.153643e-15;
            4'd1: charge_high = 2.153643e-15;
            4'd2: charge_high = 2.651808e-15;
            4'd3: charge_high = 2.964650e-15;
            4'd4: charge_high = 3.161480e-15;
            4'd5: charge_high = 3.298355e-15;
            4'd6: charge_high = 3.395945e-15;
            4'd7: charge_high = 3.468673e-15;
            4'd8: charge_high = 3.520440e-15;
            4'd9: charge_high = 3.565053e-15;
            4'd10: charge_high = 3.599344e-15;
            4'd11: charge_high = 3.632163e-15;
            4'd12: charge_high = 3.657468e-15;
            4'd13: charge_high = 3.678390e-15;
            4'd14: charge_high = 3.697491e-15;
            4'd15: charge_high = 3.720968e-15;
        endcase
    endfunction

    function automatic real charge_low(input logic [3:0] code);
        case (code)
            4'd0: charge_low = 5.770454e-16;
            4'd1: charge_low = 5.770454e-16;
            4'd2: charge_low = 6.647195e-16;
            4'd3: charge_low = 7.172965e-16;
            4'd4: charge_low = 7.524943e-16;
            4'd5: charge_low = 7.776534e-16;
            4'd6: charge_low = 7.965999e-16;
            4'd7: charge_low = 8.133564e-16;
            4'd8: charge_low = 8.226109e-16;
            4'd9: charge_low = 8.318661e-16;
            4'd10: charge_low = 8.392923e-16;
            4'd11: charge_low = 8.477601e-16;
            4'd12: charge_low = 8.519359e-16;
            4'd13: charge_low = 8.553892e-16;
            4'd14: charge_low = 8.582924e-16;
            4'd15: charge_low = 8.637152e-16;
        endcase
    endfunction

    localparam logic [5:0] TRIM_RESET = 6'd29;

    function automatic real trim_factor(input logic [5:0] code);
        case (code)
            6'd0: trim_factor = 7.822956e-01;
            6'd1: trim_factor = 7.890387e-01;
            6'd2: trim_factor = 7.958297e-01;
            6'd3: trim_factor = 8.026685e-01;
            6'd4: trim_factor = 8.095612e-01;
            6'd5: trim_factor = 8.164998e-01;
            6'd6: trim_factor = 8.234902e-01;
            6'd7: trim_factor = 8.305305e-01;
            6'd8: trim_factor = 8.376306e-01;
            6'd9: trim_factor = 8.447766e-01;
            6'd10: trim_factor = 8.519785e-01;
            6'd11: trim_factor = 8.592341e-01;
            6'd12: trim_factor = 8.665477e-01;
            6'd13: trim_factor = 8.739130e-01;
            6'd14: trim_factor = 8.813363e-01;
            6'd15: trim_factor = 8.888173e-01;
            6'd16: trim_factor = 8.963682e-01;
            6'd17: trim_factor = 9.039649e-01;
            6'd18: trim_factor = 9.116215e-01;
            6'd19: trim_factor = 9.193379e-01;
            6'd20: trim_factor = 9.271201e-01;
            6'd21: trim_factor = 9.349581e-01;
            6'd22: trim_factor = 9.428620e-01;
            6'd23: trim_factor = 9.508257e-01;
            6'd24: trim_factor = 9.588612e-01;
            6'd25: trim_factor = 9.669545e-01;
            6'd26: trim_factor = 9.751157e-01;
            6'd27: trim_factor = 9.833426e-01;
            6'd28: trim_factor = 9.916394e-01;
            6'd29: trim_factor = 1.000000e+00;
            6'd30: trim_factor = 1.008430e+00;
            6'd31: trim_factor = 1.016931e+00;
            6'd32: trim_factor = 1.025521e+00;
            6'd33: trim_factor = 1.034162e+00;
            6'd34: trim_factor = 1.042878e+00;
            6'd35: trim_factor = 1.051665e+00;
            6'd36: trim_factor = 1.060533e+00;
            6'd37: trim_factor = 1.069469e+00;
            6'd38: trim_factor = 1.078484e+00;
            6'd39: trim_factor = 1.087575e+00;
            6'd40: trim_factor = 1.096753e+00;
            6'd41: trim_factor = 1.106001e+00;
            6'd42: trim_factor = 1.115331e+00;
            6'd43: trim_factor = 1.124741e+00;
            6'd44: trim_factor = 1.134236e+00;
            6'd45: trim_factor = 1.143811e+00;
            6'd46: trim_factor = 1.153472e+00;
            6'd47: trim_factor = 1.163215e+00;
            6'd48: trim_factor = 1.173065e+00;
            6'd49: trim_factor = 1.182984e+00;
            6'd50: trim_factor = 1.192994e+00;
            6'd51: trim_factor = 1.203091e+00;
            6'd52: trim_factor = 1.213285e+00;
            6'd53: trim_factor = 1.223566e+00;
            6'd54: trim_factor = 1.233941e+00;
            6'd55: trim_factor = 1.244412e+00;
            6'd56: trim_factor = 1.254986e+00;
            6'd57: trim_factor = 1.265648e+00;
            6'd58: trim_factor = 1.276412e+00;
            6'd59: trim_factor = 1.287274e+00;
            6'd60: trim_factor = 1.298241e+00;
            6'd61: trim_factor = 1.309306e+00;
            6'd62: trim_factor = 1.320477e+00;
            6'd63: trim_factor = 1.331751e+00;
        endcase
    endfunction
