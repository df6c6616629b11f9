`timescale 1ps/1ps

// ctrl from a preset start, fed a fixed pseudo-random TDC sequence; every code register update is logged
// with the conversion driven for the same reference edge, for the model's filter to reproduce
module model_filter_tb;

    localparam int CYCLES = 160;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] prdata;
    logic [6:0]  tdc_laps = 7'd1;
    logic        tdc_sign = 1'b0;
    logic        tdc_done = 1'b1;
    logic        dco_en;
    logic [6:0]  coarse;
    logic [7:0]  fine;
    logic [4:0]  n;
    logic        tdc_cal, tdc_first, tdc_clr, fcnt_en, fcnt_clr, lock, cal_fail;
    logic [2:0]  tdc_trim;
    logic [15:0] random = 16'h1D2B;

    ctrl #(.INIT_PRESET(1'b1), .INIT_N(5'd24), .INIT_S(16'd1000), .INIT_KF(16'd1000), .INIT_FINE(8'd128),
           .INIT_COARSE(7'd64)) dut (
        .clk(clk), .rst_n(rst_n), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(4'd0), .pwdata(16'd0),
        .prdata(prdata), .tdc_laps(tdc_laps), .tdc_sign(tdc_sign), .tdc_done(tdc_done), .fcnt(11'd0),
        .dco_en(dco_en), .coarse(coarse), .fine(fine), .n(n), .tdc_cal(tdc_cal), .tdc_first(tdc_first), .tdc_clr(tdc_clr),
        .tdc_trim(tdc_trim), .fcnt_en(fcnt_en), .fcnt_clr(fcnt_clr), .lock(lock), .cal_fail(cal_fail));

    always #2000 clk = ~clk;

    // the conversion of the edges at one rise is held from the next fall
    always @(negedge clk) begin
        random   <= {random[14:0], random[15] ^ random[13] ^ random[12] ^ random[10]};
        tdc_laps <= 7'd1 + 7'(random[1:0] % 3);
        tdc_sign <= random[2];
        tdc_done <= 1'b1;
    end

    initial begin
        #10000 rst_n = 1'b1;
        repeat (CYCLES) begin
            @(posedge clk);
            #100 $display("cycle %0d %0d %0d %0d %0d", dco_en, coarse, fine, tdc_laps, tdc_sign);
        end
        $finish;
    end

endmodule
