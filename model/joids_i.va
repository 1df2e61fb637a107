// JOIDS I channel model
`include "constants.vams"
`include "disciplines.vams"

module joids_i(rf_p, rf_n, vcm, clk_p, clk_n, aux0, aux1, aux2, out_p, out_n, vdd, vss);
    inout rf_p, rf_n, vcm, clk_p, clk_n, aux0, aux1, aux2, out_p, out_n, vdd, vss;
    electrical rf_p, rf_n, vcm, clk_p, clk_n, aux0, aux1, aux2, out_p, out_n, vdd, vss;
    electrical stage1_p, stage2_p, stage3_p, stage1_n, stage2_n, stage3_n;
    electrical lo_p, lo_n, bb_p, bb_n, miller_p, miller_n, gm_out;

    // input common mode and pin bias
    parameter real kvcm = 0.21 from (0:1);
    parameter real rvcm = 20e3 from (0:inf);
    parameter real cvcm = 2.7e-12 from [0:inf);
    parameter real rpin = 5e3 from (0:inf);
    parameter real cpin = 45e-15 from [0:inf);

    // LO buffer, three inner stages and the last one with its own threshold, rise and fall
    parameter real tau_stage = 30e-12 from (0:inf);
    parameter real kthreshold = 0.5 from (0:1);
    parameter real tau_rise = 20e-12 from (0:inf);
    parameter real tau_fall = 20e-12 from (0:inf);
    parameter real vclk = 0.02 from (0:inf);
    parameter real vstage = 0.02 from (0:inf);
    parameter real vslew = 0.01 from (0:inf);

    // switch law g = beta * vwidth * ln(1 + exp((lo - nbody * (a + b) / 2 - vt0) / vwidth))
    parameter real beta = 0.085 from (0:inf);
    parameter real vt0 = 0.54;
    parameter real nbody = 1.2 from [0:inf);
    parameter real vwidth = 0.063 from (0:inf);

    // baseband node, with the Miller part that falls with the output pole
    parameter real cbb = 4.3e-12 from [0:inf);
    parameter real cmiller = 1.2e-12 from [0:inf);
    parameter real rmiller = 440 from (0:inf);

    // transconductor y = a1 x + a3 x^3 for each auxiliary code
    parameter real a1_0 = 5.46;
    parameter real a1_1 = 5.18;
    parameter real a1_2 = 5.09;
    parameter real a1_3 = 5.00;
    parameter real a1_4 = 4.92;
    parameter real a1_5 = 4.83;
    parameter real a1_6 = 4.75;
    parameter real a1_7 = 4.67;
    parameter real a3_0 = -38.1;
    parameter real a3_1 = -10.0;
    parameter real a3_2 = -2.22;
    parameter real a3_3 = 4.92;
    parameter real a3_4 = 11.5;
    parameter real a3_5 = 17.5;
    parameter real a3_6 = 23.0;
    parameter real a3_7 = 28.0;
    parameter real vbit = 0.02 from (0:inf);

    // output, supply, offset and input noise
    parameter real tau_gm = 0 from [0:inf);
    parameter real rout = 390 from (0:inf);
    parameter real cout = 0.76e-12 from [0:inf);
    parameter real vocm = 0.41;
    parameter real idd = 4.3e-3;
    parameter real vos = 0;
    parameter real sw = 0 from [0:inf);
    parameter real sf = 0 from [0:inf);

    real on_p, on_n, vdd_now, b0, b1, b2, a1, a3, x, y, gm_noise;
    real g1, g2, g3, g4, target_p, target_n, tau_p, tau_n;

    analog function real softplus;
        input z;
        real z;
        begin
            if (z > 30)
                softplus = z;
            else
                softplus = ln(1 + exp(z));
        end
    endfunction

    analog function real logistic;
        input z;
        real z;
        begin
            if (z > 40)
                logistic = 1;
            else if (z < -40)
                logistic = 0;
            else
                logistic = 1 / (1 + exp(-z));
        end
    endfunction

    analog begin
        // set vcm from the supply and hold the pins at it
        I(vcm, vss) <+ (V(vcm, vss) - kvcm * V(vdd, vss)) / rvcm + cvcm * ddt(V(vcm, vss));
        I(vcm, vss) <+ white_noise(4 * `P_K * $temperature / rvcm, "vcm");
        I(vcm, rf_p) <+ V(vcm, rf_p) / rpin;
        I(vcm, rf_n) <+ V(vcm, rf_n) / rpin;
        I(vcm, rf_p) <+ white_noise(4 * `P_K * $temperature / rpin, "pin_bias");
        I(vcm, rf_n) <+ white_noise(4 * `P_K * $temperature / rpin, "pin_bias");
        I(rf_p, vss) <+ cpin * ddt(V(rf_p, vss));
        I(rf_n, vss) <+ cpin * ddt(V(rf_n, vss));

        // delay each LO phase through four stages, a logistic and a lag each as the inverters are
        vdd_now = V(vdd, vss);
        on_p = logistic(V(clk_p, clk_n) / vclk);
        on_n = logistic(V(clk_n, clk_p) / vclk);
        I(stage1_p, vss) <+ V(stage1_p, vss) - vdd_now * on_p + tau_stage * ddt(V(stage1_p, vss));
        I(stage1_n, vss) <+ V(stage1_n, vss) - vdd_now * on_n + tau_stage * ddt(V(stage1_n, vss));
        I(stage2_p, vss) <+ V(stage2_p, vss) - vdd_now * logistic((V(stage1_p, vss) - 0.5 * vdd_now) / vstage)
                          + tau_stage * ddt(V(stage2_p, vss));
        I(stage2_n, vss) <+ V(stage2_n, vss) - vdd_now * logistic((V(stage1_n, vss) - 0.5 * vdd_now) / vstage)
                          + tau_stage * ddt(V(stage2_n, vss));
        I(stage3_p, vss) <+ V(stage3_p, vss) - vdd_now * logistic((V(stage2_p, vss) - 0.5 * vdd_now) / vstage)
                          + tau_stage * ddt(V(stage3_p, vss));
        I(stage3_n, vss) <+ V(stage3_n, vss) - vdd_now * logistic((V(stage2_n, vss) - 0.5 * vdd_now) / vstage)
                          + tau_stage * ddt(V(stage3_n, vss));
        target_p = vdd_now * logistic((V(stage3_p, vss) - kthreshold * vdd_now) / vstage);
        target_n = vdd_now * logistic((V(stage3_n, vss) - kthreshold * vdd_now) / vstage);
        tau_p = tau_fall + (tau_rise - tau_fall) * logistic((target_p - V(lo_p, vss)) / vslew);
        tau_n = tau_fall + (tau_rise - tau_fall) * logistic((target_n - V(lo_n, vss)) / vslew);
        I(lo_p, vss) <+ (V(lo_p, vss) - target_p) * tau_fall / tau_p + tau_fall * ddt(V(lo_p, vss));
        I(lo_n, vss) <+ (V(lo_n, vss) - target_n) * tau_fall / tau_n + tau_fall * ddt(V(lo_n, vss));

        // commutate the pins onto the baseband nodes, each switch on its own channel voltage
        g1 = beta * vwidth * softplus((V(lo_p, vss) - nbody * 0.5 * (V(rf_p, vss) + V(bb_p, vss)) - vt0) / vwidth);
        g2 = beta * vwidth * softplus((V(lo_p, vss) - nbody * 0.5 * (V(rf_n, vss) + V(bb_n, vss)) - vt0) / vwidth);
        g3 = beta * vwidth * softplus((V(lo_n, vss) - nbody * 0.5 * (V(rf_p, vss) + V(bb_n, vss)) - vt0) / vwidth);
        g4 = beta * vwidth * softplus((V(lo_n, vss) - nbody * 0.5 * (V(rf_n, vss) + V(bb_p, vss)) - vt0) / vwidth);
        I(rf_p, bb_p) <+ g1 * V(rf_p, bb_p);
        I(rf_n, bb_n) <+ g2 * V(rf_n, bb_n);
        I(rf_p, bb_n) <+ g3 * V(rf_p, bb_n);
        I(rf_n, bb_p) <+ g4 * V(rf_n, bb_p);
        I(rf_p, bb_p) <+ white_noise(4 * `P_K * $temperature * g1, "switch");
        I(rf_n, bb_n) <+ white_noise(4 * `P_K * $temperature * g2, "switch");
        I(rf_p, bb_n) <+ white_noise(4 * `P_K * $temperature * g3, "switch");
        I(rf_n, bb_p) <+ white_noise(4 * `P_K * $temperature * g4, "switch");
        I(bb_p, vss) <+ cbb * ddt(V(bb_p, vss));
        I(bb_n, vss) <+ cbb * ddt(V(bb_n, vss));
        I(bb_p, miller_p) <+ V(bb_p, miller_p) / rmiller;
        I(bb_n, miller_n) <+ V(bb_n, miller_n) / rmiller;
        I(miller_p, vss) <+ cmiller * ddt(V(miller_p, vss));
        I(miller_n, vss) <+ cmiller * ddt(V(miller_n, vss));

        // blend the code's a1 and a3 from the auxiliary pins
        b0 = logistic((V(aux0, vss) - 0.5 * V(vdd, vss)) / vbit);
        b1 = logistic((V(aux1, vss) - 0.5 * V(vdd, vss)) / vbit);
        b2 = logistic((V(aux2, vss) - 0.5 * V(vdd, vss)) / vbit);
        a1 = (1 - b2) * ((1 - b1) * ((1 - b0) * a1_0 + b0 * a1_1) + b1 * ((1 - b0) * a1_2 + b0 * a1_3))
           + b2 * ((1 - b1) * ((1 - b0) * a1_4 + b0 * a1_5) + b1 * ((1 - b0) * a1_6 + b0 * a1_7));
        a3 = (1 - b2) * ((1 - b1) * ((1 - b0) * a3_0 + b0 * a3_1) + b1 * ((1 - b0) * a3_2 + b0 * a3_3))
           + b2 * ((1 - b1) * ((1 - b0) * a3_4 + b0 * a3_5) + b1 * ((1 - b0) * a3_6 + b0 * a3_7));

        // drive each output from vocm through rout and cout
        x = V(bb_p, bb_n) - vos;
        y = a1 * x + a3 * x * x * x;
        I(gm_out, vss) <+ V(gm_out, vss) - y + tau_gm * ddt(V(gm_out, vss));
        I(out_p, vss) <+ (V(out_p, vss) - vocm - 0.5 * V(gm_out, vss)) / rout + cout * ddt(V(out_p, vss));
        I(out_n, vss) <+ (V(out_n, vss) - vocm + 0.5 * V(gm_out, vss)) / rout + cout * ddt(V(out_n, vss));

        // input noise of the transconductor, put in at the output
        gm_noise = a1 / (2 * rout);
        I(out_p, out_n) <+ white_noise(gm_noise * gm_noise * sw, "input_white");
        I(out_p, out_n) <+ flicker_noise(gm_noise * gm_noise * sf, 1, "input_flicker");

        // supply
        I(vdd, vss) <+ idd;
    end
endmodule
