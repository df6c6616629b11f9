module ctrl #(
    parameter logic        INIT_ENABLE  = 1'b1,
    parameter logic        INIT_HOLD    = 1'b0,
    parameter logic        INIT_PRESET  = 1'b1,
    parameter logic [4:0]  INIT_N       = 5'd24,
    parameter logic [15:0] INIT_GAIN_P  = 16'd141,
    parameter logic [7:0]  INIT_FINE    = 8'd128,
    parameter logic [6:0]  INIT_COARSE  = 7'd64,
    parameter logic [2:0]  INIT_TRIM    = 3'd4,
    parameter logic [15:0] INIT_S       = 16'd890,
    parameter logic [15:0] INIT_KF      = 16'd1500,
    parameter logic [15:0] INIT_R       = 16'd160,
    parameter logic [15:0] INIT_GAIN_I  = 16'd47,
    parameter logic [7:0]  INIT_ACQ     = 8'd64,
    parameter logic [6:0]  START_COARSE = 7'd98,
    parameter logic [4:0]  TRIM_RATIO   = 5'd20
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
    output logic [6:0]  coarse,
    output logic [7:0]  fine,
    output logic [4:0]  n,
    output logic        tdc_cal,
    output logic        tdc_first,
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
    logic [6:0]  preset_coarse;
    logic [2:0]  trim;
    logic [15:0] norm_s;
    logic [15:0] norm_kf;
    logic [15:0] norm_r;
    logic [7:0]  acq_length;

    logic [6:0]  laps;
    logic        done;

    logic [3:0]  state;
    logic        lock_lost;
    logic        out_of_range;
    logic        run;
    logic        load;
    logic [7:0]  load_code;
    logic signed [9:0] offset;
    logic        gear_next;
    logic        acquire_next;
    logic        acquire;

    logic        request_s;
    logic [10:0] laps_sum;
    logic [13:0] cycles_sum;
    logic [7:0]  windows_sum;
    logic        request_kf;
    logic        request_r;
    logic [10:0] fine_counts;
    logic [10:0] band_counts;
    logic        band_span;
    logic [10:0] start_counts;
    logic        norm_write_fine;
    logic [8:0]  norm_fine_excess;
    logic        write_trim;
    logic [2:0]  trim_value;
    logic        seq_write_r;
    logic [15:0] seq_r_value;

    logic        norm_write_s;
    logic        norm_write_kf;
    logic        norm_write_r;
    logic [15:0] norm_result;
    logic        norm_ready;
    logic [20:0] scale;
    logic [31:0] kp;
    logic [31:0] ki;
    logic [31:0] kp_loop;
    logic [31:0] ki_loop;

    logic signed [8:0] error_now;
    logic signed [8:0] error_half;
    logic        negative;
    logic [7:0]  magnitude;
    logic [7:0]  magnitude_kick;
    logic [7:0]  kick;
    logic [13:0] fine_value;
    logic [31:0] integral;
    logic        near_bottom;
    logic        near_top;
    logic [7:0]  sdm_code;

    ctrl_reset_sync reset_sync (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // the tdc holds its result from ref fall, so it is taken here on the rise and used a cycle later
    ctrl_tdc_error tdc_error (
        .laps       (tdc_laps),
        .sign       (tdc_sign),
        .done       (tdc_done),
        .error_half (error_now)
    );

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            laps       <= 7'd1;
            done       <= 1'b0;
            error_half <= -9'sd253;
            negative   <= 1'b1;
            magnitude  <= 8'd253;
            magnitude_kick <= 8'd253;
        end else begin
            laps       <= tdc_laps;
            done       <= tdc_done;
            error_half <= error_now;
            negative   <= error_now[8];
            magnitude  <= !tdc_done ? 8'd253 : (tdc_laps == 7'd0) ? 8'd1 : {tdc_laps - 7'd1, 1'b1};
            magnitude_kick <= !tdc_done ? kick : (tdc_laps == 7'd0) ? 8'd1 : {tdc_laps - 7'd1, 1'b1};
        end
    end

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
        .out_of_range  (out_of_range),
        .state         (state),
        .coarse        (coarse),
        .fine          (fine),
        .write_s       (norm_write_s),
        .write_kf      (norm_write_kf),
        .write_r       (norm_write_r || seq_write_r),
        .norm_value    (seq_write_r ? seq_r_value : norm_result),
        .write_trim    (write_trim),
        .trim_value    (trim_value),
        .enable        (enable),
        .hold          (hold),
        .relock        (relock),
        .preset_start  (preset_start),
        .n             (n),
        .gain_p        (gain_p),
        .preset_fine   (preset_fine),
        .preset_coarse (preset_coarse),
        .trim          (trim),
        .norm_s        (norm_s),
        .norm_kf       (norm_kf),
        .norm_r        (norm_r),
        .gain_i        (gain_i),
        .acq_length    (acq_length)
    );

    ctrl_seq #(
        .START_COARSE (START_COARSE),
        .TRIM_RATIO   (TRIM_RATIO)
    ) seq (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .enable        (enable),
        .hold          (hold),
        .relock        (relock),
        .preset_start  (preset_start),
        .n             (n),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .trim          (trim),
        .norm_r        (norm_r),
        .acq_length    (acq_length),
        .laps          (laps),
        .done          (done),
        .negative      (negative),
        .fcnt          (fcnt),
        .norm_ready    (norm_ready),
        .norm_write_s  (norm_write_s),
        .norm_write_fine (norm_write_fine),
        .norm_fine_excess (norm_fine_excess),
        .norm_write_r  (norm_write_r),
        .norm_result   (norm_result),
        .integral      (integral),
        .near_bottom   (near_bottom),
        .near_top      (near_top),
        .sdm_code      (sdm_code),
        .state         (state),
        .dco_en        (dco_en),
        .coarse        (coarse),
        .fine          (fine),
        .tdc_cal       (tdc_cal),
        .tdc_first     (tdc_first),
        .tdc_clr       (tdc_clr),
        .tdc_trim      (tdc_trim),
        .fcnt_en       (fcnt_en),
        .fcnt_clr      (fcnt_clr),
        .lock          (lock),
        .lock_lost     (lock_lost),
        .cal_fail      (cal_fail),
        .out_of_range  (out_of_range),
        .run           (run),
        .load          (load),
        .load_code     (load_code),
        .offset        (offset),
        .gear_next     (gear_next),
        .request_s     (request_s),
        .laps_sum      (laps_sum),
        .cycles_sum    (cycles_sum),
        .windows_sum   (windows_sum),
        .request_kf    (request_kf),
        .request_r     (request_r),
        .fine_counts   (fine_counts),
        .band_counts   (band_counts),
        .band_span     (band_span),
        .start_counts  (start_counts),
        .write_trim    (write_trim),
        .trim_value    (trim_value),
        .write_r       (seq_write_r),
        .r_value       (seq_r_value)
    );

    ctrl_norm #(
        .INIT_N      (INIT_N),
        .INIT_S      (INIT_S),
        .INIT_KF     (INIT_KF),
        .INIT_GAIN_P (INIT_GAIN_P),
        .INIT_GAIN_I (INIT_GAIN_I)
    ) norm (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .n           (n),
        .norm_s      (norm_s),
        .norm_kf     (norm_kf),
        .gain_p      (gain_p),
        .gain_i      (gain_i),
        .request_s   (request_s),
        .laps_sum    (laps_sum),
        .cycles_sum  (cycles_sum),
        .windows_sum (windows_sum),
        .request_kf  (request_kf),
        .request_r   (request_r),
        .fine_counts (fine_counts),
        .band_counts (band_counts),
        .band_span   (band_span),
        .start_counts (start_counts),
        .write_s     (norm_write_s),
        .write_kf    (norm_write_kf),
        .write_r     (norm_write_r),
        .write_fine  (norm_write_fine),
        .fine_excess (norm_fine_excess),
        .result      (norm_result),
        .ready       (norm_ready),
        .scale       (scale),
        .kp          (kp),
        .ki          (ki),
        .kick        (kick)
    );

    // gear of the conversion registered next, and of the one registered now
    assign acquire_next = gear_next && tdc_done;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            acquire <= 1'b0;
        else
            acquire <= acquire_next;
    end

    // gain calibration in lock from the tdc signs, restarted with every new start of the integrator, because the
    // multiplier learnt at one N, band or S does not hold for the gains computed for the next
    ctrl_gaincal gaincal (
        .clk        (clk),
        .rst_n      (rst_sync_n),
        .restart    (load),
        .update     (run && lock && !acquire),
        .acquire    (acquire_next),
        .negative   (negative),
        .kp         (kp),
        .ki         (ki),
        .kp_loop    (kp_loop),
        .ki_loop    (ki_loop),
        .multiplier ()
    );

    ctrl_pi pi (
        .clk        (clk),
        .rst_n      (rst_sync_n),
        .run        (run),
        .load       (load),
        .acquire_next (acquire_next),
        .load_code  (load_code),
        .offset     (offset),
        .kp         (kp_loop),
        .ki         (ki_loop),
        .negative   (negative),
        .magnitude  (magnitude),
        .magnitude_kick (magnitude_kick),
        .value      (fine_value),
        .integral   (integral),
        .near_bottom (near_bottom),
        .near_top    (near_top)
    );

    ctrl_sdm sdm (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .step  (run),
        .value (fine_value),
        .code  (sdm_code)
    );

endmodule
