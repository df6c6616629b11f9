`timescale 1ns/1ps

module tb_filter;

    localparam logic [7:0] PRESET_FINE = 8'd128;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  fine_up;
    logic [7:0]  fine_down;
    logic [15:0] status_up;
    logic [15:0] status_down;
    int          failures = 0;
    int          sum_up;
    int          sum_down;

    // sign 1 is a late divider edge, so the dco must speed up
    ctrl #(.INIT_FINE(PRESET_FINE)) up (
        .clk(clk), .rst_n(rst_n),
        .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(4'h5), .pwdata(16'd0), .prdata(status_up),
        .tdc_laps(7'd3), .tdc_sign(1'b1), .tdc_done(1'b1), .fcnt(11'd0),
        .dco_en(), .coarse(), .fine(fine_up), .n(), .tdc_cal(), .tdc_first(), .tdc_clr(), .tdc_trim(),
        .fcnt_en(), .fcnt_clr(), .lock(), .cal_fail()
    );

    ctrl #(.INIT_FINE(PRESET_FINE)) down (
        .clk(clk), .rst_n(rst_n),
        .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(4'h5), .pwdata(16'd0), .prdata(status_down),
        .tdc_laps(7'd3), .tdc_sign(1'b0), .tdc_done(1'b1), .fcnt(11'd0),
        .dco_en(), .coarse(), .fine(fine_down), .n(), .tdc_cal(), .tdc_first(), .tdc_clr(), .tdc_trim(),
        .fcnt_en(), .fcnt_clr(), .lock(), .cal_fail()
    );

    always #2 clk = ~clk;

    initial begin
        #5 rst_n = 1'b1;
        while (status_up[7:4] != 4'd5)
            @(negedge clk);

        // first update is the proportional step alone
        @(negedge clk);
        if (up.pi.value > {PRESET_FINE, 6'd0} && down.pi.value < {PRESET_FINE, 6'd0})
            $display("PASS filter_first_step up %0d down %0d (1/64 LSB)", up.pi.value, down.pi.value);
        else begin
            $display("FAIL filter_first_step: up %0d down %0d (1/64 LSB), preset %0d",
                     up.pi.value, down.pi.value, {PRESET_FINE, 6'd0});
            failures++;
        end

        repeat (20) @(negedge clk);
        sum_up = 0;
        sum_down = 0;
        repeat (16) begin
            @(negedge clk);
            sum_up += fine_up;
            sum_down += fine_down;
        end
        if (sum_up > 16 * PRESET_FINE && sum_down < 16 * PRESET_FINE)
            $display("PASS filter_direction up %f down %f", sum_up / 16.0, sum_down / 16.0);
        else begin
            $display("FAIL filter_direction: mean fine up %f down %f, preset %0d",
                     sum_up / 16.0, sum_down / 16.0, PRESET_FINE);
            failures++;
        end

        if (up.pi.integral > {PRESET_FINE, 24'd0} && down.pi.integral < {PRESET_FINE, 24'd0})
            $display("PASS integrator_direction");
        else begin
            $display("FAIL integrator_direction: up %h down %h", up.pi.integral, down.pi.integral);
            failures++;
        end

        if (failures == 0)
            $display("PASS tb_filter");
        else
            $display("FAIL tb_filter: %0d failures", failures);
        $finish;
    end

endmodule
