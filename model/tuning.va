`include "constants.vams"
`include "disciplines.vams"

module tuning(vctrl, band, ampcode, temp, alive, freq);
parameter real f0 = 19.44e9 from (0:inf);
parameter real vmid = 0.6;
parameter real xlow = -0.35;
parameter real xhigh = 0.35;
parameter real tc = 27;
parameter real famp = 0;
parameter real amp_code_cal = 4;
parameter real fshift = 0;
parameter real c0_0 = 18.39;
parameter real c0_1 = 18.59;
parameter real c0_2 = 18.79;
parameter real c0_3 = 18.99;
parameter real c0_4 = 19.19;
parameter real c0_5 = 19.39;
parameter real c0_6 = 19.59;
parameter real c0_7 = 19.79;
parameter real c0_8 = 19.99;
parameter real c0_9 = 20.19;
parameter real c0_10 = 20.39;
parameter real c0_11 = 20.59;
parameter real c0_12 = 20.79;
parameter real c0_13 = 20.99;
parameter real c0_14 = 21.19;
parameter real c0_15 = 21.39;
parameter real c1_0 = 1.45;
parameter real c1_1 = 1.45;
parameter real c1_2 = 1.45;
parameter real c1_3 = 1.45;
parameter real c1_4 = 1.45;
parameter real c1_5 = 1.45;
parameter real c1_6 = 1.45;
parameter real c1_7 = 1.45;
parameter real c1_8 = 1.45;
parameter real c1_9 = 1.45;
parameter real c1_10 = 1.45;
parameter real c1_11 = 1.45;
parameter real c1_12 = 1.45;
parameter real c1_13 = 1.45;
parameter real c1_14 = 1.45;
parameter real c1_15 = 1.45;
parameter real c2_0 = 0;
parameter real c2_1 = 0;
parameter real c2_2 = 0;
parameter real c2_3 = 0;
parameter real c2_4 = 0;
parameter real c2_5 = 0;
parameter real c2_6 = 0;
parameter real c2_7 = 0;
parameter real c2_8 = 0;
parameter real c2_9 = 0;
parameter real c2_10 = 0;
parameter real c2_11 = 0;
parameter real c2_12 = 0;
parameter real c2_13 = 0;
parameter real c2_14 = 0;
parameter real c2_15 = 0;
parameter real c3_0 = 0;
parameter real c3_1 = 0;
parameter real c3_2 = 0;
parameter real c3_3 = 0;
parameter real c3_4 = 0;
parameter real c3_5 = 0;
parameter real c3_6 = 0;
parameter real c3_7 = 0;
parameter real c3_8 = 0;
parameter real c3_9 = 0;
parameter real c3_10 = 0;
parameter real c3_11 = 0;
parameter real c3_12 = 0;
parameter real c3_13 = 0;
parameter real c3_14 = 0;
parameter real c3_15 = 0;
parameter real d1_0 = -3.6e-5;
parameter real d1_1 = -3.6e-5;
parameter real d1_2 = -3.6e-5;
parameter real d1_3 = -3.6e-5;
parameter real d1_4 = -3.6e-5;
parameter real d1_5 = -3.6e-5;
parameter real d1_6 = -3.6e-5;
parameter real d1_7 = -3.6e-5;
parameter real d1_8 = -3.6e-5;
parameter real d1_9 = -3.6e-5;
parameter real d1_10 = -3.6e-5;
parameter real d1_11 = -3.6e-5;
parameter real d1_12 = -3.6e-5;
parameter real d1_13 = -3.6e-5;
parameter real d1_14 = -3.6e-5;
parameter real d1_15 = -3.6e-5;
parameter real d2_0 = 0;
parameter real d2_1 = 0;
parameter real d2_2 = 0;
parameter real d2_3 = 0;
parameter real d2_4 = 0;
parameter real d2_5 = 0;
parameter real d2_6 = 0;
parameter real d2_7 = 0;
parameter real d2_8 = 0;
parameter real d2_9 = 0;
parameter real d2_10 = 0;
parameter real d2_11 = 0;
parameter real d2_12 = 0;
parameter real d2_13 = 0;
parameter real d2_14 = 0;
parameter real d2_15 = 0;

input vctrl, band, ampcode, temp, alive;
output freq;
electrical vctrl, band, ampcode, temp, alive, freq;

real c0, c1, c2, c3, d1, d2, x, xc, fband, dt;
integer code;

analog begin
    // coefficients of the selected band
    code = floor(V(band) + 0.5);
    case (code)
        0: begin c0 = c0_0; c1 = c1_0; c2 = c2_0; c3 = c3_0; d1 = d1_0; d2 = d2_0; end
        1: begin c0 = c0_1; c1 = c1_1; c2 = c2_1; c3 = c3_1; d1 = d1_1; d2 = d2_1; end
        2: begin c0 = c0_2; c1 = c1_2; c2 = c2_2; c3 = c3_2; d1 = d1_2; d2 = d2_2; end
        3: begin c0 = c0_3; c1 = c1_3; c2 = c2_3; c3 = c3_3; d1 = d1_3; d2 = d2_3; end
        4: begin c0 = c0_4; c1 = c1_4; c2 = c2_4; c3 = c3_4; d1 = d1_4; d2 = d2_4; end
        5: begin c0 = c0_5; c1 = c1_5; c2 = c2_5; c3 = c3_5; d1 = d1_5; d2 = d2_5; end
        6: begin c0 = c0_6; c1 = c1_6; c2 = c2_6; c3 = c3_6; d1 = d1_6; d2 = d2_6; end
        7: begin c0 = c0_7; c1 = c1_7; c2 = c2_7; c3 = c3_7; d1 = d1_7; d2 = d2_7; end
        8: begin c0 = c0_8; c1 = c1_8; c2 = c2_8; c3 = c3_8; d1 = d1_8; d2 = d2_8; end
        9: begin c0 = c0_9; c1 = c1_9; c2 = c2_9; c3 = c3_9; d1 = d1_9; d2 = d2_9; end
        10: begin c0 = c0_10; c1 = c1_10; c2 = c2_10; c3 = c3_10; d1 = d1_10; d2 = d2_10; end
        11: begin c0 = c0_11; c1 = c1_11; c2 = c2_11; c3 = c3_11; d1 = d1_11; d2 = d2_11; end
        12: begin c0 = c0_12; c1 = c1_12; c2 = c2_12; c3 = c3_12; d1 = d1_12; d2 = d2_12; end
        13: begin c0 = c0_13; c1 = c1_13; c2 = c2_13; c3 = c3_13; d1 = d1_13; d2 = d2_13; end
        14: begin c0 = c0_14; c1 = c1_14; c2 = c2_14; c3 = c3_14; d1 = d1_14; d2 = d2_14; end
        15: begin c0 = c0_15; c1 = c1_15; c2 = c2_15; c3 = c3_15; d1 = d1_15; d2 = d2_15; end
        default: begin c0 = c0_15; c1 = c1_15; c2 = c2_15; c3 = c3_15; d1 = d1_15; d2 = d2_15; end
    endcase

    // cubic inside the window, straight on past its ends
    x = V(vctrl) - vmid;
    xc = min(max(x, xlow), xhigh);
    fband = c0 + xc * (c1 + xc * (c2 + xc * c3)) + (c1 + xc * (2 * c2 + 3 * xc * c3)) * (x - xc);
    dt = V(temp) - tc;

    // GHz; a stopped oscillator sits at f0 so theta holds
    if (V(alive) > 0.5)
        V(freq) <+ fband * (1 + d1 * dt + d2 * dt * dt) + famp * (V(ampcode) - amp_code_cal) + fshift;
    else
        V(freq) <+ f0 * 1e-9;
end
endmodule
