`timescale 1ns / 1ps
// bl_coef: the filter's coefficient register on the 1.2 V standard cells.
// It holds the beta code b and the alpha code a for the analog core, and loads them from
// bin and ain while ld is high: b at p1's fall, a at p2's fall, so that each code changes
// only in the non-overlap after the phase whose array reads it. rst_n low clears both
// codes and raises clr at once; clr falls at the second p2 fall after rst_n rises.
//
// bin is two's complement; -64 puts the core's pole on the unit circle, so it loads as -63.
// A code change needs ld high at the capturing fall; ld must not rise within the flops'
// setup and hold window of a fall (an ld that does gives a mixed code for one sample,
// which the next fall corrects). Codes load only once clr is low.
module bl_coef (
    input  logic       rst_n,
    input  logic       ld,
    input  logic [6:0] bin,
    input  logic [3:0] ain,
    input  logic       p1,
    input  logic       p2,
    output logic [6:0] b,
    output logic [3:0] a,
    output logic       clr
);

    // reset release, two stages on p2's fall (rst_n is asynchronous to the phases)
    logic sync, run;
    always_ff @(negedge p2 or negedge rst_n)
        if (!rst_n) begin
            sync <= 1'b0;
            run  <= 1'b0;
        end else begin
            sync <= 1'b1;
            run  <= sync;
        end

    assign clr = ~run;

    // -64 saturates to -63
    logic [6:0] bsat;
    assign bsat = (bin == 7'b1000000) ? 7'b1000001 : bin;

    // beta code, read by the gamma array from phi2 to phi1
    always_ff @(negedge p1 or negedge run)
        if (!run)  b <= 7'b0;
        else if (ld)  b <= bsat;

    // alpha code, read by the alpha array from phi1 to phi2
    always_ff @(negedge p2 or negedge run)
        if (!run)  a <= 4'b0;
        else if (ld)  a <= ain;

endmodule
