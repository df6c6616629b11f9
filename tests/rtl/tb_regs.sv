`timescale 1ns/1ps

module tb_regs;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [3:0]  paddr = 4'd0;
    logic [15:0] pwdata = 16'd0;
    logic [15:0] prdata;
    logic [15:0] value;
    logic [6:0]  coarse;
    logic [7:0]  fine;
    logic [4:0]  n;
    logic [2:0]  tdc_trim;
    logic        dco_en, tdc_cal, tdc_first, tdc_clr, fcnt_en, fcnt_clr, lock, cal_fail;
    int          failures = 0;

    ctrl #(.INIT_ENABLE(1'b0)) dut (
        .clk(clk), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata),
        .tdc_laps(7'd1), .tdc_sign(1'b1), .tdc_done(1'b1), .fcnt(11'd0),
        .dco_en(dco_en), .coarse(coarse), .fine(fine), .n(n),
        .tdc_cal(tdc_cal), .tdc_first(tdc_first), .tdc_clr(tdc_clr), .tdc_trim(tdc_trim),
        .fcnt_en(fcnt_en), .fcnt_clr(fcnt_clr), .lock(lock), .cal_fail(cal_fail)
    );

    always #2 clk = ~clk;

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
        @(negedge clk);
        penable = 1'b1;
        @(negedge clk);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        @(negedge clk);
        paddr = address;
        #1 data = prdata;
    endtask

    `include "check.svh"

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        write_register(4'h1, 16'd27);
        read_register(4'h1, value);
        check("divn_accepts_27", value == 16'd27 && n == 5'd27, $sformatf("DIVN %0d, n %0d", value, n));
        read_register(4'h5, value);
        check("err_clear_after_valid_n", value[3] == 1'b0, $sformatf("STATUS %h", value));

        write_register(4'h1, 16'd31);
        read_register(4'h1, value);
        check("divn_refuses_31", value == 16'd27 && n == 5'd27, $sformatf("DIVN %0d, n %0d", value, n));
        read_register(4'h5, value);
        check("err_set_by_31", value[3] == 1'b1, $sformatf("STATUS %h", value));

        write_register(4'h1, 16'd19);
        read_register(4'h1, value);
        check("divn_refuses_19", value == 16'd27, $sformatf("DIVN %0d", value));

        write_register(4'h5, 16'h0008);
        read_register(4'h5, value);
        check("err_write_one_clears", value[3] == 1'b0, $sformatf("STATUS %h", value));

        write_register(4'h3, 16'h2A5C);
        read_register(4'h3, value);
        check("preset_readback", value == 16'h2A5C, $sformatf("PRESET %h", value));
        check("idle_codes_follow_preset", coarse == 7'h2A && fine == 8'h5C && !dco_en,
              $sformatf("coarse %0d fine %0d dco_en %b", coarse, fine, dco_en));

        write_register(4'h0, 16'h0005);
        read_register(4'h0, value);
        check("relock_self_clears", value == 16'h0001, $sformatf("CTRL %h", value));

        if (failures == 0)
            $display("PASS tb_regs");
        else
            $display("FAIL tb_regs: %0d failures", failures);
        $finish;
    end

endmodule
