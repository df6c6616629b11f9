`timescale 1ns/1ps

module tb_modes;

    localparam logic [3:0] ADDR_CTRL   = 4'h0;
    localparam logic [3:0] ADDR_DIVN   = 4'h1;
    localparam logic [3:0] ADDR_PRESET = 4'h3;
    localparam logic [3:0] ADDR_STATUS = 4'h5;
    localparam logic [3:0] ADDR_GAIN_I = 4'hA;

    localparam logic [3:0] START = 4'd1;
    localparam logic [3:0] BAND  = 4'd3;
    localparam logic [3:0] FINE  = 4'd5;
    localparam logic [3:0] IDLE  = 4'd0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [3:0]  paddr = ADDR_STATUS;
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
    logic [31:0] kp_before;
    int          failures = 0;
    int          cycles;
    logic [6:0]  locked_band;
    logic [31:0] integral_before;
    int          unknown = 0;
    bit          alternate = 1'b1;
    logic [3:0]  state;

    ctrl #(.INIT_FINE(8'd140), .INIT_COARSE(7'd40)) dut (
        .clk(clk), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata), .prdata(prdata),
        .tdc_laps(tdc_laps), .tdc_sign(tdc_sign), .tdc_done(tdc_done), .fcnt(11'd0),
        .dco_en(dco_en), .coarse(coarse), .fine(fine), .n(n),
        .tdc_cal(tdc_cal), .tdc_first(tdc_first), .tdc_clr(tdc_clr), .tdc_trim(tdc_trim),
        .fcnt_en(fcnt_en), .fcnt_clr(fcnt_clr), .lock(lock), .cal_fail(cal_fail)
    );

    assign state = dut.state;

    always #2 clk = ~clk;

    `include "check.svh"

    // a one-lap error of alternating sign, as a locked loop gives
    always @(negedge clk) if (alternate) tdc_sign <= ~tdc_sign;

    // a railed integrator lets the phase run off, so the error leaves the lock window but stays below the far limit
    task automatic steady_sign(input logic value);
        alternate = 1'b0;
        @(negedge clk);
        tdc_sign = value;
        tdc_laps = 7'd5;
    endtask

    `include "bus.svh"

    task automatic wait_lock(input string name);
        tdc_done = 1'b1;
        tdc_laps = 7'd1;
        alternate = 1'b1;
        cycles = 0;
        while (!lock && cycles < 200) begin
            @(negedge clk);
            cycles++;
        end
        check(name, lock && state == FINE, $sformatf("lock %b state %0d after %0d cycles", lock, state, cycles));
    endtask

    task automatic restart_preset(input logic [6:0] code_coarse, input logic [7:0] code_fine);
        write(ADDR_PRESET, {1'b0, code_coarse, code_fine});
        write(ADDR_CTRL, 16'b1101);
        @(negedge clk);
        cycles = 0;
        while (state != FINE && cycles < 200) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    // gears: exact integrator step and proportional term against kp and ki
    task automatic check_gear(input string name, input int integral_factor, input int proportional_factor);
        longint error, want_step, want_proportional, step, proportional;
        logic [45:0] next;
        @(negedge clk);
        next = dut.pi.integral_next;
        error = dut.error_half;
        step = longint'(dut.pi.integral_next) - longint'(dut.pi.integral);
        proportional = longint'(dut.pi.value_sum) - longint'(dut.pi.integral_next);
        want_step = integral_factor * longint'(dut.ki) * error;
        // an unfinished conversion kicks by 2.9 dco periods at most, 29 S / (5 N) half-laps
        if (error == 253 || error == -253)
            error = (error < 0 ? -1 : 1) * ((29 * longint'(dut.norm_s)) / (5 * longint'(n)) > 253 ? 253
                                             : (29 * longint'(dut.norm_s)) / (5 * longint'(n)));
        want_proportional = proportional_factor * longint'(dut.kp) * error;
        check({name, "_integral"}, step == want_step,
              $sformatf("step %0d, expected %0d (%0d ki e)", step, want_step, integral_factor));
        check({name, "_proportional"}, proportional == want_proportional,
              $sformatf("proportional %0d, expected %0d (%0d kp e)", proportional, want_proportional,
                        proportional_factor));
        @(posedge clk);
        #0.1;
        check({name, "_taken"}, dut.pi.integral == next[31:0],
              $sformatf("integrator %h, expected %h", dut.pi.integral, next[31:0]));
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        while (state != FINE) @(negedge clk);

        // acquisition gear of five times the proportional and twelve times the integral gain, then the tracking gear
        steady_sign(1'b1);
        tdc_laps = 7'd3;
        repeat (2) @(negedge clk);
        check_gear("acquisition_gear", 12, 5);
        repeat (70) @(negedge clk);
        check_gear("tracking_gear", 1, 1);
        tdc_sign = 1'b0;
        repeat (2) @(negedge clk);
        check_gear("tracking_gear_negative", 1, 1);

        // in the acquisition gear an unfinished conversion takes the tracking gains and does not count down
        write(ADDR_CTRL, 16'b1101);
        @(negedge clk);
        while (state != FINE) @(negedge clk);
        tdc_done = 1'b0;
        repeat (80) @(negedge clk);
        check_gear("unfinished_in_acquisition", 1, 1);
        tdc_done = 1'b1;
        repeat (2) @(negedge clk);
        check_gear("finished_after_unfinished", 12, 5);
        repeat (70) @(negedge clk);
        check_gear("gear_counts_finished", 1, 1);

        // an unfinished conversion is the full 127 laps with the arbiter's sign
        tdc_done = 1'b0;
        tdc_sign = 1'b0;
        repeat (2) @(negedge clk);
        check("unfinished_is_far_negative", dut.error_half == -9'sd253, $sformatf("error %0d", dut.error_half));
        tdc_sign = 1'b1;
        repeat (2) @(negedge clk);
        check("unfinished_is_far_positive", dut.error_half == 9'sd253, $sformatf("error %0d", dut.error_half));

        // loss of lock: three unfinished conversions keep lock, the fourth loses it
        restart_preset(7'd40, 8'd140);
        wait_lock("lock_for_far");
        steady_sign(1'b0);
        tdc_done = 1'b0;
        repeat (4) @(negedge clk);
        check("lock_kept_3_unfinished", lock && state == FINE, $sformatf("lock %b state %0d", lock, state));
        @(negedge clk);
        check("lock_lost_4_unfinished", !lock && state == BAND && prdata[1],
              $sformatf("lock %b state %0d STATUS %h", lock, state, prdata));
        write(ADDR_STATUS, 16'h0002);

        // 16 laps is still in lock
        restart_preset(7'd40, 8'd140);
        wait_lock("lock_for_16");
        alternate = 1'b1;
        tdc_laps = 7'd16;
        repeat (40) @(negedge clk);
        check("lock_kept_16_laps", lock && state == FINE && !prdata[1], $sformatf("lock %b state %0d", lock, state));

        // a write of N while locked goes to band search and recomputes the gains
        wait_lock("lock_for_n");
        kp_before = dut.kp;
        write(ADDR_DIVN, 16'd20);
        @(negedge clk);
        check("n_change_band_search", state == BAND && !lock && n == 5'd20,
              $sformatf("state %0d lock %b n %0d", state, lock, n));
        repeat (160) @(negedge clk);
        check("n_change_gain", dut.kp < kp_before && dut.kp > kp_before * 3 / 4,
              $sformatf("kp %0d, before %0d", dut.kp, kp_before));

        // a refused N keeps lock and the old N
        restart_preset(7'd40, 8'd140);
        wait_lock("lock_for_bad_n");
        write(ADDR_DIVN, 16'd31);
        repeat (2) @(negedge clk);
        check("n_refused_keeps_lock", lock && state == FINE && n == 5'd20 && prdata[3],
              $sformatf("lock %b state %0d n %0d STATUS %h", lock, state, n, prdata));
        write(ADDR_STATUS, 16'h0008);

        // relock from fine lock restarts from the dco start
        write(ADDR_CTRL, 16'b1101);
        @(negedge clk);
        check("relock_from_fine", state == START && !lock && dco_en, $sformatf("state %0d lock %b", state, lock));

        // clearing enable stops the dco at once
        wait_lock("lock_for_enable");
        write(ADDR_CTRL, 16'b1000);
        @(negedge clk);
        check("enable_cleared", state == IDLE && !dco_en && !lock && coarse == 7'd40,
              $sformatf("state %0d dco_en %b lock %b coarse %0d", state, dco_en, lock, coarse));
        write(ADDR_CTRL, 16'b1001);

        // fine lock that never locks returns to band search after 512 cycles
        cycles = 0;
        while (state != FINE && cycles < 20) begin
            @(negedge clk);
            cycles++;
        end
        alternate = 1'b1;
        tdc_laps = 7'd5;
        cycles = 0;
        while (state == FINE && cycles < 600) begin
            @(negedge clk);
            cycles++;
        end
        check("fine_lock_timeout", state == BAND && cycles >= 511 && cycles <= 513 && !prdata[1],
              $sformatf("state %0d after %0d cycles", state, cycles));

        // the integrator at the top with no coarse code left is loss of lock
        write(ADDR_GAIN_I, 16'd20000);
        restart_preset(7'd127, 8'd250);
        wait_lock("lock_at_top");
        steady_sign(1'b1);
        cycles = 0;
        while (state == FINE && cycles < 100) begin
            @(negedge clk);
            cycles++;
        end
        check("rail_top_loss", state == BAND && prdata[1],
              $sformatf("state %0d STATUS %h after %0d cycles", state, prdata, cycles));
        write(ADDR_STATUS, 16'h0002);

        // at the bottom with a coarse code left the band moves instead
        restart_preset(7'd10, 8'd30);
        wait_lock("lock_near_bottom");
        steady_sign(1'b0);
        cycles = 0;
        while (coarse == 7'd10 && cycles < 100) begin
            @(negedge clk);
            cycles++;
        end
        check("move_down_not_loss", coarse == 7'd9 && state == FINE && !prdata[1],
              $sformatf("coarse %0d state %0d STATUS %h", coarse, state, prdata));

        // a move during pull-in leaves the acquisition gear for the first move made in lock
        integral_before = dut.pi.integral;
        restart_preset(7'd10, 8'd30);
        check("start_reloads_integrator", dut.pi.integral == {8'd30, 24'd0} && integral_before != {8'd30, 24'd0},
              $sformatf("integrator %h on entering fine lock, %h before the start", dut.pi.integral, integral_before));
        steady_sign(1'b0);
        cycles = 0;
        while (coarse == 7'd10 && cycles < 100) begin
            @(negedge clk);
            cycles++;
        end
        check("move_before_lock", coarse == 7'd9 && !lock, $sformatf("coarse %0d lock %b", coarse, lock));
        wait_lock("lock_after_pull_in_move");
        // the gear's integrator can make a second move of the pull-in, so the band is taken at lock
        locked_band = coarse;
        steady_sign(1'b0);
        cycles = 0;
        while (coarse == locked_band && cycles < 300) begin
            @(negedge clk);
            cycles++;
        end
        check("gear_on_first_move_in_lock", coarse == locked_band - 7'd1 && lock
              && dut.seq.acq_count == dut.acq_length,
              $sformatf("coarse %0d from %0d lock %b gear count %0d", coarse, locked_band, lock, dut.seq.acq_count));

        // and at the bottom of band 0 it is loss of lock
        restart_preset(7'd0, 8'd30);
        wait_lock("lock_at_bottom");
        steady_sign(1'b0);
        cycles = 0;
        while (state == FINE && cycles < 100) begin
            @(negedge clk);
            cycles++;
        end
        check("rail_bottom_loss", state == BAND && prdata[1], $sformatf("state %0d STATUS %h", state, prdata));
        write(ADDR_STATUS, 16'h0002);

        // a dithered code at 255 is no loss of lock while the integrator is below the top
        write(ADDR_GAIN_I, 16'd50);
        restart_preset(7'd127, 8'd254);
        wait_lock("lock_dithered_top");
        // the alternating error leaves the integrator wherever the gear left it, so it is raised into the range
        // where the dither reaches 255
        alternate = 1'b0;
        tdc_sign = 1'b1;
        cycles = 0;
        while (dut.pi.integral[31:23] < 9'h1fd && cycles < 200) begin
            @(negedge clk);
            cycles++;
        end
        alternate = 1'b1;
        cycles = 0;
        repeat (600) begin
            @(negedge clk);
            if (fine == 8'd255)
                cycles++;
        end
        check("dither_at_255_keeps_lock", lock && state == FINE && !prdata[1] && cycles > 0,
              $sformatf("lock %b state %0d STATUS %h, code 255 in %0d cycles", lock, state, prdata, cycles));

        // in the last code an error pushing inwards keeps lock, and one pushing outwards is loss of lock
        restart_preset(7'd127, 8'd255);
        wait_lock("lock_in_top_code");
        alternate = 1'b0;
        tdc_sign = 1'b1;
        cycles = 0;
        while (!dut.pi.near_top && cycles < 3000) begin
            @(negedge clk);
            cycles++;
        end
        steady_sign(1'b0);
        repeat (4) @(negedge clk);
        check("top_code_inward_keeps_lock", lock && state == FINE && !prdata[1] && dut.pi.near_top,
              $sformatf("lock %b state %0d STATUS %h integrator %h", lock, state, prdata, dut.pi.integral));
        tdc_sign = 1'b1;
        cycles = 0;
        while (state == FINE && cycles < 4) begin
            @(negedge clk);
            cycles++;
        end
        check("top_code_outward_loss", state == BAND && prdata[1] && cycles <= 3,
              $sformatf("state %0d STATUS %h after %0d cycles", state, prdata, cycles));
        write(ADDR_STATUS, 16'h0002);

        if (failures == 0)
            $display("PASS tb_modes");
        else
            $display("FAIL tb_modes: %0d failures", failures);
        $finish;
    end

    always @(negedge clk)
        if (rst_n && ^{prdata, coarse, fine, n, tdc_trim, dco_en, tdc_cal, tdc_first, tdc_clr, fcnt_en, fcnt_clr, lock,
                       cal_fail} === 1'bx)
            unknown++;

    final if (unknown != 0) $display("FAIL tb_modes: %0d cycles with an unknown output", unknown);

endmodule
