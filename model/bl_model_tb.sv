// Impulse run of bl_model on the core bench's timing: one row a sample, with the sample's
// p1 fall, vin at the end of phi1, vband at the end of phi2, vnotch at the end of the next
// phi1, and each stage's output at the end of its valid phase, all about vref. The run's
// codes, stimulus and model parameters come from bl_model_run.svh, which the model bench
// writes.
`timescale 1ns / 1ps
module bl_model_tb;
`include "bl_model_run.svh"

    real vin;
    logic p1, p2, clr;
    logic [6:0] b;
    logic [3:0] a;
    real vband, vnotch;

    bl_model #(`BL_MODEL_PARAMS) dut (
        .vin(vin), .p1(p1), .p2(p2), .clr(clr), .b(b), .a(a),
        .vband(vband), .vnotch(vnotch)
    );

    integer out;
    integer sample;
    real t_held, x_held, bp_held;
    real d_held, i_held, g_held, q_held, s_held, v_held;

    // phases as the clock generator gives them at tt: each falls about 6 ns after a bench
    // clock edge, 12 ns before the other rises
    initial begin
        p1 = 1'b1;
        p2 = 1'b0;
        clr = 1'b1;
        b = CODE_B;
        a = CODE_A;
        vin = 0.0;
        sample = 0;
        out = $fopen(OUTPUT, "w");
        if (out == 0) begin
            $display("bl_model_tb: can't open %s", OUTPUT);
            $finish;
        end
        $fwrite(out, "time x bp notch d i g q s v\n");
        #6;
        repeat (SAMPLES) begin
            p1 = 1'b0;
            #12 p2 = 1'b1;
            #488 p2 = 1'b0;
            #12 p1 = 1'b1;
            #488;
        end
        $fclose(out);
        $finish;
    end

    // clr held to tclear, one input sample of STEP_V raised at TSTEP for one period
    initial begin
        #(TCLEAR_NS) clr = 1'b0;
    end
    initial begin
        #(TSTEP_NS) vin = STEP_V;
        #1000 vin = 0.0;
    end

    always @(negedge p1) begin
        if (sample > 0) begin
            $fwrite(out, "%.17e %.17e %.17e %.17e %.17e %.17e %.17e %.17e %.17e %.17e\n",
                    t_held, x_held, bp_held, vnotch, d_held, i_held, g_held, q_held, s_held, v_held);
        end
        t_held <= $realtime * 1.0e-9;
        x_held <= vin;
        d_held <= dut.d;
        i_held <= dut.i;
        g_held <= dut.g;
        q_held <= dut.q;
        sample <= sample + 1;
    end

    always @(negedge p2) begin
        bp_held <= vband;
        s_held <= dut.s;
        v_held <= dut.v;
    end

endmodule
