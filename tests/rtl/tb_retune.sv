`timescale 1ns/1ps

module tb_retune;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [3:0]  paddr = 4'h5;
    logic [15:0] pwdata = 16'd0;
    logic [15:0] prdata;
    logic [6:0]  tdc_laps, coarse;
    logic        tdc_sign, tdc_done;
    logic [10:0] fcnt;
    logic [7:0]  fine;
    logic [4:0]  n;
    logic [2:0]  tdc_trim;
    logic        dco_en, tdc_cal, tdc_first, tdc_clr, fcnt_en, fcnt_clr, lock, cal_fail;
    logic [15:0] s_before;
    int          failures = 0;
    int          cycles;
    longint      scale;

    ctrl #(.INIT_PRESET(1'b0), .INIT_N(5'd30)) dut (
        .clk(clk), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata), .prdata(prdata),
        .tdc_laps(tdc_laps), .tdc_sign(tdc_sign), .tdc_done(tdc_done), .fcnt(fcnt),
        .dco_en(dco_en), .coarse(coarse), .fine(fine), .n(n),
        .tdc_cal(tdc_cal), .tdc_first(tdc_first), .tdc_clr(tdc_clr), .tdc_trim(tdc_trim),
        .fcnt_en(fcnt_en), .fcnt_clr(fcnt_clr), .lock(lock), .cal_fail(cal_fail)
    );

    plant dco (
        .clk(clk), .dco_en(dco_en), .coarse(coarse), .fine(fine), .n(n),
        .tdc_cal(tdc_cal), .tdc_first(tdc_first), .tdc_clr(tdc_clr), .tdc_trim(tdc_trim), .fcnt_en(fcnt_en), .fcnt_clr(fcnt_clr),
        .tdc_laps(tdc_laps), .tdc_sign(tdc_sign), .tdc_done(tdc_done), .fcnt(fcnt)
    );

    always #2 clk = ~clk;

    `include "check.svh"

    `include "bus.svh"

    // N from 30 to 20 while locked: band search with S kept, new K_f and R, gains for K = S / 20
    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        cycles = 0;
        while (!lock && cycles < 1600) begin
            @(negedge clk);
            cycles++;
        end
        check("locked_at_30", lock && dco.frequency > 7.49e9 && dco.frequency < 7.51e9,
              $sformatf("lock %b at %f GHz", lock, dco.frequency * 1.0e-9));
        repeat (100) @(negedge clk);
        s_before = dut.norm_s;

        write(4'h1, 16'd20);
        @(negedge clk);
        check("new_n_band_search", dut.state == 4'd3 && !lock && n == 5'd20 && !prdata[1],
              $sformatf("state %0d lock %b n %0d STATUS %h", dut.state, lock, n, prdata));
        cycles = 0;
        while (!lock && cycles < 1100) begin
            @(negedge clk);
            cycles++;
        end
        $display("relock at N = 20 after %0d cycles, %f GHz", cycles, dco.frequency * 1.0e-9);
        check("relocked_at_20", lock && dco.frequency > 4.995e9 && dco.frequency < 5.005e9 && !cal_fail,
              $sformatf("lock %b after %0d cycles at %f GHz", lock, cycles, dco.frequency * 1.0e-9));
        check("s_kept", dut.norm_s == s_before, $sformatf("S %0d, before %0d", dut.norm_s, s_before));
        scale = (longint'(250000) * 20 * 65536) / (longint'(2) * dut.norm_s * dut.norm_kf);
        check("gains_for_20", dut.norm.scale == scale && dut.kp == 32'((scale * 141) >> 4),
              $sformatf("scale %0d kp %0d, expected %0d and %0d", dut.norm.scale, dut.kp, scale, (scale * 141) >> 4));

        if (failures == 0)
            $display("PASS tb_retune");
        else
            $display("FAIL tb_retune: %0d failures", failures);
        $finish;
    end

endmodule
