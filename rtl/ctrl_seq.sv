module ctrl_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       hold,
    input  logic       relock,
    input  logic       preset_start,
    input  logic       norm_ready,
    input  logic [7:0] acq_length,
    input  logic [6:0] tdc_laps,
    input  logic       tdc_done,
    input  logic [7:0] fine,
    output logic [3:0] state,
    output logic       dco_en,
    output logic       follow_preset,
    output logic       tracking,
    output logic       acquire,
    output logic       lock,
    output logic       lock_lost
);

    localparam logic [3:0] IDLE  = 4'd0;
    localparam logic [3:0] START = 4'd1;
    localparam logic [3:0] PARK  = 4'd2;
    localparam logic [3:0] FINE  = 4'd3;
    localparam logic [3:0] HOLD  = 4'd4;

    localparam logic [2:0] START_CYCLES = 3'd4;
    localparam logic [5:0] LOCK_CYCLES  = 6'd32;
    localparam logic [2:0] LOSS_CYCLES  = 3'd4;
    localparam logic [6:0] LOCK_LAPS    = 7'd2;
    localparam logic [6:0] LOSS_LAPS    = 7'd16;

    logic [3:0] next_state;
    logic [2:0] start_count;
    logic [7:0] acq_count;
    logic [5:0] lock_count;
    logic [2:0] loss_count;
    logic       near;
    logic       far;
    logic       fine_at_end;
    logic       restart;
    logic       stay_fine;

    assign near        = tdc_done && (tdc_laps <= LOCK_LAPS);
    assign far         = !tdc_done || (tdc_laps > LOSS_LAPS);
    assign fine_at_end = (fine == 8'd0) || (fine == 8'hFF);

    // loss of lock is armed by lock
    assign lock_lost = (state == FINE) && lock
                     && ((far && loss_count == LOSS_CYCLES - 3'd1) || fine_at_end);

    assign restart = relock || lock_lost;

    always_comb begin
        next_state = state;
        case (state)
            IDLE:  next_state = START;
            START: if (start_count == START_CYCLES - 3'd1 && norm_ready)
                       next_state = !preset_start ? PARK : (hold ? HOLD : FINE);
            PARK:  if (preset_start) next_state = FINE;
            FINE:  if (hold) next_state = HOLD;
            HOLD:  if (!hold) next_state = FINE;
            default: next_state = IDLE;
        endcase
        if (!enable)
            next_state = IDLE;
        else if (restart)
            next_state = START;
    end

    assign stay_fine     = (state == FINE) && (next_state == FINE);
    assign follow_preset = (state == IDLE) || (state == START) || (state == PARK);
    assign tracking      = (state == FINE);
    assign acquire       = (state == FINE) && (acq_count != 8'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            dco_en <= 1'b0;
        end else begin
            state  <= next_state;
            dco_en <= (next_state != IDLE);
        end
    end

    // start wait
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_count <= '0;
        else if (next_state != START || state != START || restart)
            start_count <= '0;
        else if (start_count != START_CYCLES - 3'd1)
            start_count <= start_count + 3'd1;
    end

    // acquisition gear
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            acq_count <= '0;
        else if (next_state == FINE && state != FINE)
            acq_count <= acq_length;
        else if (state == FINE && acq_count != 8'd0)
            acq_count <= acq_count - 8'd1;
    end

    // lock and loss-of-lock detectors, off outside fine lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock_count <= '0;
            loss_count <= '0;
            lock       <= 1'b0;
        end else if (!stay_fine) begin
            lock_count <= '0;
            loss_count <= '0;
            lock       <= 1'b0;
        end else begin
            if (!near)
                lock_count <= '0;
            else if (lock_count != LOCK_CYCLES)
                lock_count <= lock_count + 6'd1;
            if (near && lock_count == LOCK_CYCLES - 6'd1)
                lock <= 1'b1;

            if (!far)
                loss_count <= '0;
            else if (loss_count != LOSS_CYCLES - 3'd1)
                loss_count <= loss_count + 3'd1;
        end
    end

endmodule
