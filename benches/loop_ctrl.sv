`timescale 1ps/1ps

// build for d_cosim from the repository root, adding -P loop_ctrl.NAME=value for each preset:
//   iverilog -g2012 -o loop_ctrl.vvp -s loop_ctrl benches/loop_ctrl.sv rtl/*.sv
//
// inputs   [0] clk  [1] rst_n  [8:2] tdc_laps  [9] tdc_sign  [10] tdc_done  [21:11] fcnt
// outputs  [0] dco_en  [7:1] coarse  [15:8] fine  [20:16] n  [21] tdc_cal  [22] tdc_clr
//          [25:23] tdc_trim  [26] fcnt_en  [27] fcnt_clr  [28] cal_fail  [29] lock  [30] tdc_first
//          [39:31] error_half, the signed error in half-laps of the conversion sampled at the last clk rise
//
// The d_cosim node lists run from the most significant bit. The Icarus shim of ngspice 45 reads only
// the low 32 bits of a port and hangs on a wider one, so the module given to d_cosim as its top must
// split outputs into ports of 32 bits or less.
module loop_ctrl #(
    parameter logic        INIT_ENABLE = 1'b1,
    parameter logic        INIT_HOLD   = 1'b0,
    parameter logic        INIT_PRESET = 1'b1,
    parameter logic [4:0]  INIT_N      = 5'd24,
    parameter logic [15:0] INIT_GAIN_P = 16'd150,
    parameter logic [7:0]  INIT_FINE   = 8'd128,
    parameter logic [6:0]  INIT_COARSE = 7'd64,
    parameter logic [6:0]  START_COARSE = 7'd64,
    parameter logic [2:0]  INIT_TRIM   = 3'd4,
    parameter logic [15:0] INIT_S      = 16'd890,
    parameter logic [15:0] INIT_KF     = 16'd1500,
    parameter logic [15:0] INIT_R      = 16'd160,
    parameter logic [15:0] INIT_GAIN_I = 16'd50,
    parameter logic [7:0]  INIT_ACQ    = 8'd64
) (
    input  logic [21:0] inputs,
    output logic [39:0] outputs
);

    logic        clk;
    logic        rst_n;
    logic [6:0]  tdc_laps;
    logic        tdc_sign;
    logic        tdc_done;
    logic [10:0] fcnt;

    logic        dco_en;
    logic [6:0]  coarse;
    logic [7:0]  fine;
    logic [4:0]  n;
    logic        tdc_cal;
    logic        tdc_first;
    logic        tdc_clr;
    logic [2:0]  tdc_trim;
    logic        fcnt_en;
    logic        fcnt_clr;
    logic        cal_fail;
    logic        lock;
    logic [15:0] prdata;

    logic signed [8:0] error_now;
    logic signed [8:0] error_half;

    assign {fcnt, tdc_done, tdc_sign, tdc_laps, rst_n, clk} = inputs;

    assign outputs = {error_half, tdc_first, lock, cal_fail, fcnt_clr, fcnt_en, tdc_trim, tdc_clr, tdc_cal,
                      n, fine, coarse, dco_en};

    ctrl #(
        .INIT_ENABLE (INIT_ENABLE),
        .INIT_HOLD   (INIT_HOLD),
        .INIT_PRESET (INIT_PRESET),
        .INIT_N      (INIT_N),
        .INIT_GAIN_P (INIT_GAIN_P),
        .INIT_FINE   (INIT_FINE),
        .INIT_COARSE (INIT_COARSE),
        .INIT_TRIM   (INIT_TRIM),
        .INIT_S      (INIT_S),
        .INIT_KF     (INIT_KF),
        .INIT_R      (INIT_R),
        .INIT_GAIN_I (INIT_GAIN_I),
        .INIT_ACQ    (INIT_ACQ)
`ifdef CTRL_START_COARSE
        , .START_COARSE (START_COARSE)
`endif
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .psel     (1'b0),
        .penable  (1'b0),
        .pwrite   (1'b0),
        .paddr    (4'd0),
        .pwdata   (16'd0),
        .prdata   (prdata),
        .tdc_laps (tdc_laps),
        .tdc_sign (tdc_sign),
        .tdc_done (tdc_done),
        .fcnt     (fcnt),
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

    ctrl_tdc_error tdc_error (
        .laps       (tdc_laps),
        .sign       (tdc_sign),
        .done       (tdc_done),
        .error_half (error_now)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            error_half <= '0;
        else
            error_half <= error_now;
    end

endmodule
