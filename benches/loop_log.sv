`timescale 1ps/1ps

// loop_ctrl with a log of what the logic sampled at every rising clock edge
module loop_top #(
    parameter logic        INIT_ENABLE  = 1'b1,
    parameter logic        INIT_PRESET  = 1'b1,
    parameter logic [4:0]  INIT_N       = 5'd24,
    parameter logic [15:0] INIT_GAIN_P  = 16'd150,
    parameter logic [7:0]  INIT_FINE    = 8'd128,
    parameter logic [6:0]  INIT_COARSE  = 7'd64,
    parameter logic [6:0]  START_COARSE = 7'd64,
    parameter logic [2:0]  INIT_TRIM    = 3'd4,
    parameter logic [15:0] INIT_S       = 16'd890,
    parameter logic [15:0] INIT_KF      = 16'd1500,
    parameter logic [15:0] INIT_R       = 16'd160,
    parameter logic [15:0] INIT_GAIN_I  = 16'd50,
    parameter logic [7:0]  INIT_ACQ     = 8'd64
) (
    input  logic [21:0] inputs,
    output logic [29:0] controls,
    output logic [8:0]  error_half
);
    logic [38:0] outputs;

    // ngspice's Icarus link reads at most 32 bits of a port
    assign {error_half, controls} = outputs;

    loop_ctrl #(
        .INIT_ENABLE (INIT_ENABLE), .INIT_PRESET (INIT_PRESET), .INIT_N (INIT_N),
        .INIT_GAIN_P (INIT_GAIN_P), .INIT_FINE (INIT_FINE), .INIT_COARSE (INIT_COARSE),
        .START_COARSE (START_COARSE), .INIT_TRIM (INIT_TRIM), .INIT_S (INIT_S), .INIT_KF (INIT_KF),
        .INIT_R (INIT_R), .INIT_GAIN_I (INIT_GAIN_I), .INIT_ACQ (INIT_ACQ)
    ) control (.inputs (inputs), .outputs (outputs));

    integer log_file;
    time edge_time;
    logic [6:0] laps;
    logic sign, done;

    initial log_file = $fopen("ctrl_cycles.txt", "w");

    // outputs settle one step after the edge that updates them
    always @(posedge inputs[0]) begin
        edge_time = $time;
        {done, sign, laps} = inputs[10:2];
        #1;
        $fdisplay(log_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d", edge_time, laps, sign, done,
                  $signed(outputs[38:30]), outputs[15:8], outputs[7:1], outputs[29], outputs[0]);
        $fflush(log_file);
    end
endmodule

// the same for the settling run, whose counter is behavioural and counts the behavioural ck
// inputs {ck, done, sign, laps[6:0], rst_n, clk}
module loop_settling_top #(
    parameter logic        INIT_ENABLE  = 1'b1,
    parameter logic        INIT_PRESET  = 1'b1,
    parameter logic [4:0]  INIT_N       = 5'd24,
    parameter logic [15:0] INIT_GAIN_P  = 16'd150,
    parameter logic [7:0]  INIT_FINE    = 8'd128,
    parameter logic [6:0]  INIT_COARSE  = 7'd64,
    parameter logic [6:0]  START_COARSE = 7'd64,
    parameter logic [2:0]  INIT_TRIM    = 3'd4,
    parameter logic [15:0] INIT_S       = 16'd890,
    parameter logic [15:0] INIT_KF      = 16'd1500,
    parameter logic [15:0] INIT_R       = 16'd160,
    parameter logic [15:0] INIT_GAIN_I  = 16'd50,
    parameter logic [7:0]  INIT_ACQ     = 8'd64
) (
    input  logic [11:0] inputs,
    output logic [29:0] controls,
    output logic [8:0]  error_half
);
    logic [10:0] count;

    behavioural_fcnt counter (.ck (inputs[11]), .en (controls[26]), .clr (controls[27]), .count (count));

    loop_top #(
        .INIT_ENABLE (INIT_ENABLE), .INIT_PRESET (INIT_PRESET), .INIT_N (INIT_N),
        .INIT_GAIN_P (INIT_GAIN_P), .INIT_FINE (INIT_FINE), .INIT_COARSE (INIT_COARSE),
        .START_COARSE (START_COARSE), .INIT_TRIM (INIT_TRIM), .INIT_S (INIT_S), .INIT_KF (INIT_KF),
        .INIT_R (INIT_R), .INIT_GAIN_I (INIT_GAIN_I), .INIT_ACQ (INIT_ACQ)
    ) logged (.inputs ({count, inputs[10:0]}), .controls (controls), .error_half (error_half));
endmodule

// logic alone with a constant late divider edge, to find the first reference edge whose conversion
// the filter uses before the deck is written
module loop_probe;
    parameter logic [4:0]  INIT_N       = 5'd24;
    parameter logic [7:0]  INIT_FINE    = 8'd128;
    parameter logic [6:0]  INIT_COARSE  = 7'd64;
    parameter logic [6:0]  START_COARSE = 7'd64;
    parameter logic [15:0] INIT_S       = 16'd890;
    parameter logic [15:0] INIT_KF      = 16'd1500;
    parameter logic [7:0]  INIT_ACQ     = 8'd64;

    logic clk = 1'b0, rst_n = 1'b1;
    logic [38:0] outputs;
    integer edge_count = 0;

    loop_ctrl #(
        .INIT_N (INIT_N), .INIT_FINE (INIT_FINE), .INIT_COARSE (INIT_COARSE), .START_COARSE (START_COARSE),
        .INIT_S (INIT_S), .INIT_KF (INIT_KF), .INIT_ACQ (INIT_ACQ)
    ) control (.inputs ({11'd0, 1'b1, 1'b1, 7'd5, rst_n, clk}), .outputs (outputs));

    initial begin
        #20 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        #40;
        repeat (16) begin
            clk = 1'b1;
            #1 $display("edge %0d dco_en %0d fine %0d", edge_count, outputs[0], outputs[15:8]);
            #1999 clk = 1'b0;
            #2000 edge_count = edge_count + 1;
        end
        $finish;
    end
endmodule
