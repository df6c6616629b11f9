`timescale 1ns/1ps

module tb_track;

    localparam int  RAMP_CYCLES = 40000;
    localparam real RAMP_HZ     = 144.0e6;
    localparam int  HOLD_CYCLES = 2500;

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
    logic [6:0]  coarse_start;
    logic [6:0]  held_coarse;
    logic [7:0]  held_fine;
    int          failures = 0;
    int          cycles;
    int          moves;
    int          unlocked;
    int          changed;
    int          corrections;
    real         peak_ps;

    ctrl #(.INIT_PRESET(1'b0)) dut (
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

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        cycles = 0;
        while (!lock && cycles < 1600) begin
            @(negedge clk);
            cycles++;
        end
        check("locked_before_ramp", lock, "no lock after 1600 cycles");

        // the dco drifts up by two bands, so the coarse code must move down twice or more. R starts 10 LSBs
        // short, as a poor count would leave it, and must be corrected after the first move
        write(4'h9, 16'd150);
        repeat (200) @(negedge clk);
        corrections = 0;
        coarse_start = coarse;
        moves = 0;
        unlocked = 0;
        peak_ps = 0.0;
        for (int k = 0; k < RAMP_CYCLES; k++) begin
            @(negedge clk);
            dco.offset_hz = RAMP_HZ * k / RAMP_CYCLES;
            if (dut.seq.moved)
                moves++;
            if (dut.seq.write_r)
                corrections++;
            if (!lock)
                unlocked++;
            if ((dco.error_ps < 0.0 ? -dco.error_ps : dco.error_ps) > peak_ps)
                peak_ps = dco.error_ps < 0.0 ? -dco.error_ps : dco.error_ps;
        end
        $display("drift: %0d moves, %0d corrections, coarse %0d to %0d, R %0d, peak phase error %0.1f ps", moves,
                 corrections, coarse_start, coarse, dut.norm_r, peak_ps);
        check("drift_moves_down", moves >= 2 && coarse < coarse_start, $sformatf("%0d moves, coarse %0d to %0d",
              moves, coarse_start, coarse));
        check("drift_keeps_lock", unlocked == 0 && !prdata[1], $sformatf("%0d cycles unlocked, STATUS %h",
              unlocked, prdata));
        check("drift_peak_phase", peak_ps < 30.0, $sformatf("peak %0.1f ps", peak_ps));
        check("drift_r_corrected", corrections >= 1 && dut.norm_r >= 156 && dut.norm_r <= 162,
              $sformatf("%0d corrections, R %0d, plant about 159", corrections, dut.norm_r));

        // hold for 10 us: codes frozen, detectors off, then fine lock again from the held codes
        write(4'h0, 16'b0011);
        @(negedge clk);
        held_coarse = coarse;
        held_fine = fine;
        changed = 0;
        repeat (HOLD_CYCLES) begin
            @(negedge clk);
            if (coarse != held_coarse || fine != held_fine || dut.state != 4'd6 || lock)
                changed++;
        end
        check("hold_frozen", changed == 0 && !prdata[1], $sformatf("%0d cycles moved, STATUS %h", changed, prdata));
        write(4'h0, 16'b0001);
        @(negedge clk);
        // the gear counts finished conversions, so its count is checked rather than the gated acquire
        check("release_to_fine", dut.state == 4'd5 && dut.seq.acq_count != 8'd0, $sformatf("state %0d gear count %0d",
              dut.state, dut.seq.acq_count));
        cycles = 0;
        while (!lock && cycles < 1600) begin
            @(negedge clk);
            cycles++;
        end
        $display("relock after hold: %0d cycles, state %0d", cycles, dut.state);
        check("relock_after_hold", lock && !prdata[1], $sformatf("lock %b after %0d cycles", lock, cycles));

        if (failures == 0)
            $display("PASS tb_track");
        else
            $display("FAIL tb_track: %0d failures", failures);
        $finish;
    end

endmodule
