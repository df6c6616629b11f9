module ctrl #(
    parameter logic        INIT_ENABLE = 1'b1,
    parameter logic        INIT_HOLD   = 1'b0,
    parameter logic        INIT_PRESET = 1'b1,
    parameter logic [4:0]  INIT_N      = 5'd24,
    parameter logic [15:0] INIT_GAIN_P = 16'd299,
    parameter logic [7:0]  INIT_FINE   = 8'd128,
    parameter logic [5:0]  INIT_COARSE = 6'd32,
    parameter logic [2:0]  INIT_TRIM   = 3'd4,
    parameter logic [15:0] INIT_S      = 16'd890,
    parameter logic [15:0] INIT_KF     = 16'd1500,
    parameter logic [15:0] INIT_R      = 16'd160,
    parameter logic [15:0] INIT_GAIN_I = 16'd100,
    parameter logic [7:0]  INIT_ACQ    = 8'd64
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,

    input  logic [6:0]  tdc_laps,
    input  logic        tdc_sign,
    input  logic        tdc_done,
    input  logic [10:0] fcnt,

    output logic        dco_en,
    output logic [5:0]  coarse,
    output logic [7:0]  fine,
    output logic [4:0]  n,
    output logic        tdc_cal,
    output logic        tdc_clr,
    output logic [2:0]  tdc_trim,
    output logic        fcnt_en,
    output logic        fcnt_clr,
    output logic        lock,
    output logic        cal_fail
);

    logic        rst_sync_n;

    logic        enable;
    logic        hold;
    logic        relock;
    logic        preset_start;
    logic [15:0] gain_p;
    logic [15:0] gain_i;
    logic [7:0]  preset_fine;
    logic [5:0]  preset_coarse;
    logic [15:0] norm_s;
    logic [15:0] norm_kf;
    logic [15:0] norm_r;
    logic [7:0]  acq_length;

    logic [3:0]  state;
    logic        follow_preset;
    logic        tracking;
    logic        acquire;
    logic        lock_lost;

    logic [20:0] scale;
    logic        norm_ready;
    logic [31:0] kp;
    logic [31:0] ki;

    logic signed [8:0] error_half;
    logic [13:0] fine_value;
    logic [31:0] integral;
    logic [7:0]  sdm_code;

    ctrl_reset_sync reset_sync (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    ctrl_regs #(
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
    ) regs (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .lock          (lock),
        .lock_lost     (lock_lost),
        .cal_fail      (cal_fail),
        .state         (state),
        .coarse        (coarse),
        .fine          (fine),
        .enable        (enable),
        .hold          (hold),
        .relock        (relock),
        .preset_start  (preset_start),
        .n             (n),
        .gain_p        (gain_p),
        .preset_fine   (preset_fine),
        .preset_coarse (preset_coarse),
        .trim          (tdc_trim),
        .norm_s        (norm_s),
        .norm_kf       (norm_kf),
        .norm_r        (norm_r),
        .gain_i        (gain_i),
        .acq_length    (acq_length)
    );

    ctrl_seq seq (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .enable        (enable),
        .hold          (hold),
        .relock        (relock),
        .preset_start  (preset_start),
        .norm_ready    (norm_ready),
        .acq_length    (acq_length),
        .tdc_laps      (tdc_laps),
        .tdc_done      (tdc_done),
        .fine          (fine),
        .state         (state),
        .dco_en        (dco_en),
        .follow_preset (follow_preset),
        .tracking      (tracking),
        .acquire       (acquire),
        .lock          (lock),
        .lock_lost     (lock_lost)
    );

    ctrl_norm norm (
        .clk     (clk),
        .rst_n   (rst_sync_n),
        .n       (n),
        .norm_s  (norm_s),
        .norm_kf (norm_kf),
        .gain_p  (gain_p),
        .gain_i  (gain_i),
        .scale   (scale),
        .ready   (norm_ready),
        .kp      (kp),
        .ki      (ki)
    );

    // the tdc outputs change at ref fall, so this path to the code flops has half a period
    ctrl_tdc_error tdc_error (
        .laps       (tdc_laps),
        .sign       (tdc_sign),
        .done       (tdc_done),
        .error_half (error_half)
    );

    ctrl_pi pi (
        .clk        (clk),
        .rst_n      (rst_sync_n),
        .run        (tracking),
        .load       (follow_preset),
        .acquire    (acquire),
        .load_code  (preset_fine),
        .kp         (kp),
        .ki         (ki),
        .error_half (error_half),
        .value      (fine_value),
        .integral   (integral)
    );

    ctrl_sdm sdm (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .step  (tracking),
        .value (fine_value),
        .code  (sdm_code)
    );

    // dco codes
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            coarse <= INIT_COARSE;
            fine   <= INIT_FINE;
        end else if (follow_preset) begin
            coarse <= preset_coarse;
            fine   <= preset_fine;
        end else if (tracking) begin
            fine   <= sdm_code;
        end
    end

    // calibration, band search and the frequency counter are not built yet
    assign tdc_cal  = 1'b0;
    assign tdc_clr  = 1'b0;
    assign fcnt_en  = 1'b0;
    // the idle counter is held cleared, because its count nodes are otherwise held only by charge
    assign fcnt_clr = 1'b1;
    assign cal_fail = 1'b0;

endmodule
