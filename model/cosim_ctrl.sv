`timescale 1ns / 1ps

// ctrl with its plant-side ports packed into two vectors, so that the co-simulation touches two handles a cycle
module cosim_ctrl #(
    parameter logic [6:0] START_COARSE = 7'd64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    input  logic [19:0] plant,
    output logic [30:0] controls
);

    logic [6:0] coarse;
    logic [7:0] fine;
    logic [4:0] n;
    logic [2:0] tdc_trim;
    logic       dco_en, tdc_cal, tdc_first, tdc_clr, fcnt_en, fcnt_clr, lock, cal_fail;

    // held off at reset, so that the bench sets N and the start mode over the bus before the sequencer runs
    ctrl #(
        .INIT_ENABLE  (1'b0),
        .START_COARSE (START_COARSE)
    ) u_ctrl (
        .clk      (clk),
        .rst_n    (rst_n),
        .psel     (psel),
        .penable  (penable),
        .pwrite   (pwrite),
        .paddr    (paddr),
        .pwdata   (pwdata),
        .prdata   (prdata),
        .tdc_laps (plant[6:0]),
        .tdc_sign (plant[7]),
        .tdc_done (plant[8]),
        .fcnt     (plant[19:9]),
        .dco_en   (dco_en),
        .coarse   (coarse),
        .fine     (fine),
        .n        (n),
        .tdc_cal  (tdc_cal),
        .tdc_first (tdc_first),
        .tdc_clr  (tdc_clr),
        .tdc_trim (tdc_trim),
        .fcnt_en  (fcnt_en),
        .fcnt_clr (fcnt_clr),
        .lock     (lock),
        .cal_fail (cal_fail)
    );

    assign controls = {tdc_first, cal_fail, lock, fcnt_clr, fcnt_en, tdc_trim, tdc_clr, tdc_cal, n, fine, coarse, dco_en};

endmodule
