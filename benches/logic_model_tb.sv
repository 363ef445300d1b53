// The register in front of the real-number model: for each code pair, a reset, a load
// through ld, then one input sample of 100 mV. The model's bandpass output, read at the
// end of each phi2, must follow the ideal lattice at the code that the register should
// hold (-64 as -63) within 5% of its peak (the model's finite OTA gains stay inside
// that), and fit it better than the neighbouring beta and alpha codes, so a code that
// reaches the model wrong fails. Prints "logic.failures = N" and
// "logic.model_codes = N".
`timescale 1ns / 1ps

module logic_model_tb;
    localparam integer READ = 48;
    localparam real STEP = 0.1;
    localparam real TOLERANCE = 0.05;

    logic rst_n, ld, p1, p2;
    logic [6:0] bin;
    logic [3:0] ain;
    wire  [6:0] b;
    wire  [3:0] a;
    wire        clr;
    real vin, vband, vnotch;

    bl_coef dut (.rst_n, .ld, .bin, .ain, .p1, .p2, .b, .a, .clr);
    bl_model model (.vin(vin), .p1(p1), .p2(p2), .clr(clr), .b(b), .a(a), .vband(vband), .vnotch(vnotch));

    integer failures = 0;
    integer codes = 0;
    integer n;
    real got [0:READ-1];

    // phases as the phase generator makes them at tt: p2 falls 6 ns into the sample, p1
    // rises 13 ns later, p1 falls at 506 ns, p2 rises at 519 ns
    initial begin
        p1 = 0;
        p2 = 1;
        forever begin
            #6  p2 = 0;
            #13 p1 = 1;
            #487 p1 = 0;
            #13 p2 = 1;
            #481;
        end
    end

    // the ideal bandpass response (x - y)/2 of the lattice to one input sample
    function automatic real ideal(input integer code_b, input integer code_a, input integer k);
        real beta, alpha, p, q, x, s, e2, y, bp, qn;
        integer m;
        beta = code_b / 64.0;
        alpha = code_a / 16.0;
        p = 0.0;
        q = 0.0;
        bp = 0.0;
        for (m = 0; m <= k; m = m + 1) begin
            x = (m == 0) ? STEP : 0.0;
            s = q - beta * (p - q);
            e2 = alpha * (x - s);
            y = s + e2;
            bp = (x - y) / 2.0;
            qn = p - beta * (p - q);
            p = x + e2;
            q = qn;
        end
        return bp;
    endfunction

    // largest difference from the ideal at a code, over the ideal's peak
    function automatic real misfit(input integer code_b, input integer code_a);
        real peak, worst, want;
        integer k;
        peak = 0.0;
        worst = 0.0;
        for (k = 0; k < READ; k = k + 1) begin
            want = ideal(code_b, code_a, k);
            if ((want < 0 ? -want : want) > peak) peak = (want < 0 ? -want : want);
            if ((got[k] - want < 0 ? want - got[k] : got[k] - want) > worst)
                worst = (got[k] - want < 0 ? want - got[k] : got[k] - want);
        end
        return worst / peak;
    endfunction

    task automatic at_fall2;    // 1 ns before p2 falls: the end of phi2
        @(posedge p2);
        #486;
    endtask

    task automatic run_code(input integer code_b, input integer code_a);
        integer want_b, k;
        real fit, below, above, under, over;
        want_b = (code_b == -64) ? -63 : code_b;
        // reset: codes to 0, clr high, the model's state flushed
        @(posedge p1);
        #100 rst_n = 0;
        repeat (3) @(posedge p1);
        #100 rst_n = 1;
        @(negedge clr);
        // load in phi1, held one sample
        @(posedge p1);
        #100;
        bin = 7'(code_b);
        ain = 4'(code_a);
        ld = 1;
        #1000 ld = 0;
        bin = 7'h2a;
        ain = 4'h5;
        // one input sample in the next phi1, then READ samples of vband
        @(posedge p1);
        #100 vin = STEP;
        @(negedge p1);
        #3 vin = 0.0;
        for (k = 0; k < READ; k = k + 1) begin
            at_fall2();
            got[k] = vband;
        end
        fit = misfit(want_b, code_a);
        below = (want_b > -63) ? misfit(want_b - 1, code_a) : 1.0e9;
        above = (want_b < 63) ? misfit(want_b + 1, code_a) : 1.0e9;
        under = (code_a > 0) ? misfit(want_b, code_a - 1) : 1.0e9;
        over = (code_a < 15) ? misfit(want_b, code_a + 1) : 1.0e9;
        codes = codes + 1;
        if (fit > TOLERANCE || fit >= below || fit >= above || fit >= under || fit >= over) begin
            failures = failures + 1;
            $write("FAIL ");
        end
        $display("code %0d alpha %0d: model off the ideal by %.5f of its peak; beta code -1, +1: %.4f, %.4f; alpha code -1, +1: %.4f, %.4f",
                 code_b, code_a, fit, below, above, under, over);
    endtask

    initial begin
        rst_n = 0;
        ld = 0;
        bin = 0;
        ain = 0;
        vin = 0.0;
        #3500 rst_n = 1;
        run_code(0, 12);
        run_code(-32, 12);
        run_code(48, 12);
        run_code(0, 8);
        run_code(0, 15);
        run_code(-64, 8);
        run_code(61, 12);
        run_code(-17, 3);
        $display("logic.model_codes = %0d", codes);
        $display("logic.failures = %0d", failures);
        $finish;
    end
endmodule
