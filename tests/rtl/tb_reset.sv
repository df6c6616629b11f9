`timescale 1ns/1ps

module tb_reset;

    // reset is asserted in each sequencer state (0 to 8) at two points of the clock cycle, and once at power-up
    localparam int STATES = 9;
    localparam int CASES = 2 * STATES + 1;
    localparam int RESET_CYCLES = 3;
    localparam int RUN_AFTER = 300;
    localparam int REACH_LIMIT = 3000;
    localparam realtime SETTLE = 0.05;

    // power-on value of every register address, with INIT_PRESET 0 and the other parameters at their defaults
    function automatic logic [15:0] register_at(input int address);
        case (address)
            0: return 16'h0001;
            1: return 16'd24;
            2: return 16'd141;
            3: return 16'h4080;
            4: return 16'd4;
            6: return 16'h6280;
            7: return 16'd890;
            8: return 16'd1500;
            9: return 16'd160;
            10: return 16'd47;
            11: return 16'd64;
            default: return 16'd0;
        endcase
    endfunction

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
        int          wrong = 0;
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

        // every output at its reset value, and every register address read, while reset is held
        task automatic reset_values;
            logic [3:0] address;
            if ({dco_en, coarse, fine, n, tdc_cal, tdc_first, tdc_clr, tdc_trim, fcnt_en, fcnt_clr, lock, cal_fail}
                !== {1'b0, 7'd98, 8'd128, 5'd24, 1'b0, 1'b0, 1'b0, 3'd0, 1'b0, 1'b1, 1'b0, 1'b0}) begin
                $display("reset value wrong in case %0d at %0t: dco_en %b coarse %b fine %b n %b cal %b first %b clr %b trim %b fcnt %b%b lock %b cal_fail %b",
                         i, $time, dco_en, coarse, fine, n, tdc_cal, tdc_first, tdc_clr, tdc_trim, fcnt_en, fcnt_clr,
                         lock, cal_fail);
                wrong++;
            end
            address = paddr;
            for (int k = 0; k < 16; k++) begin
                paddr = 4'(k);
                #1ps;
                if (prdata !== register_at(k)) begin
                    $display("reset value wrong in case %0d at %0t: address %0d reads %h", i, $time, k, prdata);
                    wrong++;
                end
            end
            paddr = address;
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
            end else begin
                repeat (2) @(negedge clk);
                rst_n = 1'b1;

                // reach the target state, hold from lock and IDLE from fine lock
                if (TARGET == 6 || TARGET == 0) begin
                    for (int k = 0; k < REACH_LIMIT && (TARGET == 6 ? lock !== 1'b1 : dut.state !== 4'd5); k++)
                        @(posedge clk);
                    write(4'h0, TARGET == 6 ? 16'b0011 : 16'b0000);
                end
                for (int k = 0; k < REACH_LIMIT && dut.state !== 4'(TARGET); k++)
                    @(posedge clk);
                reached = dut.state === 4'(TARGET);

                // a few cycles into the state, then reset at the given point of the cycle
                repeat (3) @(posedge clk);
                #(SKEW) rst_n = 1'b0;
            end

            // the reset is asynchronous, so the outputs must be at their reset values at once
            #(SETTLE);
            checking = 1'b1;
            reset_values();
            repeat (RESET_CYCLES) @(posedge clk);
            reset_values();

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
                $display("case power_up unknown %0d wrong %0d samples %0d reached 1", unknown, wrong, samples);
            else
                $display("case state%0d_skew%0d unknown %0d wrong %0d samples %0d reached %0d", TARGET, i % 2,
                         unknown, wrong, samples, reached);
            finished++;
        end
    end

    // every case ends within its own bounded waits, so this limit is only a guard against a hang
    initial begin
        for (int k = 0; k < 4 * (REACH_LIMIT + RUN_AFTER + 100) && finished != CASES; k++)
            @(posedge clk);
        $display("cases %0d finished %0d", CASES, finished);
        $finish;
    end

endmodule
