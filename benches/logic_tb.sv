// Self-checking bench of bl_coef: phases as the phase generator makes them, codes loaded
// in many orders, and every output checked against a reference of the register just
// before and just after every phase edge, and wherever it changes.
// Prints "logic.failures = N" and "logic.checks = N".
`timescale 1ns / 1ps

module logic_tb;
    localparam real PERIOD = 1000.0;
    // p2 falls 5.5 ns after clk rises, p1 5.5 ns after clk falls (time 0 of a sample is
    // clk's rise); each rise follows the other line's fall by a non-overlap of 6.5 to
    // 14.5 ns, from ff 3.6 V -40 C to slow_cold
    localparam real FALL2 = 5.5;
    localparam real FALL1 = 505.5;

    logic rst_n, ld, p1, p2;
    logic [6:0] bin;
    logic [3:0] ain;
    wire  [6:0] b;
    wire  [3:0] a;
    wire        clr;

    bl_coef dut (.rst_n, .ld, .bin, .ain, .p1, .p2, .b, .a, .clr);

    integer failures = 0;
    integer checks = 0;
    // one xorshift stream for the stimulus and one for the gaps, the same in every simulator
    int unsigned state = 32'd31;
    int unsigned gstate = 32'd7;
    function automatic int unsigned rnd();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return state;
    endfunction
    function automatic int unsigned grnd();
        gstate = gstate ^ (gstate << 13);
        gstate = gstate ^ (gstate >> 17);
        gstate = gstate ^ (gstate << 5);
        return gstate;
    endfunction
    integer loads_b = 0;
    integer loads_a = 0;
    integer i, j;
    logic [6:0] r_b;
    logic [3:0] r_a;
    integer r_at, r_n, r_to;
    bit seen_b [0:127];
    bit seen_a [0:15];

    // ---- reference register
    logic [6:0] ref_b;
    logic [3:0] ref_a;
    logic       ref_clr;
    integer     ref_count;

    function automatic logic [6:0] sat(input logic [6:0] code);
        return (code == 7'b1000000) ? 7'b1000001 : code;
    endfunction

    initial begin
        ref_b = 0;
        ref_a = 0;
        ref_clr = 1;
        ref_count = 0;
    end

    always @(negedge rst_n) begin
        ref_b = 0;
        ref_a = 0;
        ref_clr = 1;
        ref_count = 0;
    end

    // codes load only once clr is low; clr falls at the second p2 fall after rst_n rises
    always @(negedge p1) begin
        if (rst_n && !ref_clr && ld) begin
            ref_b = sat(bin);
            loads_b = loads_b + 1;
        end
    end

    always @(negedge p2) begin
        if (rst_n) begin
            if (!ref_clr && ld) begin
                ref_a = ain;
                loads_a = loads_a + 1;
            end
            if (ref_count < 2) ref_count = ref_count + 1;
            if (ref_count == 2) ref_clr = 0;
        end
    end

    // ---- checks
    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= 20)
            $display("FAIL %t %s: b=%b (want %b) a=%b (want %b) clr=%b (want %b) rst_n=%b ld=%b",
                     $realtime, what, b, ref_b, a, ref_a, clr, ref_clr, rst_n, ld);
    endtask

    task automatic check(input string where);
        checks = checks + 1;
        if (b !== ref_b || a !== ref_a || clr !== ref_clr) fail(where);
    endtask

    // windows where each output may move: b in the non-overlap after phi1, a and clr's
    // release in the one after phi2, and the asynchronous clear at any time, where bits
    // only fall (one by one in a netlist with delays)
    logic nov1 = 0, nov2 = 0;
    logic [6:0] b_was = 7'b0;
    logic [3:0] a_was = 4'b0;
    always @(b) begin
        if (!(nov1 || (!rst_n && (b & ~b_was) == 7'b0))) fail("b moved outside the non-overlap after phi1");
        b_was = b;
    end
    always @(a) begin
        if (!(nov2 || (!rst_n && (a & ~a_was) == 4'b0))) fail("a moved outside the non-overlap after phi2");
        a_was = a;
    end
    always @(clr) begin
        if (!((clr === 1'b1 && !rst_n) || (clr === 1'b0 && nov2))) fail("clr moved at the wrong time");
    end

    // ---- phase generator: checks 1 ns before and 2 ns after every edge
    task automatic edge_at(input real t, input integer line, input logic level);
        #(t - $realtime - 1.0);
        check("before an edge");
        #1.0;
        case (line)
            1: p1 = level;
            2: p2 = level;
        endcase
        case ({line[1:0], level})
            3'b010: begin nov1 = 1; end          // p1 falls
            3'b101: begin nov1 = 0; end          // p2 rises
            3'b100: begin nov2 = 1; end          // p2 falls
            3'b011: begin nov2 = 0; end          // p1 rises
            default: ;
        endcase
        #2.0;
        check("after an edge");
    endtask

    real t0;
    initial begin
        p1 = 0;
        p2 = 1;
        t0 = PERIOD;
        #(PERIOD - 100.0);
        forever begin
            edge_at(t0 + FALL2, 2, 0);
            edge_at(t0 + FALL2 + 6.5 + 0.001 * (grnd() % 8000), 1, 1);
            edge_at(t0 + FALL1, 1, 0);
            edge_at(t0 + FALL1 + 6.5 + 0.001 * (grnd() % 8000), 2, 1);
            t0 = t0 + PERIOD;
        end
    end

    // ---- stimulus. A position is the time after p2's fall: 1 to 6 is the non-overlap
    // after phi2, 15 to 497 phi1, 501 to 506 the non-overlap after phi1, 515 to 997 phi2.
    task automatic wait_pos(input real pos);
        real cur, delta;
        cur = $realtime - FALL2;
        cur = cur - PERIOD * $floor(cur / PERIOD);
        delta = pos - cur;
        if (delta <= 0.0) delta = delta + PERIOD;
        #(delta);
    endtask

    function automatic real random_pos(input integer where);
        // 0: non-overlap after phi2, 1: phi1, 2: non-overlap after phi1, 3: phi2
        case (where)
            0: return 1.0 + rnd() % 6;
            1: return 15.0 + rnd() % 483;
            2: return 501.0 + rnd() % 6;
            default: return 515.0 + rnd() % 483;
        endcase
    endfunction

    // ld rises at a position, is held the given samples and falls at a later position;
    // the codes are set just before ld rises and scrambled once it has fallen
    task automatic load(input logic [6:0] bcode, input logic [3:0] acode, input integer rise_at,
                        input integer samples, input integer fall_at);
        real pos;
        pos = random_pos(rise_at);
        wait_pos(pos - 1.0);
        bin = bcode;
        ain = acode;
        #1.0;
        ld = 1;
        #(PERIOD * samples);
        wait_pos(random_pos(fall_at));
        ld = 0;
        #1.0;
        bin = 7'(rnd());
        ain = 4'(rnd());
        seen_b[sat(bcode)] = 1;
        seen_a[acode] = 1;
    endtask

    task automatic reset_pulse(input integer at, input integer samples, input real release_pos);
        wait_pos(random_pos(at));
        rst_n = 0;
        #(PERIOD * samples);
        wait_pos(release_pos);
        rst_n = 1;
    endtask

    // the register's output settles one sample after a load
    task automatic settle;
        #(2.0 * PERIOD);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 1);
        rst_n = 0;
        ld = 0;
        bin = 7'h55;
        ain = 4'h5;
        for (i = 0; i < 128; i = i + 1) seen_b[i] = 0;
        for (i = 0; i < 16; i = i + 1) seen_a[i] = 0;
        #(3.0 * PERIOD + 250.0);
        rst_n = 1;
        settle();

        // every beta code with every alpha code in turn, ld rising in each phase and in
        // each non-overlap, held one to three samples
        for (i = 0; i < 128; i = i + 1) begin
            load(i[6:0], i[3:0], i % 4, 1 + (i / 4) % 3, (i / 2) % 4);
            settle();
        end
        // alpha codes again, ld from the other phases
        for (i = 0; i < 16; i = i + 1) begin
            load(7'(-i), 4'(15 - i), (i + 2) % 4, 1, (i + 1) % 4);
            settle();
        end

        // -64 loaded over each of its neighbours and from reset
        load(7'b0111111, 4'd15, 1, 1, 1);
        load(7'b1000000, 4'd0, 3, 1, 3);
        settle();
        load(7'b1000001, 4'd1, 0, 2, 2);
        load(7'b1000000, 4'd2, 2, 1, 0);
        settle();

        // back to back: ld drops for 20 ns between two loads, in each phase
        for (i = 0; i < 8; i = i + 1) begin
            wait_pos((i % 2 == 1) ? 100.0 : 600.0);
            bin = 7'(rnd());
            ain = 4'(rnd());
            ld = 1;
            #(PERIOD + 150.0);
            ld = 0;
            #10.0;
            bin = 7'(rnd());
            ain = 4'(rnd());
            #10.0;
            ld = 1;
            #(PERIOD + 100.0);
            ld = 0;
            settle();
        end

        // ld held for many samples over a stable code
        load(7'd63, 4'd12, 1, 12, 3);
        settle();

        // reset in the middle of a load, released in each phase and in each non-overlap,
        // including 2 ns before p2's fall
        for (i = 0; i < 8; i = i + 1) begin
            wait_pos(random_pos(i % 4));
            bin = 7'(rnd());
            ain = 4'(rnd());
            ld = 1;
            #(PERIOD / 3);
            rst_n = 0;
            #(PERIOD * (1 + i % 3));
            case (i % 5)
                0: wait_pos(6.0);
                1: wait_pos(250.0);
                2: wait_pos(506.0);
                3: wait_pos(750.0);
                default: wait_pos(998.0);
            endcase
            rst_n = 1;
            #(PERIOD * 4);
            ld = 0;
            settle();
        end
        // a short reset pulse inside one phase with ld low
        load(7'd45, 4'd9, 1, 1, 3);
        settle();
        wait_pos(200.0);
        rst_n = 0;
        #50.0;
        rst_n = 1;
        settle();
        settle();

        // random loads and resets
        for (i = 0; i < 400; i = i + 1) begin
            // one draw a statement: argument order differs between simulators
            j = rnd() % 16;
            r_b = 7'(rnd());
            r_a = 4'(rnd());
            r_at = rnd() % 4;
            r_n = 1 + rnd() % 2;
            r_to = rnd() % 4;
            if (j == 0) reset_pulse(r_at, r_n, random_pos(r_to));
            else load(r_b, r_a, r_at, r_n, r_to);
            if (rnd() % 2 == 1) settle();
        end
        settle();

        // coverage: every beta code but -64 seen as loaded, every alpha code, and loads made
        for (i = 0; i < 128; i = i + 1)
            if (i != 64 && !seen_b[i]) fail($sformatf("beta code %0d never loaded", i));
        for (i = 0; i < 16; i = i + 1)
            if (!seen_a[i]) fail($sformatf("alpha code %0d never loaded", i));
        if (loads_b < 600 || loads_a < 600) fail($sformatf("only %0d and %0d loads", loads_b, loads_a));

        $display("logic.loads = %0d", loads_b + loads_a);
        $display("logic.checks = %0d", checks);
        $display("logic.failures = %0d", failures);
        $finish;
    end
endmodule
