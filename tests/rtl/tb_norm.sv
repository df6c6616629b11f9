`timescale 1ns/1ps

module tb_norm;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [4:0]  n = 5'd24;
    logic [15:0] norm_s = 16'd890;
    logic [15:0] norm_kf = 16'd1500;
    logic [15:0] gain_p = 16'd141;
    logic [15:0] gain_i = 16'd47;
    logic        request_s = 1'b0;
    logic [10:0] laps_sum = '0;
    logic [13:0] cycles_sum = '0;
    logic [7:0]  windows_sum = '0;
    logic        request_kf = 1'b0;
    logic        request_r = 1'b0;
    logic [10:0] fine_counts = '0;
    logic [10:0] band_counts = '0;
    logic        band_span = 1'b0;
    logic [10:0] start_counts = '0;
    logic        write_fine;
    logic        write_s, write_kf, write_r;
    logic [15:0] result;
    logic        ready;
    logic [20:0] scale;
    logic [31:0] kp;
    logic [31:0] ki;
    logic [7:0]  kick;
    int          failures = 0;
    int          cycles;

    ctrl_norm dut (
        .clk(clk), .rst_n(rst_n), .n(n), .norm_s(norm_s), .norm_kf(norm_kf),
        .gain_p(gain_p), .gain_i(gain_i),
        .request_s(request_s), .laps_sum(laps_sum), .cycles_sum(cycles_sum), .windows_sum(windows_sum),
        .request_kf(request_kf), .request_r(request_r), .fine_counts(fine_counts),
        .band_counts(band_counts), .band_span(band_span), .start_counts(start_counts), .write_fine(write_fine),
        .write_s(write_s), .write_kf(write_kf), .write_r(write_r), .result(result),
        .ready(ready), .scale(scale), .kp(kp), .ki(ki), .kick(kick)
    );

    always #2 clk = ~clk;

    `include "check.svh"

    // exact integer results, so a wrong shift or gear is caught and not only a factor of 2
    function automatic longint scale_of(int divide, int laps, int kf_khz);
        longint value;
        if (laps * kf_khz == 0)
            return 2097151;
        value = (longint'(250000) * divide * 65536) / (longint'(2) * laps * kf_khz);
        return value > 2097151 ? 2097151 : value;
    endfunction

    task automatic wait_ready(input int limit);
        cycles = 0;
        @(posedge clk);
        #0.1;
        while (!ready && cycles < limit) begin
            @(posedge clk);
            #0.1;
            cycles++;
        end
    endtask

    task automatic run_scale(input int divide, input int laps, input int kf_khz);
        longint want;
        @(negedge clk);
        n = 5'(divide);
        norm_s = 16'(laps);
        norm_kf = 16'(kf_khz);
        wait_ready(200);
        want = scale_of(divide, laps, kf_khz);
        check($sformatf("scale_n%0d_s%0d_kf%0d", divide, laps, kf_khz), scale == want,
              $sformatf("scale %0d, expected %0d", scale, want));
        check($sformatf("kp_n%0d_s%0d", divide, laps), kp == 32'((want * gain_p) >> 4),
              $sformatf("kp %0d, expected %0d", kp, (want * gain_p) >> 4));
        check($sformatf("ki_n%0d_s%0d", divide, laps), ki == 32'((want * gain_i) >> 8),
              $sformatf("ki %0d, expected %0d", ki, (want * gain_i) >> 8));
        check($sformatf("kick_n%0d_s%0d", divide, laps), kick == 8'((29 * laps) / (5 * divide) > 253 ? 253
                                                                    : (29 * laps) / (5 * divide)),
              $sformatf("kick %0d, expected %0d", kick, (29 * laps) / (5 * divide)));
        check($sformatf("scale_cycles_n%0d", divide), cycles > 8 && cycles <= 130,
              $sformatf("%0d cycles", cycles));
    endtask

    initial begin
        #5 rst_n = 1'b1;

        // power-on gains are the elaborated ones, with no job to run
        #0.1;
        check("ready_at_reset", ready, "not ready after reset");
        check("reset_scale", scale == scale_of(24, 890, 1500), $sformatf("scale %0d", scale));

        run_scale(24, 1050, 1500);
        run_scale(30, 571, 500);
        run_scale(20, 2000, 3000);

        // S from sixteen conversions of 44 laps and 16 windows of 3 cycles at 24 dco cycles a cycle
        laps_sum = 11'd704;
        cycles_sum = 14'd1152;
        windows_sum = 8'd48;
        fork
            begin
                @(negedge clk) request_s = 1'b1;
                @(negedge clk) request_s = 1'b0;
            end
            begin
                @(posedge write_s);
                #0.1;
                check("s_result", result == 16'((696 * 1152) / (16 * 48)),
                      $sformatf("S %0d, expected %0d", result, (696 * 1152) / (16 * 48)));
            end
        join
        wait_ready(200);

        // K_f from 147 counts over 192 codes and 128 cycles
        fine_counts = 11'd147;
        fork
            begin
                @(negedge clk) request_kf = 1'b1;
                @(negedge clk) request_kf = 1'b0;
            end
            begin
                @(posedge write_kf);
                #0.1;
                check("kf_result", result == 16'((147 * 15625) / 1536),
                      $sformatf("K_f %0d kHz, expected %0d", result, (147 * 15625) / 1536));
            end
        join

        // R over two bands, then over one at the end of the range
        band_counts = 11'd246;
        band_span = 1'b1;
        fork
            begin
                @(negedge clk) request_r = 1'b1;
                @(negedge clk) request_r = 1'b0;
            end
            begin
                @(posedge write_r);
                #0.1;
                check("r_two_bands", result == 16'((246 * 96) / 147),
                      $sformatf("R %0d, expected %0d", result, (246 * 96) / 147));
            end
        join
        band_span = 1'b0;
        band_counts = 11'd123;
        fork
            begin
                @(negedge clk) request_r = 1'b1;
                @(negedge clk) request_r = 1'b0;
            end
            begin
                @(posedge write_r);
                #0.1;
                check("r_one_band", result == 16'((123 * 192) / 147),
                      $sformatf("R %0d, expected %0d", result, (123 * 192) / 147));
            end
        join

        // a count that went backwards gives no K_f, and the scale then saturates
        @(negedge clk);
        norm_kf = 16'd0;
        wait_ready(200);
        check("zero_kf_saturates", ready && scale == 21'h1FFFFF, $sformatf("ready %b scale %0d", ready, scale));

        // any change of N recomputes the gains
        @(negedge clk);
        norm_kf = 16'd1500;
        n = 5'd30;
        #0.1;
        check("n_change_not_ready", !ready, "ready right after a new N");
        wait_ready(200);
        check("n_change_scale", scale == scale_of(30, 2000, 1500), $sformatf("scale %0d", scale));

        if (failures == 0)
            $display("PASS tb_norm");
        else
            $display("FAIL tb_norm: %0d failures", failures);
        $finish;
    end

endmodule
