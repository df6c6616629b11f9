`timescale 1ns/1ps

// cycle-level DCO, divider, TDC and FCNT around ctrl, for the unit testbenches
module plant #(
    parameter real F_LOW_HZ    = 2.47e9,
    parameter real RANGE       = 5.38,
    parameter real R_LSB       = 160.0,
    parameter real STEP_PS     = 3.8,
    parameter real T1_PS       = 90.0,
    parameter real TRIM        = 0.06,
    parameter real OFFSET_HZ   = 0.0,
    parameter real THETA_START = 0.0,
    parameter bit  DONE_LOW    = 1'b0
) (
    input  logic        clk,
    input  logic        dco_en,
    input  logic [6:0]  coarse,
    input  logic [7:0]  fine,
    input  logic [4:0]  n,
    input  logic        tdc_cal,
    input  logic        tdc_first,
    input  logic        tdc_clr,
    input  logic [2:0]  tdc_trim,
    input  logic        fcnt_en,
    input  logic        fcnt_clr,
    output logic [6:0]  tdc_laps,
    output logic        tdc_sign,
    output logic        tdc_done,
    output logic [10:0] fcnt
);

    localparam real T_REF_PS = 4000.0;

    real theta = THETA_START;
    real count = 0.0;
    real frequency;
    real step_ps;
    real slow_ps;
    real span_ps;
    real error_ps;
    real period_ps;
    real done_ps;
    real now_ps;
    real offset_hz = OFFSET_HZ;
    bit  armed = 1'b0;
    bit  overflow = 1'b0;
    int  laps;
    int  edge_index;

    // codes are read before ctrl updates them at the same edge
    // the period falls linearly with the code, as a bank of equal capacitor steps gives
    function automatic real hz(input logic [6:0] c, input logic [7:0] f);
        real slowest;
        real fastest;
        real coarse_step;
        slowest = 1.0 / F_LOW_HZ;
        fastest = 1.0 / (F_LOW_HZ * RANGE);
        coarse_step = (slowest - fastest) / 127.0;
        return 1.0 / (fastest + coarse_step * (127.0 - c) - coarse_step / R_LSB * (f - 128.0)) + offset_hz;
    endfunction

    initial begin
        tdc_laps = 7'd1;
        tdc_sign = 1'b0;
        tdc_done = 1'b0;
        fcnt = 11'd0;
    end

    always @(posedge clk) begin
        frequency = dco_en ? hz(coarse, fine) : 0.0;
        // a trim code loads the slow ring, so it adds the same time to T1 as to the step
        step_ps   = STEP_PS * (1.0 + TRIM * (tdc_trim - 4.0));
        slow_ps   = T1_PS + STEP_PS * TRIM * (tdc_trim - 4.0);
        now_ps    = $realtime * 1000.0;
        period_ps = frequency > 0.0 ? 1.0e12 / frequency : 1.0e9;

        // fcnt counts down from zero while enabled
        if (fcnt_clr)
            count = 0.0;
        else if (fcnt_en)
            count = count + frequency * T_REF_PS * 1.0e-12;
        fcnt <= 11'(2048 - ($rtoi(count) % 2048));

        // calibration: armed as clr falls, waits for the next divider edge, then converts one period, in
        // first-catch mode only its part past the first slow edge, and one lap where no slow edge passed
        if (tdc_cal && tdc_clr) begin
            armed    = 1'b1;
            span_ps  = !tdc_first ? period_ps : period_ps > slow_ps ? period_ps - slow_ps : 0.0;
            laps     = $rtoi(span_ps / step_ps) + 1;
            overflow = laps > 127;
            edge_index = $rtoi(theta / n) + 1;
            done_ps  = now_ps + (edge_index * n - theta) * period_ps + span_ps * slow_ps / step_ps + 200.0;
        end

        // normal mode: the divider edge nearest the reference edge
        if (!tdc_cal) begin
            edge_index = $rtoi(theta / n + 0.5);
            error_ps = (edge_index * n - theta) * period_ps;
        end

        theta = theta + frequency * T_REF_PS * 1.0e-12;
    end

    // capture on the falling edge, or following the counter in calibration
    always @(negedge clk) begin
        if (DONE_LOW || tdc_clr) begin
            tdc_done <= 1'b0;
            tdc_laps <= 7'd127;
        end else if (tdc_cal) begin
            tdc_sign <= 1'b1;
            tdc_done <= armed && !overflow && ($realtime * 1000.0 >= done_ps);
            tdc_laps <= (armed && !overflow && $realtime * 1000.0 >= done_ps) ? 7'(laps) : 7'd0;
        end else begin
            armed = 1'b0;
            laps = $rtoi((error_ps < 0.0 ? -error_ps : error_ps) / step_ps) + 1;
            tdc_sign <= error_ps > 0.0;
            if (frequency == 0.0 || laps > 127
             || (error_ps < 0.0 ? -error_ps : error_ps) * slow_ps / step_ps + 200.0 > 1880.0) begin
                tdc_done <= 1'b0;
                tdc_laps <= 7'd127;
            end else begin
                tdc_done <= 1'b1;
                tdc_laps <= 7'(laps);
            end
        end
    end

endmodule
