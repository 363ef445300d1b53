`timescale 1ns / 1ps
// benlat_core as a real-number model: each stage of the lattice is its charge equation,
// evaluated once a phase, with its OTA's finite DC gain, its settling residue at the end of
// the phase and its capacitor ratios. Voltages are about vref (vin and the outputs alike).
// Reset stages are zero in their reset phase; vband is valid in phi2 and vnotch in phi1, as
// in the core.
module bl_model #(
    // defaults: the model bench's run at tt (model/params_tt.txt)

    // OTA DC gains (V/V) in each stage's position
    parameter real GAIN_D = 4361.29,
    parameter real GAIN_I = 4361.29,
    parameter real GAIN_G = 4361.29,
    parameter real GAIN_Q = 4361.29,
    parameter real GAIN_S = 4361.29,
    parameter real GAIN_V = 4361.29,
    parameter real GAIN_BP = 4361.29,
    parameter real GAIN_N = 4361.29,

    // fraction of each stage's step left at the end of its phase
    parameter real RES_D = 8.007e-56,
    parameter real RES_I = 3.077e-32,
    parameter real RES_G = 3.91e-23,
    parameter real RES_Q = 6.445e-13,
    parameter real RES_S = 2.878e-06,
    parameter real RES_V = 7.176e-11,
    parameter real RES_BP = 1.035e-14,
    parameter real RES_N = 1.603e-17,

    // feedback factors: Cf over all the capacitance on the summing node in the valid phase
    parameter real FB_D = 0.45,
    parameter real FB_I = 0.45,
    parameter real FB_G = 0.474068,
    parameter real FB_Q = 0.31,
    parameter real FB_S = 0.164,
    parameter real FB_V = 0.33,
    parameter real FB_BP = 0.32,
    parameter real FB_N = 0.49,

    // gamma array (fF): the unit always on, groups 0..6, and the feedback cap
    parameter real CG_ONE = 5.46205,
    parameter real CG_0 = 5.47346,
    parameter real CG_1 = 10.9326,
    parameter real CG_2 = 21.8564,
    parameter real CG_3 = 43.6897,
    parameter real CG_4 = 87.3422,
    parameter real CG_5 = 174.42,
    parameter real CG_6 = 348.466,
    parameter real CG_FB = 697.919,

    // alpha array in units of V's 16-unit feedback cap
    parameter real ALPHA_UNIT = 1.0 / 16.0
) (
    input real vin,
    input logic p1,
    input logic p2,
    input logic clr,
    input logic [6:0] b,
    input logic [3:0] a,
    output real vband,
    output real vnotch
);

    // closed-loop gain of a stage: 1 / (1 + 1/(A f))
    function automatic real closed(input real gain, input real fb);
        return 1.0 / (1.0 + 1.0 / (gain * fb));
    endfunction

    // value at the end of a phase that starts from `from` and heads for `to`
    function automatic real settle(input real from, input real to, input real residue);
        return to + (from - to) * residue;
    endfunction

    // g/2 over (p - q): groups 0..5 on for a low bit, group 6 for a high bit
    function automatic real half_gamma(input logic [6:0] code);
        real c;
        c = CG_ONE;
        if (!code[0]) c = c + CG_0;
        if (!code[1]) c = c + CG_1;
        if (!code[2]) c = c + CG_2;
        if (!code[3]) c = c + CG_3;
        if (!code[4]) c = c + CG_4;
        if (!code[5]) c = c + CG_5;
        if (code[6]) c = c + CG_6;
        return c / CG_FB;
    endfunction

    // closed-loop gains
    real k_d, k_i, k_g, k_q, k_s, k_v, k_bp, k_n;
    assign k_d = closed(GAIN_D, FB_D);
    assign k_i = closed(GAIN_I, FB_I);
    assign k_g = closed(GAIN_G, FB_G);
    assign k_q = closed(GAIN_Q, FB_Q);
    assign k_s = closed(GAIN_S, FB_S);
    assign k_v = closed(GAIN_V, FB_V);
    assign k_bp = closed(GAIN_BP, FB_BP);
    assign k_n = closed(GAIN_N, FB_N);

    // what the caps hold across a phase edge
    real x_held;    // vin at the end of phi1: V's x unit and alpha array, BP's 2x caps
    real q_held;    // S's 2Q caps, end of phi1
    real g_held;    // S's 2G caps and Q's 2G branch, end of phi1
    real i_held;    // S's I cap, end of phi1
    real v_held;    // D's input cap, G's array and N's V cap: V at the end of phi2
    real s_held;    // N's S cap, end of phi2

    // Q's output, held in phi1 and stepped in phi2; clr empties its feedback cap
    real q;
    real q_now;
    assign q_now = clr ? 0.0 : q;

    // phi1: p = v2[n-1], -p, g/2 = (gamma/2)(p - q), notch = (v2 + s2)/2
    real d, i, g, n;
    assign d = settle(0.0, v_held * k_d, RES_D);
    assign i = settle(0.0, -d * k_i, RES_I);
    assign g = settle(0.0, half_gamma(b) * (v_held - q_now) * k_g, RES_G);
    assign n = settle(0.0, (v_held + s_held) / 2.0 * k_n, RES_N);

    // phi2: q+ = q + g, s2 = 2q + g - p, v2 = x + alpha (x - s2), bandpass = (2x - v2 - s2)/2
    real q_next, s, v, bp;
    assign q_next = settle(q_now, q_now + 2.0 * g_held * k_q, RES_Q);
    assign s = settle(0.0, (2.0 * q_held + 2.0 * g_held + i_held) * k_s, RES_S);
    assign v = settle(0.0, (x_held + ALPHA_UNIT * a * (x_held - s)) * k_v, RES_V);
    assign bp = settle(0.0, (2.0 * x_held - v - s) / 2.0 * k_bp, RES_BP);

    // the outputs take their value as their phase opens and reset when the other one opens
    always @(posedge p1 or posedge p2) begin
        if (p1) begin
            q <= q_now;
            vnotch <= n;
            vband <= 0.0;
        end else begin
            q <= clr ? 0.0 : q_next;
            vband <= bp;
            vnotch <= 0.0;
        end
    end

    always @(negedge p1) begin
        x_held <= vin;
        q_held <= q_now;
        g_held <= g;
        i_held <= i;
    end

    always @(negedge p2) begin
        v_held <= v;
        s_held <= s;
    end

endmodule
