`timescale 1ps/1ps

// loop_ctrl with a log of what the filter took at every rising clock edge
module loop_top #(
    parameter logic        INIT_ENABLE = 1'b1,
    parameter logic        INIT_PRESET = 1'b1,
    parameter logic [4:0]  INIT_N      = 5'd24,
    parameter logic [15:0] INIT_GAIN_P = 16'd299,
    parameter logic [7:0]  INIT_FINE   = 8'd128,
    parameter logic [5:0]  INIT_COARSE = 6'd32,
    parameter logic [2:0]  INIT_TRIM   = 3'd4,
    parameter logic [15:0] INIT_S      = 16'd890,
    parameter logic [15:0] INIT_KF     = 16'd1500,
    parameter logic [15:0] INIT_R      = 16'd160,
    parameter logic [15:0] INIT_GAIN_I = 16'd100,
    parameter logic [7:0]  INIT_ACQ    = 8'd64
) (
    input  logic [21:0] inputs,
    output logic [28:0] controls,
    output logic [8:0]  error_half
);
    logic [37:0] outputs;

    // ngspice's Icarus link reads at most 32 bits of a port
    assign {error_half, controls} = outputs;

    loop_ctrl #(
        .INIT_ENABLE (INIT_ENABLE), .INIT_PRESET (INIT_PRESET), .INIT_N (INIT_N),
        .INIT_GAIN_P (INIT_GAIN_P), .INIT_FINE (INIT_FINE), .INIT_COARSE (INIT_COARSE),
        .INIT_TRIM (INIT_TRIM), .INIT_S (INIT_S), .INIT_KF (INIT_KF), .INIT_R (INIT_R),
        .INIT_GAIN_I (INIT_GAIN_I), .INIT_ACQ (INIT_ACQ)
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
        $fdisplay(log_file, "%0d %0d %0d %0d %0d %0d %0d %0d", edge_time, laps, sign, done,
                  $signed(outputs[37:29]), outputs[14:7], outputs[6:1], outputs[28]);
        $fflush(log_file);
    end
endmodule

// the same with the divider, retiming and tdc stand-ins, because one ngspice process can hold only one
// Icarus simulation
// stand_in_inputs {n[4:0], q1_in, ref, ck}, stand_in_outputs {done, sign, laps[6:0], q1}
module loop_stand_in_top #(
    parameter logic        INIT_ENABLE = 1'b1,
    parameter logic        INIT_PRESET = 1'b1,
    parameter logic [4:0]  INIT_N      = 5'd24,
    parameter logic [15:0] INIT_GAIN_P = 16'd299,
    parameter logic [7:0]  INIT_FINE   = 8'd128,
    parameter logic [5:0]  INIT_COARSE = 6'd32,
    parameter logic [2:0]  INIT_TRIM   = 3'd4,
    parameter logic [15:0] INIT_S      = 16'd890,
    parameter logic [15:0] INIT_KF     = 16'd1500,
    parameter logic [15:0] INIT_R      = 16'd160,
    parameter logic [15:0] INIT_GAIN_I = 16'd100,
    parameter logic [7:0]  INIT_ACQ    = 8'd64,
    parameter real STEP_PS = 4.5,
    parameter real SLOW_PS = 120.0,
    parameter real OFFSET_PS = 0.0
) (
    input  logic [21:0] inputs,
    input  logic [7:0]  stand_in_inputs,
    output logic [28:0] controls,
    output logic [8:0]  error_half,
    output logic [9:0]  stand_in_outputs
);
    loop_top #(.INIT_ENABLE (INIT_ENABLE), .INIT_PRESET (INIT_PRESET), .INIT_N (INIT_N), .INIT_GAIN_P (INIT_GAIN_P), .INIT_FINE (INIT_FINE), .INIT_COARSE (INIT_COARSE), .INIT_TRIM (INIT_TRIM), .INIT_S (INIT_S), .INIT_KF (INIT_KF), .INIT_R (INIT_R), .INIT_GAIN_I (INIT_GAIN_I), .INIT_ACQ (INIT_ACQ)) control (.inputs (inputs), .controls (controls), .error_half (error_half));
    behavioural #(.STEP_PS (STEP_PS), .SLOW_PS (SLOW_PS), .OFFSET_PS (OFFSET_PS)) stand_in (.in (stand_in_inputs), .out (stand_in_outputs));
endmodule
