// Reset test of bl_coef in Icarus: every input starts unknown, rst_n goes low with the
// phases running, and every output bit is read at each phase edge from the second sample
// on, through the reset and for about nine samples after its release (ld low, codes left
// unknown). Each bit that reads x or z counts once a reading. Prints "logic.reset_unknowns = N".
`timescale 1ns / 1ps

module logic_reset_tb;
    logic rst_n, ld, p1, p2;
    logic [6:0] bin;
    logic [3:0] ain;
    wire  [6:0] b;
    wire  [3:0] a;
    wire        clr;

    bl_coef dut (.rst_n, .ld, .bin, .ain, .p1, .p2, .b, .a, .clr);

    integer unknowns = 0;
    integer readings = 0;
    logic [11:0] outputs;
    integer n, i;

    task automatic read_outputs;
        outputs = {b, a, clr};
        readings = readings + 1;
        for (i = 0; i < 12; i = i + 1)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknowns = unknowns + 1;
    endtask

    // phases as the phase generator makes them at its fastest crossing: p2 falls at 9 ns,
    // p1 rises at 16, falls at 509, p2 rises at 516; read 2 ns after each edge
    initial begin
        p1 = 1'bx;
        p2 = 1'bx;
        #5;
        p1 = 0;
        p2 = 1;
        for (n = 0; n < 12; n = n + 1) begin
            #4  p2 = 0;
            #2  if (n >= 1) read_outputs;
            #5  p1 = 1;
            #2  if (n >= 1) read_outputs;
            #491 p1 = 0;
            #2  if (n >= 1) read_outputs;
            #5  p2 = 1;
            #2  if (n >= 1) read_outputs;
            #487;
        end
        $display("logic.reset_readings = %0d", readings);
        $display("logic.reset_unknowns = %0d", unknowns);
        $finish;
    end

    // rst_n unknown, then low in the first sample's phi1, released in the third's phi1;
    // ld is low from the reset on and the codes stay unknown
    initial begin
        rst_n = 1'bx;
        ld = 1'bx;
        bin = 7'bx;
        ain = 4'bx;
        #300 rst_n = 0;
        #100 ld = 0;
        #2000 rst_n = 1;
    end
endmodule
