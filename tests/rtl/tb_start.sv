`timescale 1ns/1ps

module tb_start;

    localparam logic [7:0] PRESET_FINE   = 8'd77;
    localparam logic [6:0] PRESET_COARSE = 7'd21;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  paddr = 4'd5;
    logic [15:0] prdata;
    logic [6:0]  tdc_laps = 7'd1;
    logic        tdc_sign = 1'b0;
    logic        tdc_done = 1'b1;
    logic [6:0]  coarse;
    logic [7:0]  fine;
    logic [4:0]  n;
    logic [2:0]  tdc_trim;
    logic        dco_en, tdc_cal, tdc_first, tdc_clr, fcnt_en, fcnt_clr, lock, cal_fail;
    int          failures = 0;
    int          cycle;
    int          dco_cycle;
    int          fine_cycle;
    int          lock_cycle;
    int          unknown_cycles = 0;

    ctrl #(.INIT_FINE(PRESET_FINE), .INIT_COARSE(PRESET_COARSE), .INIT_TRIM(3'd5)) dut (
        .clk(clk), .rst_n(rst_n),
        .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(paddr), .pwdata(16'd0),
        .prdata(prdata),
        .tdc_laps(tdc_laps), .tdc_sign(tdc_sign), .tdc_done(tdc_done), .fcnt(11'd0),
        .dco_en(dco_en), .coarse(coarse), .fine(fine), .n(n),
        .tdc_cal(tdc_cal), .tdc_first(tdc_first), .tdc_clr(tdc_clr), .tdc_trim(tdc_trim),
        .fcnt_en(fcnt_en), .fcnt_clr(fcnt_clr), .lock(lock), .cal_fail(cal_fail)
    );

    always #2 clk = ~clk;

    `include "check.svh"

    // every output, every cycle after reset
    always @(negedge clk) begin
        if (cycle > 0 && ^{prdata, coarse, fine, n, tdc_trim, dco_en, tdc_cal, tdc_first, tdc_clr,
                           fcnt_en, fcnt_clr, lock, cal_fail} === 1'bx) begin
            if (unknown_cycles < 5)
                $display("unknown output at cycle %0d: prdata %h coarse %b fine %b n %b trim %b dco_en %b lock %b",
                         cycle, prdata, coarse, fine, n, tdc_trim, dco_en, lock);
            if (unknown_cycles < 5)
                $display("  tdc_cal %b tdc_clr %b fcnt_en %b fcnt_clr %b cal_fail %b",
                         tdc_cal, tdc_clr, fcnt_en, fcnt_clr, cal_fail);
            unknown_cycles++;
        end
    end

    initial begin
        cycle = 0;
        dco_cycle = -1;
        fine_cycle = -1;
        lock_cycle = -1;
        #1;
        cycle = 1;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // start from the preset codes
        while (!dco_en && cycle < 20) begin
            @(negedge clk);
            cycle++;
        end
        dco_cycle = cycle;
        check("dco_en_after_reset", dco_en, $sformatf("dco_en still low at cycle %0d", cycle));
        check("preset_codes", coarse == PRESET_COARSE && fine == PRESET_FINE,
              $sformatf("coarse %0d fine %0d", coarse, fine));
        check("n_and_trim", n == 5'd24 && tdc_trim == 3'd5, $sformatf("n %0d trim %0d", n, tdc_trim));

        while (prdata[7:4] != 4'd5 && cycle < dco_cycle + 20) begin
            check("codes_held_in_start", coarse == PRESET_COARSE && fine == PRESET_FINE,
                  $sformatf("coarse %0d fine %0d at cycle %0d", coarse, fine, cycle));
            @(negedge clk);
            cycle++;
        end
        fine_cycle = cycle;
        check("fine_lock_after_4_cycles", fine_cycle - dco_cycle == 4,
              $sformatf("fine lock %0d cycles after dco_en", fine_cycle - dco_cycle));

        // alternating one-lap errors lock after 32 cycles
        while (!lock && cycle < fine_cycle + 100) begin
            tdc_sign = ~tdc_sign;
            @(negedge clk);
            cycle++;
        end
        lock_cycle = cycle;
        check("lock_after_32", lock && lock_cycle - fine_cycle == 32,
              $sformatf("lock %b after %0d cycles of fine lock", lock, lock_cycle - fine_cycle));

        // three laps never declare lock and two do, from a restart of fine lock through a release of hold
        force dut.hold = 1'b1;
        repeat (2) @(negedge clk);
        release dut.hold;
        tdc_laps = 7'd3;
        repeat (200) begin
            tdc_sign = ~tdc_sign;
            @(negedge clk);
            cycle++;
            check("no_lock_at_3_laps", !lock, $sformatf("lock at cycle %0d with errors of 3 laps", cycle));
        end
        tdc_laps = 7'd2;
        lock_cycle = cycle;
        while (!lock && cycle < lock_cycle + 100) begin
            tdc_sign = ~tdc_sign;
            @(negedge clk);
            cycle++;
        end
        check("lock_at_2_laps", lock && cycle - lock_cycle == 33,
              $sformatf("lock %b after %0d cycles of 2 laps", lock, cycle - lock_cycle));
        check("status_lock", prdata[0] == 1'b1 && prdata[1] == 1'b0, $sformatf("STATUS %h", prdata));

        // three errors of 17 laps keep lock, the fourth loses it a cycle later because the inputs are registered
        tdc_laps = 7'd17;
        repeat (4) @(negedge clk);
        check("lock_kept_3_far", lock, "lock dropped after 3 errors of 17 laps");
        @(negedge clk);
        check("lock_lost_4_far", !lock && prdata[1] == 1'b1 && prdata[7:4] == 4'd3,
              $sformatf("lock %b STATUS %h", lock, prdata));

        repeat (200) begin
            tdc_laps = 7'($urandom_range(1, 127));
            tdc_sign = 1'($urandom);
            tdc_done = 1'($urandom);
            paddr = 4'($urandom);
            @(negedge clk);
            cycle++;
        end
        check("no_unknown_outputs", unknown_cycles == 0, $sformatf("%0d cycles with x or z", unknown_cycles));

        if (failures == 0)
            $display("PASS tb_start");
        else
            $display("FAIL tb_start: %0d failures", failures);
        $finish;
    end

endmodule
