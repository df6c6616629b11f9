`timescale 1ps/1fs

// stand-ins for the divider, retiming flops and TDC, used to close the loop
// before their transistors are in the deck
// inputs  {n[4:0], q1_in, ref, ck}      bit 0 = ck
// outputs {done, sign, laps[6:0], q1}   bit 0 = q1
module behavioural #(
    parameter real STEP_PS = 4.5,
    parameter real SLOW_PS = 120.0,
    parameter real CLOCK_TO_Q_PS = 15.0,
    parameter real OFFSET_PS = 0.0
) (
    input  logic [7:0] in,
    output logic [9:0] out
);
    logic ck, reference, q1_in;
    logic [4:0] n;
    assign {n, q1_in, reference, ck} = in;

    // divider and retiming
    integer count = 0;
    logic q1 = 1'b0;
    always @(posedge ck) begin
        count = (count + 1 >= n) ? 0 : count + 1;
        q1 <= #(CLOCK_TO_Q_PS) (count < n / 2);
    end

    // tdc
    realtime reference_time, divider_time;
    logic reference_seen = 1'b0, divider_seen = 1'b0;
    logic [6:0] laps = 7'd1, laps_held = 7'd1;
    logic sign = 1'b0, sign_held = 1'b0, done_held = 1'b0;
    real error_ps, conversion_ps;

    always @(posedge reference) if (!reference_seen) begin
        reference_seen = 1'b1;
        reference_time = $realtime;
    end
    always @(posedge q1_in) if (!divider_seen) begin
        divider_seen = 1'b1;
        divider_time = $realtime;
    end

    always @(negedge reference) begin
        if (reference_seen && divider_seen) begin
            error_ps = divider_time - reference_time;
            conversion_ps = (error_ps < 0 ? -error_ps : error_ps) * SLOW_PS / STEP_PS;
            sign_held = error_ps > 0;
            laps = $rtoi(((error_ps < 0 ? -error_ps : error_ps) + OFFSET_PS) / STEP_PS) + 1;
            done_held = conversion_ps < $realtime - (sign_held ? divider_time : reference_time)
                        && (error_ps < 0 ? -error_ps : error_ps) / STEP_PS < 127.0;
            laps_held = done_held ? laps : 7'd127;
        end else begin
            done_held = 1'b0;
            laps_held = 7'd127;
        end
        reference_seen = 1'b0;
        divider_seen = 1'b0;
    end

    assign out = {done_held, sign_held, laps_held, q1};
endmodule
