`timescale 1ns/1ps

module tb_hold;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [3:0]  paddr = 4'd5;
    logic [15:0] pwdata = 16'd0;
    logic [15:0] prdata;
    logic [6:0]  tdc_laps = 7'd1;
    logic        tdc_sign = 1'b0;
    logic        tdc_done = 1'b1;
    logic [6:0]  coarse;
    logic [7:0]  fine;
    logic [4:0]  n;
    logic [2:0]  tdc_trim;
    logic        dco_en, tdc_cal, tdc_first, tdc_clr, fcnt_en, fcnt_clr, lock, cal_fail;
    logic [7:0]  held_fine;
    logic [6:0]  held_coarse;
    int          failures = 0;
    int          cycles;

    ctrl dut (
        .clk(clk), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata),
        .tdc_laps(tdc_laps), .tdc_sign(tdc_sign), .tdc_done(tdc_done), .fcnt(11'd0),
        .dco_en(dco_en), .coarse(coarse), .fine(fine), .n(n),
        .tdc_cal(tdc_cal), .tdc_first(tdc_first), .tdc_clr(tdc_clr), .tdc_trim(tdc_trim),
        .fcnt_en(fcnt_en), .fcnt_clr(fcnt_clr), .lock(lock), .cal_fail(cal_fail)
    );

    always #2 clk = ~clk;

    `include "check.svh"

    `include "bus.svh"

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // lock on alternating one-lap errors
        cycles = 0;
        while (!lock && cycles < 100) begin
            tdc_sign = ~tdc_sign;
            @(negedge clk);
            cycles++;
        end
        check("locked_before_hold", lock, "no lock after 100 cycles");

        // hold through conversions that never finish
        write(4'd0, 16'b1011);
        repeat (2) @(negedge clk);
        check("state_hold_entered", prdata[7:4] == 4'd6, $sformatf("STATUS %h two cycles after the write", prdata));
        held_fine = fine;
        held_coarse = coarse;
        tdc_done = 1'b0;
        tdc_laps = 7'd127;
        repeat (40) begin
            @(negedge clk);
            if (fine != held_fine || coarse != held_coarse) begin
                check("codes_frozen_in_hold", 1'b0, $sformatf("fine %0d coarse %0d, held %0d %0d",
                                                              fine, coarse, held_fine, held_coarse));
                held_fine = fine;
            end
        end
        check("no_loss_of_lock_in_hold", prdata[1] == 1'b0, $sformatf("STATUS %h", prdata));
        check("state_hold", prdata[7:4] == 4'd6, $sformatf("STATUS %h", prdata));

        // release at an arbitrary phase: far errors while fine lock pulls in
        write(4'd0, 16'b1001);
        repeat (8) @(negedge clk);
        check("no_loss_of_lock_after_release", prdata[1] == 1'b0 && prdata[7:4] == 4'd5,
              $sformatf("STATUS %h after 8 unfinished conversions", prdata));

        // lock again once the errors are small
        tdc_done = 1'b1;
        tdc_laps = 7'd1;
        cycles = 0;
        while (!lock && cycles < 100) begin
            tdc_sign = ~tdc_sign;
            @(negedge clk);
            cycles++;
        end
        // one cycle more than 32, because the tdc inputs are registered
        check("lock_again", lock && cycles == 33, $sformatf("lock %b after %0d cycles", lock, cycles));

        if (failures == 0)
            $display("PASS tb_hold");
        else
            $display("FAIL tb_hold: %0d failures", failures);
        $finish;
    end

endmodule
