`timescale 1ns/1ps

module tb_fail;

    localparam int CASES = 11;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    int   failures = 0;
    int   cycle = 0;

    always #2 clk = ~clk;
    always @(posedge clk) cycle++;

    `include "check.svh"

    // done low from reset, steps collapsed to 1.1 and 0.3 ps, S above and below range with T1/step near 24, a
    // good 3.0 ps step, dcos that stop short of 6 GHz at the top and start above it at the bottom, T1/step of 30
    // and 18 with a trim too weak to correct it, and done low from reset with a preset start
    for (genvar i = 0; i < CASES; i++) begin : loop
        localparam real STEP = i == 1 ? 1.1 : i == 2 ? 0.3 : i == 3 ? 1.45 : i == 4 ? 10.0 : i == 5 ? 3.0
                             : i == 6 ? 5.4 : i == 8 ? 3.0 : i == 9 ? 5.0 : 3.8;
        // the dco that stops short of 6 GHz runs at 243 ps at the start code, 1.9 times its T1 of 130 ps
        localparam real T1 = i == 3 ? 35.0 : i == 4 ? 240.0 : i == 6 ? 130.0 : 90.0;
        localparam real F_LOW = i == 3 ? 7.04e9 : i == 4 ? 1.235e9 : i == 7 ? 6.3e9 : 2.47e9;
        localparam real SPAN = i == 6 ? 2.3 : i == 7 ? 2.0 : 5.38;
        localparam real TRIM = i == 8 || i == 9 ? 0.01 : 0.06;

        logic [15:0] prdata;
        logic [6:0]  tdc_laps, coarse;
        logic        tdc_sign, tdc_done;
        logic [10:0] fcnt;
        logic [7:0]  fine;
        logic [4:0]  n;
        logic [2:0]  tdc_trim;
        logic        dco_en, tdc_cal, tdc_first, tdc_clr, fcnt_en, fcnt_clr, lock, cal_fail;
        int          fail_cycle = -1;
        bit          locked = 1'b0;

        ctrl #(.INIT_PRESET(i == 10)) dut (
            .clk(clk), .rst_n(rst_n),
            .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(4'h5), .pwdata(16'd0), .prdata(prdata),
            .tdc_laps(tdc_laps), .tdc_sign(tdc_sign), .tdc_done(tdc_done), .fcnt(fcnt),
            .dco_en(dco_en), .coarse(coarse), .fine(fine), .n(n),
            .tdc_cal(tdc_cal), .tdc_first(tdc_first), .tdc_clr(tdc_clr), .tdc_trim(tdc_trim),
            .fcnt_en(fcnt_en), .fcnt_clr(fcnt_clr), .lock(lock), .cal_fail(cal_fail)
        );

        plant #(.STEP_PS(STEP), .T1_PS(T1), .F_LOW_HZ(F_LOW), .RANGE(SPAN), .TRIM(TRIM), .DONE_LOW(i == 0 || i == 10)) dco (
            .clk(clk), .dco_en(dco_en), .coarse(coarse), .fine(fine), .n(n),
            .tdc_cal(tdc_cal), .tdc_first(tdc_first), .tdc_clr(tdc_clr), .tdc_trim(tdc_trim), .fcnt_en(fcnt_en), .fcnt_clr(fcnt_clr),
            .tdc_laps(tdc_laps), .tdc_sign(tdc_sign), .tdc_done(tdc_done), .fcnt(fcnt)
        );

        always @(posedge clk) begin
            if (cal_fail && fail_cycle < 0)
                fail_cycle = cycle;
            if (lock)
                locked = 1'b1;
        end
    end

    // the bisection the logic must make, from the plant's full and first-catch laps at the start code 98
    function automatic int trim_for(input real step_ps);
        real period, step, slow;
        int  code, full, first;
        period = 1.0e12 / (2.47e9 * 5.38) + (1.0e12 / 2.47e9 - 1.0e12 / (2.47e9 * 5.38)) * 29.0 / 127.0;
        code = 0;
        for (int bit_index = 2; bit_index >= 0; bit_index--) begin
            code = code | (1 << bit_index);
            step = step_ps * (1.0 + 0.06 * (code - 4.0));
            slow = 90.0 + step_ps * 0.06 * (code - 4.0);
            full = $rtoi(period / step) + 1;
            first = $rtoi((period - slow) / step) + 1;
            if (2 * (full - first) <= 40)
                code = code & ~(1 << bit_index);
        end
        return code;
    endfunction

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (1500) @(negedge clk);

        check("done_low_cal_fail", loop[0].cal_fail && loop[0].fail_cycle > 0 && loop[0].fail_cycle <= 30
              && !loop[0].locked && loop[0].prdata[7:4] == 4'd7 && loop[0].prdata[2],
              $sformatf("cal_fail %b at cycle %0d, locked %b, STATUS %h", loop[0].cal_fail, loop[0].fail_cycle,
                        loop[0].locked, loop[0].prdata));
        check("step_1p1_cal_fail", loop[1].cal_fail && !loop[1].locked,
              $sformatf("cal_fail %b locked %b", loop[1].cal_fail, loop[1].locked));
        check("step_0p3_cal_fail", loop[2].cal_fail && !loop[2].locked,
              $sformatf("cal_fail %b locked %b", loop[2].cal_fail, loop[2].locked));
        check("s_above_range_cal_fail", loop[3].cal_fail && !loop[3].locked && loop[3].dut.norm_s > 2350
              && !loop[3].dut.seq.ratio_bad,
              $sformatf("cal_fail %b locked %b S %0d", loop[3].cal_fail, loop[3].locked, loop[3].dut.norm_s));
        check("s_below_range_cal_fail", loop[4].cal_fail && !loop[4].locked && loop[4].dut.norm_s < 470
              && !loop[4].dut.seq.ratio_bad,
              $sformatf("cal_fail %b locked %b S %0d", loop[4].cal_fail, loop[4].locked, loop[4].dut.norm_s));
        check("good_step_locks", !loop[5].cal_fail && loop[5].locked,
              $sformatf("cal_fail %b locked %b", loop[5].cal_fail, loop[5].locked));
        check("trim_bisection_3p0", loop[5].dut.trim == 3'(trim_for(3.0)),
              $sformatf("trim %0d, expected %0d", loop[5].dut.trim, trim_for(3.0)));
        check("ratio_30_cal_fail", loop[8].cal_fail && !loop[8].locked && loop[8].dut.seq.ratio_bad
              && loop[8].dut.norm_s > 470 && loop[8].dut.norm_s < 2350,
              $sformatf("cal_fail %b locked %b ratio_bad %b S %0d", loop[8].cal_fail, loop[8].locked,
                        loop[8].dut.seq.ratio_bad, loop[8].dut.norm_s));
        check("ratio_18_cal_fail", loop[9].cal_fail && !loop[9].locked && loop[9].dut.seq.ratio_bad
              && loop[9].dut.norm_s > 470 && loop[9].dut.norm_s < 2350,
              $sformatf("cal_fail %b locked %b ratio_bad %b S %0d", loop[9].cal_fail, loop[9].locked,
                        loop[9].dut.seq.ratio_bad, loop[9].dut.norm_s));
        check("done_low_preset_cal_fail", loop[10].cal_fail && !loop[10].locked && loop[10].prdata[7:4] == 4'd7
              && loop[10].fail_cycle > 512,
              $sformatf("cal_fail %b at cycle %0d, locked %b, STATUS %h", loop[10].cal_fail, loop[10].fail_cycle,
                        loop[10].locked, loop[10].prdata));
        check("above_dco_range", loop[6].prdata[8] && loop[6].prdata[7:4] == 4'd8 && !loop[6].locked
              && !loop[6].cal_fail && loop[6].coarse == 7'd127 && loop[6].fine == 8'd255,
              $sformatf("STATUS %h locked %b coarse %0d fine %0d", loop[6].prdata, loop[6].locked, loop[6].coarse,
                        loop[6].fine));
        check("below_dco_range", loop[7].prdata[8] && loop[7].prdata[7:4] == 4'd8 && !loop[7].locked
              && !loop[7].cal_fail && loop[7].coarse == 7'd0 && loop[7].fine == 8'd0,
              $sformatf("STATUS %h locked %b coarse %0d fine %0d", loop[7].prdata, loop[7].locked, loop[7].coarse,
                        loop[7].fine));

        if (failures == 0)
            $display("PASS tb_fail");
        else
            $display("FAIL tb_fail: %0d failures", failures);
        $finish;
    end

endmodule
