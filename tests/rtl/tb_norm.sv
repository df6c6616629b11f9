`timescale 1ns/1ps

module tb_norm;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [4:0]  n = 5'd24;
    logic [15:0] norm_s = 16'd890;
    logic [15:0] norm_kf = 16'd1500;
    logic [15:0] gain_p = 16'd299;
    logic [15:0] gain_i = 16'd100;
    logic [20:0] scale;
    logic        ready;
    logic [31:0] kp;
    logic [31:0] ki;
    int          failures = 0;
    int          cycles;

    ctrl_norm dut (
        .clk(clk), .rst_n(rst_n), .n(n), .norm_s(norm_s), .norm_kf(norm_kf),
        .gain_p(gain_p), .gain_i(gain_i), .scale(scale), .ready(ready), .kp(kp), .ki(ki)
    );

    always #2 clk = ~clk;

    task automatic check_close(input string name, input real got, input real want, input real tolerance);
        if (got >= want * (1.0 - tolerance) && got <= want * (1.0 + tolerance))
            $display("PASS %s %f", name, got);
        else begin
            $display("FAIL %s: got %f, expected %f", name, got, want);
            failures++;
        end
    endtask

    // cycles from the clock edge that takes the new operands to ready
    task automatic run_case(input int divide, input int laps, input int kf_khz);
        real want;
        @(negedge clk);
        n = 5'(divide);
        norm_s = 16'(laps);
        norm_kf = 16'(kf_khz);
        cycles = 0;
        @(posedge clk);
        #0.1;
        while (!ready && cycles < 40) begin
            @(posedge clk);
            #0.1;
            cycles++;
        end
        cycles++;
        @(posedge clk);
        #0.1;
        want = 250000.0 * divide / (2.0 * laps * kf_khz);
        check_close($sformatf("scale_n%0d_s%0d_kf%0d", divide, laps, kf_khz), scale / 65536.0, want, 0.01);
        check_close($sformatf("kp_n%0d", divide), kp / 16777216.0, want * 299 / 4096.0, 0.01);
        check_close($sformatf("ki_n%0d", divide), ki / 16777216.0, want * 100 / 65536.0, 0.01);
        if (cycles <= 4)
            $display("PASS norm_cycles %0d", cycles);
        else begin
            $display("FAIL norm_cycles: %0d", cycles);
            failures++;
        end
    endtask

    initial begin
        #5 rst_n = 1'b1;
        run_case(24, 890, 1500);
        run_case(30, 571, 500);
        run_case(20, 2000, 3000);

        // an empty register gives the largest scale, never a wrapped one
        @(negedge clk);
        norm_kf = 16'd0;
        repeat (6) @(posedge clk);
        #0.1;
        if (ready && scale == '1)
            $display("PASS norm_zero_kf_saturates");
        else begin
            $display("FAIL norm_zero_kf_saturates: ready %b scale %0d", ready, scale);
            failures++;
        end

        if (failures == 0)
            $display("PASS tb_norm");
        else
            $display("FAIL tb_norm: %0d failures", failures);
        $finish;
    end

endmodule
