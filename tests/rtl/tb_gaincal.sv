`timescale 1ns/1ps

module tb_gaincal;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        restart = 1'b0;
    logic        update = 1'b0;
    logic        acquire = 1'b0;
    logic        negative = 1'b0;
    logic [31:0] kp = 32'd1_000_000;
    logic [31:0] ki = 32'd50_000;
    logic [31:0] kp_loop;
    logic [31:0] ki_loop;
    logic [11:0] multiplier;
    logic [11:0] held;
    int          failures = 0;

    `include "check.svh"

    ctrl_gaincal dut (.clk(clk), .rst_n(rst_n), .restart(restart), .update(update), .acquire(acquire), .negative(negative),
                      .kp(kp), .ki(ki), .kp_loop(kp_loop), .ki_loop(ki_loop), .multiplier(multiplier));

    always #2 clk = ~clk;

    initial begin
        #5 rst_n = 1'b1;
        @(posedge clk);
        #0.1;
        check("gaincal_reset_unity", multiplier == 12'd256, $sformatf("multiplier %0d", multiplier));
        @(posedge clk);
        #0.1;
        check("gaincal_unity_gains", kp_loop == kp && ki_loop == ki, $sformatf("kp %0d ki %0d", kp_loop, ki_loop));

        // one sign held: every comparison agrees, so the multiplier climbs to its ceiling
        update = 1'b1;
        repeat (6000) @(posedge clk);
        #0.1;
        check("gaincal_ceiling", multiplier == 12'd2047, $sformatf("multiplier %0d", multiplier));
        check("gaincal_scaled_gains", kp_loop == (kp * 2047) >> 8 && ki_loop == (ki * 2047) >> 8,
              $sformatf("kp %0d ki %0d", kp_loop, ki_loop));

        // the acquisition gear takes the gains as computed
        acquire = 1'b1;
        #0.1;
        check("gaincal_acquire_bypass", kp_loop == kp && ki_loop == ki, $sformatf("kp %0d ki %0d", kp_loop, ki_loop));
        acquire = 1'b0;

        // update low holds the multiplier whatever the signs
        update = 1'b0;
        held = multiplier;
        repeat (64) begin
            @(negedge clk);
            negative = ~negative;
        end
        check("gaincal_hold", multiplier == held, $sformatf("multiplier %0d against %0d", multiplier, held));

        // eight of one sign then eight of the other disagree at the lag every cycle, down to the floor
        update = 1'b1;
        repeat (4000) begin
            repeat (8) @(negedge clk);
            negative = ~negative;
        end
        check("gaincal_floor", multiplier == 12'd32, $sformatf("multiplier %0d", multiplier));

        // a restart returns the multiplier to one and leaves it there while update is low
        update = 1'b0;
        @(negedge clk);
        restart = 1'b1;
        @(negedge clk);
        restart = 1'b0;
        check("gaincal_restart", multiplier == 12'd256, $sformatf("multiplier %0d", multiplier));
        update = 1'b1;

        // a product past 32 bits saturates
        kp = 32'hFFFF_FFFF;
        negative = 1'b0;
        repeat (20000) @(negedge clk);
        check("gaincal_saturates", kp_loop == 32'hFFFF_FFFF, $sformatf("kp %0h", kp_loop));

        if (failures == 0)
            $display("PASS tb_gaincal");
        else
            $display("FAIL tb_gaincal: %0d failures", failures);
        $finish;
    end

endmodule
