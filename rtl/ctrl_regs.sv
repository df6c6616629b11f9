module ctrl_regs #(
    parameter logic        INIT_ENABLE = 1'b1,
    parameter logic        INIT_HOLD   = 1'b0,
    parameter logic        INIT_PRESET = 1'b1,
    parameter logic [4:0]  INIT_N      = 5'd24,
    parameter logic [15:0] INIT_GAIN_P = 16'd141,
    parameter logic [7:0]  INIT_FINE   = 8'd128,
    parameter logic [6:0]  INIT_COARSE = 7'd64,
    parameter logic [2:0]  INIT_TRIM   = 3'd4,
    parameter logic [15:0] INIT_S      = 16'd890,
    parameter logic [15:0] INIT_KF     = 16'd1500,
    parameter logic [15:0] INIT_R      = 16'd160,
    parameter logic [15:0] INIT_GAIN_I = 16'd47,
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

    input  logic        lock,
    input  logic        lock_lost,
    input  logic        cal_fail,
    input  logic        out_of_range,
    input  logic [3:0]  state,
    input  logic [6:0]  coarse,
    input  logic [7:0]  fine,
    input  logic        write_s,
    input  logic        write_kf,
    input  logic        write_r,
    input  logic [15:0] norm_value,
    input  logic        write_trim,
    input  logic [2:0]  trim_value,

    output logic        enable,
    output logic        hold,
    output logic        relock,
    output logic        preset_start,
    output logic [4:0]  n,
    output logic [15:0] gain_p,
    output logic [7:0]  preset_fine,
    output logic [6:0]  preset_coarse,
    output logic [2:0]  trim,
    output logic [15:0] norm_s,
    output logic [15:0] norm_kf,
    output logic [15:0] norm_r,
    output logic [15:0] gain_i,
    output logic [7:0]  acq_length
);

    localparam logic [3:0] ADDR_CTRL    = 4'h0;
    localparam logic [3:0] ADDR_DIVN    = 4'h1;
    localparam logic [3:0] ADDR_GAIN_P  = 4'h2;
    localparam logic [3:0] ADDR_PRESET  = 4'h3;
    localparam logic [3:0] ADDR_TRIM    = 4'h4;
    localparam logic [3:0] ADDR_STATUS  = 4'h5;
    localparam logic [3:0] ADDR_CODE    = 4'h6;
    localparam logic [3:0] ADDR_NORM_S  = 4'h7;
    localparam logic [3:0] ADDR_NORM_KF = 4'h8;
    localparam logic [3:0] ADDR_NORM_R  = 4'h9;
    localparam logic [3:0] ADDR_GAIN_I  = 4'hA;
    localparam logic [3:0] ADDR_ACQ     = 4'hB;

    logic write;
    logic divn_valid;
    logic lock_lost_flag;
    logic error_flag;

    assign write = psel & penable & pwrite;
    assign divn_valid = (pwdata[4:0] >= 5'd20) && (pwdata[4:0] <= 5'd30);

    // writable registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= INIT_ENABLE;
            hold          <= INIT_HOLD;
            relock        <= 1'b0;
            preset_start  <= INIT_PRESET;
            n             <= INIT_N;
            gain_p        <= INIT_GAIN_P;
            preset_fine   <= INIT_FINE;
            preset_coarse <= INIT_COARSE;
            trim          <= INIT_TRIM;
            norm_s        <= INIT_S;
            norm_kf       <= INIT_KF;
            norm_r        <= INIT_R;
            gain_i        <= INIT_GAIN_I;
            acq_length    <= INIT_ACQ;
        end else begin
            relock <= 1'b0;
            if (write) begin
                case (paddr)
                    ADDR_CTRL: begin
                        enable       <= pwdata[0];
                        hold         <= pwdata[1];
                        relock       <= pwdata[2];
                        preset_start <= pwdata[3];
                    end
                    ADDR_DIVN:    if (divn_valid) n <= pwdata[4:0];
                    ADDR_GAIN_P:  gain_p <= pwdata;
                    ADDR_PRESET: begin
                        preset_fine   <= pwdata[7:0];
                        preset_coarse <= pwdata[14:8];
                    end
                    ADDR_TRIM:    trim <= pwdata[2:0];
                    ADDR_NORM_S:  norm_s <= pwdata;
                    ADDR_NORM_KF: norm_kf <= pwdata;
                    ADDR_NORM_R:  norm_r <= pwdata;
                    ADDR_GAIN_I:  gain_i <= pwdata;
                    ADDR_ACQ:     acq_length <= pwdata[7:0];
                    default: ;
                endcase
            end

            // results of calibration win over a bus write in the same cycle
            if (write_s)
                norm_s <= norm_value;
            if (write_kf)
                norm_kf <= norm_value;
            if (write_r)
                norm_r <= norm_value;
            if (write_trim)
                trim <= trim_value;
        end
    end

    // sticky flags, set wins over write-one-to-clear
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock_lost_flag <= 1'b0;
            error_flag     <= 1'b0;
        end else begin
            if (lock_lost)
                lock_lost_flag <= 1'b1;
            else if (write && paddr == ADDR_STATUS && pwdata[1])
                lock_lost_flag <= 1'b0;

            if (write && paddr == ADDR_DIVN && !divn_valid)
                error_flag <= 1'b1;
            else if (write && paddr == ADDR_STATUS && pwdata[3])
                error_flag <= 1'b0;
        end
    end

    // read data
    always_comb begin
        case (paddr)
            ADDR_CTRL:    prdata = {12'd0, preset_start, relock, hold, enable};
            ADDR_DIVN:    prdata = {11'd0, n};
            ADDR_GAIN_P:  prdata = gain_p;
            ADDR_PRESET:  prdata = {1'b0, preset_coarse, preset_fine};
            ADDR_TRIM:    prdata = {13'd0, trim};
            ADDR_STATUS:  prdata = {7'd0, out_of_range, state, error_flag, cal_fail, lock_lost_flag, lock};
            ADDR_CODE:    prdata = {1'b0, coarse, fine};
            ADDR_NORM_S:  prdata = norm_s;
            ADDR_NORM_KF: prdata = norm_kf;
            ADDR_NORM_R:  prdata = norm_r;
            ADDR_GAIN_I:  prdata = gain_i;
            ADDR_ACQ:     prdata = {8'd0, acq_length};
            default:      prdata = 16'd0;
        endcase
    end

endmodule
