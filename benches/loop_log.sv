`timescale 1ps/1ps

// loop_ctrl with a log of what the logic sampled at every rising clock edge, and the judge that ends the
// run once the window is complete
// inputs {q1, ck, fcnt[10:0], done, sign, laps[6:0], rst_n, clk}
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
    parameter logic [7:0]  INIT_ACQ     = 8'd64,
    parameter integer      FIRST_EDGE   = 5,
    parameter integer      HOLD         = 16,
    parameter integer      SHORTEST     = 26,
    parameter integer      LATEST       = 40,
    parameter integer      LAP_LIMIT    = 2,
    parameter logic        CHECK_COUNT  = 1'b1,
    parameter integer      HALF_PERIOD  = 2000
) (
    input  logic [23:0] inputs,
    output logic [30:0] controls,
    output logic [8:0]  error_half,
    output logic        finished
);
    logic [39:0] outputs;

    // ngspice's Icarus link reads at most 32 bits of a port
    assign {error_half, controls} = outputs;

    loop_ctrl #(
        .INIT_ENABLE (INIT_ENABLE), .INIT_PRESET (INIT_PRESET), .INIT_N (INIT_N),
        .INIT_GAIN_P (INIT_GAIN_P), .INIT_FINE (INIT_FINE), .INIT_COARSE (INIT_COARSE),
        .START_COARSE (START_COARSE), .INIT_TRIM (INIT_TRIM), .INIT_S (INIT_S), .INIT_KF (INIT_KF),
        .INIT_R (INIT_R), .INIT_GAIN_I (INIT_GAIN_I), .INIT_ACQ (INIT_ACQ)
    ) control (.inputs (inputs[21:0]), .outputs (outputs));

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
                  $signed(outputs[39:31]), outputs[15:8], outputs[7:1], outputs[29], outputs[0]);
        $fflush(log_file);
    end

    // window judge
    // cycle k is the error at edge FIRST_EDGE + k. Its conversion is sampled on the next rising edge, and its
    // count closes with the divider edge within half a period of that edge, so the cycle is judged on
    // whichever of the two comes later.
    integer ck_count = 0, divider_count = 0, edge_count = 0, cycle = -1, held = 0, window_file;
    time reference_time = 0, divider_time = 0;
    logic pending = 1'b0, laps_good = 1'b0, good;

    initial begin
        finished = 1'b0;
        window_file = $fopen("window.txt", "w");
    end

    task automatic judge;
        pending = 1'b0;
        good = laps_good && (!CHECK_COUNT || divider_count == INIT_N);
        held = good ? held + 1 : 0;
        $fdisplay(window_file, "cycle %0d good %0d count %0d held %0d", cycle, good, divider_count, held);
        if ((held >= HOLD && cycle + 1 >= SHORTEST) || (!good && cycle >= LATEST)) begin
            finished = 1'b1;
            $fdisplay(window_file, "judged %0d", cycle + 1);
        end
        $fflush(window_file);
    endtask

    always @(posedge inputs[22])
        ck_count = ck_count + 1;

    always @(posedge inputs[23]) begin
        divider_count = ck_count;
        ck_count = 0;
        divider_time = $time;
        if (pending && !finished)
            judge();
    end

    // the reference buffer's output rises once at power-up, during reset, and that edge is not counted
    always @(posedge inputs[0]) if (inputs[1]) begin
        if (edge_count > FIRST_EDGE && !finished) begin
            cycle = edge_count - FIRST_EDGE - 1;
            laps_good = inputs[10] && inputs[8:2] <= LAP_LIMIT;
            reference_time = $time;
            pending = 1'b1;
            if (divider_time + HALF_PERIOD > reference_time)
                judge();
        end
        edge_count = edge_count + 1;
    end
endmodule

// the same for the settling run, whose counter is behavioural and counts the behavioural ck, which is
// gated by the counter's window, so the judge takes the count as right
// inputs {q1, ck, done, sign, laps[6:0], rst_n, clk}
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
    parameter logic [7:0]  INIT_ACQ     = 8'd64,
    parameter integer      FIRST_EDGE   = 5,
    parameter integer      HOLD         = 16,
    parameter integer      SHORTEST     = 26,
    parameter integer      LATEST       = 40,
    parameter integer      LAP_LIMIT    = 2
) (
    input  logic [12:0] inputs,
    output logic [30:0] controls,
    output logic [8:0]  error_half,
    output logic        finished
);
    logic [10:0] count;

    behavioural_fcnt counter (.ck (inputs[11]), .en (controls[26]), .clr (controls[27]), .count (count));

    loop_top #(
        .INIT_ENABLE (INIT_ENABLE), .INIT_PRESET (INIT_PRESET), .INIT_N (INIT_N),
        .INIT_GAIN_P (INIT_GAIN_P), .INIT_FINE (INIT_FINE), .INIT_COARSE (INIT_COARSE),
        .START_COARSE (START_COARSE), .INIT_TRIM (INIT_TRIM), .INIT_S (INIT_S), .INIT_KF (INIT_KF),
        .INIT_R (INIT_R), .INIT_GAIN_I (INIT_GAIN_I), .INIT_ACQ (INIT_ACQ), .FIRST_EDGE (FIRST_EDGE),
        .HOLD (HOLD), .SHORTEST (SHORTEST), .LATEST (LATEST), .LAP_LIMIT (LAP_LIMIT), .CHECK_COUNT (1'b0)
    ) logged (.inputs ({inputs[12], inputs[11], count, inputs[10:0]}), .controls (controls),
              .error_half (error_half), .finished (finished));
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
    logic [39:0] outputs;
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
