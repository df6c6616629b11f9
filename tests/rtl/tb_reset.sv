`timescale 1ns/1ps

module tb_reset;

    // reset is asserted in each sequencer state (0 to 8) at two points of the clock cycle, and once at power-up
    localparam int STATES = 9;
    localparam int CASES = 2 * STATES + 1;
    localparam int KNOWN_AFTER = 1;
    localparam int RESET_CYCLES = 3;
    localparam int RUN_AFTER = 300;
    localparam int REACH_LIMIT = 3000;

    logic clk = 1'b0;
    int   finished = 0;
    bit   inject = 1'b0;

    always #2 clk = ~clk;

    initial inject = $test$plusargs("inject");

    for (genvar i = 0; i < CASES; i++) begin : run
        localparam int TARGET = i / 2;
        localparam bit POWER_UP = i == CASES - 1;
        localparam real SKEW = (i % 2 == 0) ? 0.1 : 2.7;

        logic        rst_n = POWER_UP ? 1'bx : 1'b0;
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
        bit          checking = 1'b0;
        bit          reached = POWER_UP;
        int          unknown = 0;
        int          samples = 0;

        ctrl #(.INIT_PRESET(1'b0)) dut (
            .clk(clk), .rst_n(rst_n),
            .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata), .prdata(prdata),
            .tdc_laps(tdc_laps), .tdc_sign(tdc_sign), .tdc_done(tdc_done), .fcnt(fcnt),
            .dco_en(dco_en), .coarse(coarse), .fine(fine), .n(n),
            .tdc_cal(tdc_cal), .tdc_first(tdc_first), .tdc_clr(tdc_clr), .tdc_trim(tdc_trim),
            .fcnt_en(fcnt_en), .fcnt_clr(fcnt_clr), .lock(lock), .cal_fail(cal_fail)
        );

        // the failed state needs a tdc that never finishes, and the range state a dco that stops short of 6 GHz,
        // with T1 raised so that one slow edge passes at its start code
        plant #(.DONE_LOW(TARGET == 7), .RANGE(TARGET == 8 ? 2.3 : 5.38), .T1_PS(TARGET == 8 ? 130.0 : 90.0),
                .STEP_PS(TARGET == 8 ? 5.4 : 3.8)) dco (
            .clk(clk), .dco_en(dco_en), .coarse(coarse), .fine(fine), .n(n),
            .tdc_cal(tdc_cal), .tdc_first(tdc_first), .tdc_clr(tdc_clr), .tdc_trim(tdc_trim), .fcnt_en(fcnt_en), .fcnt_clr(fcnt_clr),
            .tdc_laps(tdc_laps), .tdc_sign(tdc_sign), .tdc_done(tdc_done), .fcnt(fcnt)
        );

        task automatic write(input logic [3:0] address, input logic [15:0] data);
            @(negedge clk);
            psel = 1'b1;
            pwrite = 1'b1;
            paddr = address;
            pwdata = data;
            @(negedge clk);
            penable = 1'b1;
            @(negedge clk);
            psel = 1'b0;
            penable = 1'b0;
            pwrite = 1'b0;
            paddr = 4'h5;
        endtask

        // both clock edges, every output
        always @(clk) begin
            if (checking) begin
                samples++;
                if (^{prdata, dco_en, coarse, fine, n, tdc_cal, tdc_first, tdc_clr, tdc_trim, fcnt_en, fcnt_clr, lock,
                      cal_fail} === 1'bx) begin
                    if (unknown < 3)
                        $display("unknown output in case %0d at %0t: prdata %h dco_en %b coarse %b fine %b n %b",
                                 i, $time, prdata, dco_en, coarse, fine, n);
                    unknown++;
                end
            end
        end

        initial begin
            if (POWER_UP) begin
                #0.5 rst_n = 1'b0;
                repeat (KNOWN_AFTER) @(posedge clk);
                checking = 1'b1;
                repeat (RESET_CYCLES) @(posedge clk);
            end else begin
                repeat (2) @(negedge clk);
                rst_n = 1'b1;

                // reach the target state
                if (TARGET == 6) begin
                    wait (lock === 1'b1);
                    write(4'h0, 16'b0011);
                end else if (TARGET == 0) begin
                    wait (dut.state === 4'd5);
                    write(4'h0, 16'b0000);
                end
                for (int k = 0; k < REACH_LIMIT && dut.state !== 4'(TARGET); k++)
                    @(posedge clk);
                reached = dut.state === 4'(TARGET);

                // a few cycles into the state, then reset at the given point of the cycle
                repeat (3) @(posedge clk);
                #(SKEW) rst_n = 1'b0;
                repeat (KNOWN_AFTER) @(posedge clk);
                checking = 1'b1;
                repeat (RESET_CYCLES) @(posedge clk);
            end

            #(SKEW) rst_n = 1'b1;
            // +inject forces one unknown code for a cycle, to show that the check sees it
            for (int k = 0; k < RUN_AFTER; k++) begin
                @(posedge clk);
                if (inject && i == 0 && k == 10)
                    force fine = 8'bx;
                if (k == 11)
                    release fine;
            end
            checking = 1'b0;
            if (POWER_UP)
                $display("case power_up unknown %0d samples %0d reached 1", unknown, samples);
            else
                $display("case state%0d_skew%0d unknown %0d samples %0d reached %0d", TARGET, i % 2, unknown,
                         samples, reached);
            finished++;
        end
    end

    initial begin
        wait (finished == CASES);
        $display("cases %0d known_after_cycles %0d", CASES, KNOWN_AFTER);
        $finish;
    end

endmodule
