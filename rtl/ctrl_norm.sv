module ctrl_norm #(
    parameter logic [4:0]  INIT_N      = 5'd24,
    parameter logic [15:0] INIT_S      = 16'd890,
    parameter logic [15:0] INIT_KF     = 16'd1500,
    parameter logic [15:0] INIT_GAIN_P = 16'd141,
    parameter logic [15:0] INIT_GAIN_I = 16'd47
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [4:0]  n,
    input  logic [15:0] norm_s,
    input  logic [15:0] norm_kf,
    input  logic [15:0] gain_p,
    input  logic [15:0] gain_i,

    input  logic        request_s,
    input  logic [10:0] laps_sum,
    input  logic [13:0] cycles_sum,
    input  logic [7:0]  windows_sum,
    input  logic        request_kf,
    input  logic        request_r,
    input  logic [10:0] fine_counts,
    input  logic [10:0] band_counts,
    input  logic        band_span,
    input  logic [10:0] start_counts,

    output logic        write_s,
    output logic        write_kf,
    output logic        write_r,
    output logic        write_fine,
    output logic [8:0]  fine_excess,
    output logic [15:0] result,
    output logic        ready,
    output logic [20:0] scale,
    output logic [31:0] kp,
    output logic [31:0] ki,
    output logic [7:0]  kick
);

    localparam logic [47:0] F_REF_KHZ  = 48'd250000;
    localparam logic [47:0] KF_PER_COUNT_NUMERATOR   = 48'd15625;
    localparam logic [47:0] KF_PER_COUNT_DENOMINATOR = 48'd1536;
    localparam logic [47:0] KICK_TENTHS = 48'd29;

    // power-on gains, so that a preset start needs no arithmetic
    function automatic logic [20:0] scale_of(input logic [4:0] divide, input logic [15:0] laps,
                                             input logic [15:0] kf_khz);
        logic [63:0] denominator;
        logic [63:0] quotient;
        denominator = 64'd2 * laps * kf_khz;
        if (denominator == 64'd0)
            return '1;
        quotient = ((64'd250000 * divide) << 16) / denominator;
        return quotient >= 64'd2097152 ? '1 : quotient[20:0];
    endfunction

    function automatic logic [31:0] kp_of(input logic [20:0] value, input logic [15:0] gain);
        logic [63:0] product;
        product = (64'(value) * gain) >> 4;
        return product >= 64'h1_0000_0000 ? '1 : product[31:0];
    endfunction

    function automatic logic [31:0] ki_of(input logic [20:0] value, input logic [15:0] gain);
        logic [63:0] product;
        product = (64'(value) * gain) >> 8;
        return product[31:0];
    endfunction

    // half-laps of 2.9 dco periods, 2 x 2.9 x S / N, at most the 253 of an unfinished conversion
    function automatic logic [7:0] kick_of(input logic [4:0] divide, input logic [15:0] laps);
        logic [63:0] value;
        if (divide == 5'd0)
            return 8'd253;
        value = (64'(laps) * 29) / (64'd5 * divide);
        return value > 64'd253 ? 8'd253 : value[7:0];
    endfunction

    localparam logic [20:0] INIT_SCALE = scale_of(INIT_N, INIT_S, INIT_KF);
    localparam logic [7:0]  INIT_KICK  = kick_of(INIT_N, INIT_S);
    localparam logic [31:0] INIT_KP    = kp_of(INIT_SCALE, INIT_GAIN_P);
    localparam logic [31:0] INIT_KI    = ki_of(INIT_SCALE, INIT_GAIN_I);

    typedef enum logic [3:0] {
        IDLE,
        S_PRODUCT, S_QUOTIENT,
        KF_PRODUCT, KF_QUOTIENT,
        FINE_PRODUCT, FINE_QUOTIENT,
        R_PRODUCT, R_QUOTIENT,
        SCALE_DENOMINATOR, SCALE_NUMERATOR, SCALE_QUOTIENT, SCALE_KP, SCALE_KI, KICK_PRODUCT, KICK_QUOTIENT
    } step_t;

    step_t       step;
    logic        issued;
    logic        pending_s;
    logic        pending_kf;
    logic        pending_r;
    logic        pending_fine;

    logic [4:0]  n_used;
    logic [15:0] s_used;
    logic [15:0] kf_used;
    logic [15:0] gain_p_used;
    logic [15:0] gain_i_used;
    logic        stale;

    logic [47:0] denominator;
    logic [20:0] scale_next;
    logic [31:0] kp_next;
    logic [31:0] ki_next;

    logic        start;
    logic        divide;
    logic [5:0]  bits;
    logic [47:0] high;
    logic [47:0] low;
    logic [47:0] operand;
    logic        busy;
    logic [47:0] value;

    logic [10:0] laps_net;
    logic [10:0] fine_positive;
    logic [10:0] band_positive;
    logic [10:0] start_magnitude;
    logic [9:0]  fine_below;
    logic [9:0]  fine_above;

    ctrl_arith arith (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .divide  (divide),
        .bits    (bits),
        .high    (high),
        .low     (low),
        .operand (operand),
        .busy    (busy),
        .result  (value)
    );

    assign stale = (n != n_used) || (norm_s != s_used) || (norm_kf != kf_used)
                || (gain_p != gain_p_used) || (gain_i != gain_i_used);
    assign ready = (step == IDLE) && !stale && !pending_s && !pending_kf && !pending_r && !pending_fine
                && !request_s && !request_kf && !request_r;

    // the mean of laps - 1/2 is T_dco / step, and counts below zero are taken as zero
    assign laps_net      = (laps_sum > 11'd8) ? laps_sum - 11'd8 : 11'd0;
    assign fine_positive = fine_counts[10] ? 11'd0 : fine_counts;
    assign band_positive = band_counts[10] ? 11'd0 : band_counts;

    // fine start code between the counts at 32 and 224, from the count short of N M at 32
    assign start_magnitude = start_counts[10] ? 11'd0 - start_counts : start_counts;
    assign fine_below      = 10'd32 - 10'(value[8:0]);
    assign fine_above      = 10'd32 + 10'(value[8:0]);

    // operands of each step
    always_comb begin
        divide  = 1'b0;
        bits    = 6'd0;
        high    = '0;
        low     = '0;
        operand = '0;
        case (step)
            S_PRODUCT: begin
                bits    = 6'd11;
                low     = 48'(laps_net) << 37;
                operand = 48'(cycles_sum);
            end
            S_QUOTIENT: begin
                divide  = 1'b1;
                bits    = 6'd12;
                high    = value >> 12;
                low     = value << 36;
                operand = 48'(windows_sum) << 4;
            end
            KF_PRODUCT: begin
                bits    = 6'd11;
                low     = 48'(fine_positive) << 37;
                operand = KF_PER_COUNT_NUMERATOR;
            end
            KF_QUOTIENT: begin
                divide  = 1'b1;
                bits    = 6'd16;
                high    = value >> 16;
                low     = value << 32;
                operand = KF_PER_COUNT_DENOMINATOR;
            end
            FINE_PRODUCT: begin
                bits    = 6'd11;
                low     = 48'(start_magnitude) << 37;
                operand = 48'd192;
            end
            FINE_QUOTIENT: begin
                divide  = 1'b1;
                bits    = 6'd9;
                high    = value >> 9;
                low     = value << 39;
                operand = 48'(fine_positive);
            end
            R_PRODUCT: begin
                bits    = 6'd11;
                low     = 48'(band_positive) << 37;
                operand = band_span ? 48'd96 : 48'd192;
            end
            R_QUOTIENT: begin
                divide  = 1'b1;
                bits    = 6'd9;
                high    = value >> 9;
                low     = value << 39;
                operand = 48'(fine_positive);
            end
            SCALE_DENOMINATOR: begin
                bits    = 6'd16;
                low     = 48'(kf_used) << 32;
                operand = 48'(s_used);
            end
            SCALE_NUMERATOR: begin
                bits    = 6'd5;
                low     = 48'(n_used) << 43;
                operand = F_REF_KHZ;
            end
            SCALE_QUOTIENT: begin
                divide  = 1'b1;
                bits    = 6'd21;
                high    = value >> 5;
                low     = value << 43;
                operand = denominator;
            end
            SCALE_KP: begin
                bits    = 6'd16;
                low     = 48'(gain_p_used) << 32;
                operand = 48'(scale_next);
            end
            SCALE_KI: begin
                bits    = 6'd16;
                low     = 48'(gain_i_used) << 32;
                operand = 48'(scale_next);
            end
            KICK_PRODUCT: begin
                bits    = 6'd16;
                low     = 48'(s_used) << 32;
                operand = KICK_TENTHS;
            end
            KICK_QUOTIENT: begin
                divide  = 1'b1;
                bits    = 6'd9;
                high    = value >> 9;
                low     = value << 39;
                operand = (48'(n_used) << 2) + 48'(n_used);
            end
            default: ;
        endcase
    end

    assign start = (step != IDLE) && !issued;

    // job sequence, one arithmetic step at a time
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step        <= IDLE;
            issued      <= 1'b0;
            pending_s   <= 1'b0;
            pending_kf  <= 1'b0;
            pending_r   <= 1'b0;
            n_used      <= INIT_N;
            s_used      <= INIT_S;
            kf_used     <= INIT_KF;
            gain_p_used <= INIT_GAIN_P;
            gain_i_used <= INIT_GAIN_I;
            denominator <= '0;
            scale_next  <= '0;
            kp_next     <= '0;
            ki_next     <= '0;
            scale       <= INIT_SCALE;
            kp          <= INIT_KP;
            ki          <= INIT_KI;
            kick        <= INIT_KICK;
            write_s     <= 1'b0;
            write_kf    <= 1'b0;
            write_r     <= 1'b0;
            write_fine  <= 1'b0;
            pending_fine <= 1'b0;
            fine_excess <= '0;
            result      <= '0;
        end else begin
            write_s  <= 1'b0;
            write_kf <= 1'b0;
            write_r  <= 1'b0;
            write_fine <= 1'b0;
            if (request_s)
                pending_s <= 1'b1;
            if (request_kf)
                pending_kf <= 1'b1;
            if (request_r)
                pending_r <= 1'b1;

            if (step == IDLE) begin
                issued <= 1'b0;
                if (pending_s) begin
                    pending_s <= 1'b0;
                    step      <= S_PRODUCT;
                end else if (pending_kf) begin
                    pending_kf <= 1'b0;
                    step       <= KF_PRODUCT;
                end else if (pending_fine) begin
                    pending_fine <= 1'b0;
                    step         <= FINE_PRODUCT;
                end else if (pending_r) begin
                    pending_r <= 1'b0;
                    step      <= R_PRODUCT;
                end else if (stale) begin
                    n_used      <= n;
                    s_used      <= norm_s;
                    kf_used     <= norm_kf;
                    gain_p_used <= gain_p;
                    gain_i_used <= gain_i;
                    step        <= SCALE_DENOMINATOR;
                end
            end else if (!issued) begin
                issued <= 1'b1;
            end else if (!busy) begin
                issued <= 1'b0;
                case (step)
                    S_PRODUCT:   step <= S_QUOTIENT;
                    S_QUOTIENT: begin
                        result  <= value[15:0];
                        write_s <= 1'b1;
                        step    <= IDLE;
                    end
                    KF_PRODUCT:  step <= KF_QUOTIENT;
                    KF_QUOTIENT: begin
                        result       <= value[15:0];
                        write_kf     <= 1'b1;
                        pending_fine <= 1'b1;
                        step         <= IDLE;
                    end
                    FINE_PRODUCT: step <= FINE_QUOTIENT;
                    FINE_QUOTIENT: begin
                        // the LSBs by which the crossing lies past either end tell an unreachable target
                        if (start_counts[10]) begin
                            result      <= fine_below[9] ? 16'd0 : 16'(fine_below);
                            fine_excess <= fine_below[9] ? value[8:0] - 9'd32 : 9'd0;
                        end else begin
                            result      <= fine_above > 10'd255 ? 16'd255 : 16'(fine_above);
                            fine_excess <= fine_above > 10'd255 ? 9'(fine_above - 10'd255) : 9'd0;
                        end
                        write_fine <= 1'b1;
                        step       <= IDLE;
                    end
                    R_PRODUCT:   step <= R_QUOTIENT;
                    R_QUOTIENT: begin
                        result  <= value[15:0];
                        write_r <= 1'b1;
                        step    <= IDLE;
                    end
                    SCALE_DENOMINATOR: begin
                        denominator <= value << 1;
                        step        <= SCALE_NUMERATOR;
                    end
                    SCALE_NUMERATOR: step <= SCALE_QUOTIENT;
                    SCALE_QUOTIENT: begin
                        scale_next <= value[20:0];
                        step       <= SCALE_KP;
                    end
                    SCALE_KP: begin
                        kp_next <= (value >> 4) >= 48'h1_0000_0000 ? '1 : 32'(value >> 4);
                        step    <= SCALE_KI;
                    end
                    SCALE_KI: begin
                        ki_next <= 32'(value >> 8);
                        step    <= KICK_PRODUCT;
                    end
                    KICK_PRODUCT: step <= KICK_QUOTIENT;
                    KICK_QUOTIENT: begin
                        scale <= scale_next;
                        kp    <= kp_next;
                        ki    <= ki_next;
                        kick  <= value > 48'd253 ? 8'd253 : value[7:0];
                        step  <= IDLE;
                    end
                    default: step <= IDLE;
                endcase
            end
        end
    end

endmodule
