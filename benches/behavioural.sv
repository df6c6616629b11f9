`timescale 1ps/1fs

// counter stand-in for the settling run: ck cycles while en, counting down from zero like the
// transistor counter, so a window of M cycles reads (2048 - M) mod 2048
module behavioural_fcnt (
    input  logic        ck,
    input  logic        en,
    input  logic        clr,
    output logic [10:0] count
);
    logic en_synced = 1'b0;

    // enable taken on ck falling, so the gated clock carries whole pulses
    always @(negedge ck or posedge clr)
        if (clr)
            en_synced <= 1'b0;
        else
            en_synced <= en;

    always @(posedge ck or posedge clr)
        if (clr)
            count <= 11'd0;
        else if (en_synced)
            count <= count - 11'd1;

    initial count = 11'd0;
endmodule
