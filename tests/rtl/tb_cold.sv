`timescale 1ns/1ps

module tb_cold;

    // N = 20 to 30 on a typical plant, three N each on plants scaled as the slow and fast corners move
    // the rings and the DCO together (0.58 and 1.75 of typical speed, the step by the inverse), and N = 20
    // with the DCO 1.665 times as fast as typical over rings 1.31 and 1.08 times as fast (a 2.90 ps and
    // the first-cut TDC's 3.52 ps step at ff_cold)
    localparam int CASES = 19;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    int   failures = 0;
    int   cycle = 0;

    always #2 clk = ~clk;
    always @(posedge clk) cycle++;

    `include "check.svh"

    function automatic int divide_of(input int i);
        return i < 11 ? 20 + i : i < 14 ? 20 + 5 * (i - 11) - (i == 13 ? 1 : 0) : i < 17 ? 20 + 5 * (i - 14)
             : 20;
    endfunction

    function automatic real speed_of(input int i);
        return i < 11 ? 1.0 : i < 14 ? 0.58 : i < 17 ? 1.75 : 1.665;
    endfunction

    function automatic real ring_speed_of(input int i);
        return i < 17 ? speed_of(i) : i == 17 ? 1.31 : 1.08;
    endfunction

    // relative step change a trim code, 0.17 as the tdc bench's trim table at ff_cold gives (0.52 ps a code on
    // 3.00 ps at code 4, design run of commit 25c80e9)
    function automatic real trim_of(input int i);
        return i < 17 ? 0.06 : 0.17;
    endfunction

    for (genvar i = 0; i < CASES; i++) begin : loop
        localparam real SPEED = speed_of(i);
        localparam real RINGS = ring_speed_of(i);

        logic [15:0] prdata;
        logic [6:0]  tdc_laps, coarse;
        logic        tdc_sign, tdc_done;
        logic [10:0] fcnt;
        logic [7:0]  fine;
        logic [4:0]  n;
        logic [2:0]  tdc_trim;
        logic        dco_en, tdc_cal, tdc_first, tdc_clr, fcnt_en, fcnt_clr, lock, cal_fail;
        int          lock_cycle = -1;

        ctrl #(.INIT_PRESET(1'b0), .INIT_N(5'(divide_of(i)))) dut (
            .clk(clk), .rst_n(rst_n),
            .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(4'h7), .pwdata(16'd0), .prdata(prdata),
            .tdc_laps(tdc_laps), .tdc_sign(tdc_sign), .tdc_done(tdc_done), .fcnt(fcnt),
            .dco_en(dco_en), .coarse(coarse), .fine(fine), .n(n),
            .tdc_cal(tdc_cal), .tdc_first(tdc_first), .tdc_clr(tdc_clr), .tdc_trim(tdc_trim),
            .fcnt_en(fcnt_en), .fcnt_clr(fcnt_clr), .lock(lock), .cal_fail(cal_fail)
        );

        plant #(.F_LOW_HZ(2.47e9 * SPEED), .STEP_PS(3.8 / RINGS), .T1_PS(90.0 / RINGS), .TRIM(trim_of(i)),
                .THETA_START(0.37 * i)) dco (
            .clk(clk), .dco_en(dco_en), .coarse(coarse), .fine(fine), .n(n),
            .tdc_cal(tdc_cal), .tdc_first(tdc_first), .tdc_clr(tdc_clr), .tdc_trim(tdc_trim), .fcnt_en(fcnt_en), .fcnt_clr(fcnt_clr),
            .tdc_laps(tdc_laps), .tdc_sign(tdc_sign), .tdc_done(tdc_done), .fcnt(fcnt)
        );

        bit          entered = 1'b0;
        bit          reloaded = 1'b0;

        always @(posedge clk) if (lock && lock_cycle < 0) lock_cycle = cycle;

        // the integrator must start fine lock from the fine start code of the gain counts
        always @(posedge clk) begin
            if (dut.state == 4'd5 && !entered) begin
                entered = 1'b1;
                reloaded = dut.pi.integral == {dut.seq.fine_start, 24'd0};
            end
        end

        // the specification's 6 us is 1500 reference cycles
        task automatic report;
            real step, s_true, kf_true, f_hz, reach_ps, ratio;
            int  divide;
            divide = divide_of(i);
            step = 3.8 / RINGS * (1.0 + trim_of(i) * (dut.trim - 4.0));
            s_true = 4000.0 / step;
            // the trim loads the slow ring, so T1 moves with the step, and 60 ps must convert before the capture
            reach_ps = 60.0 * (90.0 / RINGS + step - 3.8 / RINGS) / step + 200.0;
            ratio = (90.0 / RINGS + step - 3.8 / RINGS) / step;
            // period-linear plant: df/dfine = f^2 times the period step of one fine LSB
            kf_true = (divide * 250.0e6) ** 2 * (1.0 - 1.0 / 5.38) / (2.47e9 * SPEED) / 127.0 / 160.0 / 1000.0;
            f_hz = dco.frequency;
            check($sformatf("cold_lock_%0d_n%0d", i, divide), lock_cycle > 0 && lock_cycle <= 1500 && !cal_fail,
                  $sformatf("lock at cycle %0d, state %0d, cal_fail %b", lock_cycle, dut.state, cal_fail));
            check($sformatf("cold_s_%0d", i), dut.norm_s > 0.97 * s_true && dut.norm_s < 1.03 * s_true,
                  $sformatf("S %0d, true %f at trim %0d", dut.norm_s, s_true, dut.trim));
            check($sformatf("cold_ratio_%0d", i), ratio >= 20.0 && ratio <= 27.0,
                  $sformatf("T1/step %0.1f at trim %0d", ratio, dut.trim));
            check($sformatf("cold_integrator_loaded_%0d", i), entered && reloaded,
                  $sformatf("fine lock entered %b with the integrator at the fine start code %b", entered, reloaded));
            check($sformatf("cold_reach_%0d", i), reach_ps <= 1880.0,
                  $sformatf("60 ps converts in %0.0f ps at trim %0d", reach_ps, dut.trim));
            check($sformatf("cold_kf_%0d", i), dut.norm_kf > 0.9 * kf_true && dut.norm_kf < 1.1 * kf_true,
                  $sformatf("K_f %0d kHz, about %f expected", dut.norm_kf, kf_true));
            check($sformatf("cold_r_%0d", i), dut.norm_r >= 150 && dut.norm_r <= 170, $sformatf("R %0d", dut.norm_r));
            check($sformatf("cold_frequency_%0d", i), f_hz > divide * 250.0e6 * 0.999 && f_hz < divide * 250.0e6 * 1.001,
                  $sformatf("%f GHz", f_hz * 1.0e-9));
            $display("cold start %0d: speed %0.2f N %0d lock at cycle %0d, S %0d, K_f %0d kHz, R %0d, trim %0d",
                     i, SPEED, divide, lock_cycle, dut.norm_s, dut.norm_kf, dut.norm_r, dut.trim);
        endtask
    end

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (1600) @(negedge clk);
        loop[0].report();
        loop[1].report();
        loop[2].report();
        loop[3].report();
        loop[4].report();
        loop[5].report();
        loop[6].report();
        loop[7].report();
        loop[8].report();
        loop[9].report();
        loop[10].report();
        loop[11].report();
        loop[12].report();
        loop[13].report();
        loop[14].report();
        loop[15].report();
        loop[16].report();
        loop[17].report();
        loop[18].report();

        if (failures == 0)
            $display("PASS tb_cold");
        else
            $display("FAIL tb_cold: %0d failures", failures);
        $finish;
    end

endmodule
