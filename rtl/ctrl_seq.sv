module ctrl_seq #(
    parameter logic [6:0] START_COARSE = 7'd98,
    parameter logic [4:0] TRIM_RATIO   = 5'd20,
    parameter logic       TRIM_RAISES_STEP = 1'b1
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        enable,
    input  logic        hold,
    input  logic        relock,
    input  logic        preset_start,
    input  logic [4:0]  n,
    input  logic [6:0]  preset_coarse,
    input  logic [7:0]  preset_fine,
    input  logic [2:0]  trim,
    input  logic [15:0] norm_r,
    input  logic [7:0]  acq_length,

    input  logic [6:0]  laps,
    input  logic        done,
    input  logic        negative,
    input  logic [10:0] fcnt,

    input  logic        norm_ready,
    input  logic        norm_write_s,
    input  logic        norm_write_fine,
    input  logic [8:0]  norm_fine_excess,
    input  logic        norm_write_r,
    input  logic [15:0] norm_result,

    input  logic [31:0] integral,
    input  logic        near_bottom,
    input  logic        near_top,
    input  logic [7:0]  sdm_code,

    output logic [3:0]  state,
    output logic        dco_en,
    output logic [6:0]  coarse,
    output logic [7:0]  fine,
    output logic        tdc_cal,
    output logic        tdc_first,
    output logic        tdc_clr,
    output logic [2:0]  tdc_trim,
    output logic        fcnt_en,
    output logic        fcnt_clr,
    output logic        lock,
    output logic        lock_lost,
    output logic        cal_fail,
    output logic        out_of_range,

    output logic        run,
    output logic        load,
    output logic [7:0]  load_code,
    output logic signed [9:0] offset,
    output logic        gear_next,

    output logic        request_s,
    output logic [10:0] laps_sum,
    output logic [13:0] cycles_sum,
    output logic [7:0]  windows_sum,
    output logic        request_kf,
    output logic        request_r,
    output logic [10:0] fine_counts,
    output logic [10:0] band_counts,
    output logic        band_span,
    output logic [10:0] start_counts,

    output logic        write_trim,
    output logic [2:0]  trim_value,
    output logic        write_r,
    output logic [15:0] r_value
);

    localparam logic [3:0] IDLE  = 4'd0;
    localparam logic [3:0] START = 4'd1;
    localparam logic [3:0] CAL   = 4'd2;
    localparam logic [3:0] BAND  = 4'd3;
    localparam logic [3:0] GAIN  = 4'd4;
    localparam logic [3:0] FINE  = 4'd5;
    localparam logic [3:0] HOLD  = 4'd6;
    localparam logic [3:0] FAIL  = 4'd7;
    localparam logic [3:0] RANGE = 4'd8;

    localparam logic [1:0] ARM   = 2'd0;
    localparam logic [1:0] COUNT = 2'd1;
    localparam logic [1:0] READ  = 2'd2;
    localparam logic [1:0] WAIT  = 2'd3;

    localparam logic [7:0]  START_CYCLES  = 8'd8;
    localparam logic [7:0]  PRESET_CYCLES = 8'd4;
    localparam logic [7:0]  CAL_LIMIT     = 8'd8;
    localparam logic [7:0]  BAND_WINDOW   = 8'd16;
    localparam logic [7:0]  GAIN_WINDOW   = 8'd128;
    localparam logic [15:0] S_MIN         = 16'd470;
    localparam logic [15:0] S_MAX         = 16'd2350;
    localparam logic [10:0] RATIO_MIN_16  = 11'd320;
    localparam logic [10:0] RATIO_MAX_16  = 11'd432;
    localparam logic [4:0]  FIRST_CATCHES = 5'd4;
    localparam logic [4:0]  S_CONVERSIONS = 5'd20;
    localparam logic [7:0]  FINE_MID      = 8'd128;
    localparam logic [7:0]  FINE_LOW      = 8'd32;
    localparam logic [7:0]  FINE_HIGH     = 8'd224;
    localparam logic [7:0]  MOVE_DOWN_BELOW = 8'd24;
    localparam logic [7:0]  MOVE_UP_ABOVE   = 8'd231;
    localparam logic [6:0]  COARSE_TOP    = 7'd127;
    localparam logic [5:0]  LOCK_CYCLES   = 6'd32;
    localparam logic [2:0]  LOSS_CYCLES   = 3'd4;
    localparam logic [6:0]  LOCK_LAPS     = 7'd2;
    localparam logic [6:0]  LOSS_LAPS     = 7'd16;
    localparam logic [8:0]  FINE_TIMEOUT  = 9'd511;
    localparam logic [7:0]  SETTLE_CYCLES = 8'd255;
    localparam logic [9:0]  EXCESS_LSB    = 10'd16;
    localparam logic [2:0]  RANGE_TIMEOUTS = 3'd4;

    logic [3:0]  next_state;
    logic [1:0]  phase;
    logic [1:0]  next_phase;
    logic        window_end;
    logic        window_last;
    logic        windowed;
    logic        moved_in_lock;
    logic [7:0]  cycles;
    logic [4:0]  n_used;
    logic        n_changed;
    logic        begin_state;
    logic        start_done;

    // calibration
    logic [1:0]  trial;
    logic [4:0]  conversions;
    logic [2:0]  trim_trial;
    logic [10:0] count;
    logic [9:0]  first_sum;
    logic        ratio_bad;

    // band search and gain counts
    logic [2:0]  search_bit;
    logic [6:0]  trial_code;
    logic [6:0]  band_code;
    logic [10:0] best_distance;
    logic [10:0] target;
    logic [10:0] distance;
    logic [1:0]  gain_step;
    logic [10:0] low_count;
    logic [6:0]  band_below;
    logic [6:0]  band_above;
    logic [7:0]  fine_start;
    logic [8:0]  start_excess;
    logic [8:0]  band_r;
    logic [9:0]  reach_below;
    logic        beyond_end;

    // fine lock and tracking
    logic [7:0]  acq_count;
    logic [7:0]  acq_next;
    logic [8:0]  timeout;
    logic        finished;
    logic [5:0]  lock_count;
    logic [2:0]  loss_count;
    logic        near;
    logic        far;
    logic        end_code;
    logic        rail;
    logic        railed;
    logic [1:0]  railed_timeouts;
    logic        loss;
    logic        timed_out;
    logic [7:0]  level;
    logic        move_down;
    logic        move_up;
    logic        moved;
    logic        correcting;
    logic        moved_up;
    logic [7:0]  level_before;
    logic [7:0]  settle;
    logic [8:0]  jump;

    // the counter counts down from zero, so k cycles read 2048 - k
    assign count     = 11'd0 - fcnt;
    assign target    = {2'b00, n, 4'd0};
    assign distance  = (count > target) ? count - target : target - count;
    assign band_below = (band_code == 7'd0) ? 7'd0 : band_code - 7'd1;
    assign band_above = (band_code == COARSE_TOP) ? COARSE_TOP : band_code + 7'd1;

    // the fine counts put the target well past the end of the last band. The search never measures band 0, so
    // a target below it ends the search in band 1, whose crossing must then lie R past the end as well. R is
    // taken from the job's result, because gain calibration can end in the cycle that writes it.
    assign band_r      = norm_write_r ? norm_result[8:0] : norm_r[8:0];
    assign reach_below = (band_code == 7'd1) ? {1'b0, band_r} + EXCESS_LSB : EXCESS_LSB;
    assign beyond_end  = (band_code == COARSE_TOP && fine_start == 8'd255 && {1'b0, start_excess} > EXCESS_LSB)
                      || (band_code <= 7'd1 && fine_start == 8'd0 && {1'b0, start_excess} > reach_below);

    assign n_changed = (state == BAND || state == GAIN || state == FINE || state == HOLD || state == RANGE)
                    && (n != n_used);

    assign start_done = cycles == (preset_start ? PRESET_CYCLES : START_CYCLES) - 8'd1;

    // detectors on the registered conversion
    assign near      = done && (laps <= LOCK_LAPS);
    assign far       = !done || (laps > LOSS_LAPS);
    assign end_code  = (coarse == 7'd0 && near_bottom) || (coarse == COARSE_TOP && near_top);
    // the integrator lags the code by the proportional term, so the rail is its last code with the error
    // outside the lock window and pushing outwards, not its saturation, which a moving target reaches late
    assign rail      = end_code && ((coarse == 7'd0) ? negative : !negative) && !near;
    assign loss      = (state == FINE) && lock && ((far && loss_count == LOSS_CYCLES - 3'd1) || rail);
    assign lock_lost = loss;
    assign timed_out = (state == FINE) && !lock && (timeout == FINE_TIMEOUT);

    assign run = (state == FINE) && (next_state == FINE);

    // drift tracking on the integrator, never on the dithered code
    assign level     = integral[31:24];
    assign move_down = run && (level < MOVE_DOWN_BELOW) && (coarse != 7'd0);
    assign move_up   = run && (level > MOVE_UP_ABOVE) && (coarse != COARSE_TOP);
    assign moved     = move_down || move_up;
    assign offset    = move_down ? $signed({1'b0, norm_r[8:0]}) :
                       move_up   ? -$signed({1'b0, norm_r[8:0]}) : 10'sd0;

    // the gear of the next cycle, registered with the conversion it applies to. An unfinished conversion is
    // taken at the tracking gains, because a kick of 127 laps in the gear crosses the whole conversion range
    // within the loop's latency.
    always_comb begin
        acq_next = acq_count;
        if (next_state == FINE && begin_state)
            acq_next = acq_length;
        else if (state == FINE && next_state == FINE) begin
            // moves of the pull-in leave the gear for the first move in lock, which carries the error of the
            // counted R
            if (moved && !moved_in_lock)
                acq_next = acq_length;
            else if (acq_count != 8'd0 && done)
                acq_next = acq_count - 8'd1;
        end else
            acq_next = '0;
    end
    assign gear_next = (next_state == FINE) && (acq_next != 8'd0);
    assign load      = (state == IDLE) || (state == START) || (state == GAIN && next_state == FINE);
    assign load_code = (state == GAIN) ? fine_start : preset_fine;

    always_comb begin
        next_state = state;
        case (state)
            IDLE:  next_state = START;
            START: if (start_done)
                       next_state = !preset_start ? CAL : (norm_ready ? FINE : START);
            CAL:   if (phase == COUNT && !done && cycles == CAL_LIMIT - 8'd1)
                       next_state = FAIL;
                   else if (phase == WAIT && norm_write_s)
                       next_state = (ratio_bad || norm_result < S_MIN || norm_result > S_MAX) ? FAIL : BAND;
            BAND:  if (phase == READ && search_bit == 3'd0)
                       next_state = GAIN;
            GAIN:  if (phase == WAIT && norm_ready)
                       next_state = beyond_end ? RANGE : FINE;
            FINE:  if (loss)
                       next_state = BAND;
                   else if (timed_out && !finished && !done)
                       next_state = FAIL;
                   else if (timed_out)
                       next_state = (railed && railed_timeouts == 2'(RANGE_TIMEOUTS - 3'd1)) ? RANGE : BAND;
                   else if (hold)
                       next_state = HOLD;
            HOLD:  if (!hold)
                       next_state = FINE;
            FAIL, RANGE: ;
            default: next_state = IDLE;
        endcase
        if (n_changed)
            next_state = BAND;
        if (relock)
            next_state = START;
        if (!enable)
            next_state = IDLE;
    end

    assign begin_state = (next_state != state) || n_changed || relock;

    always_comb begin
        window_end = (state == CAL && done)
                  || (state == BAND && cycles == BAND_WINDOW - 8'd1)
                  || (state == GAIN && cycles == GAIN_WINDOW - 8'd1);
        window_last = (state == CAL && trial == 2'd3 && conversions == S_CONVERSIONS - 5'd1)
                   || (state == GAIN && gain_step == 2'd3);
        next_phase = phase;
        if (begin_state)
            next_phase = ARM;
        else
            case (phase)
                ARM:   if (state == CAL || state == BAND || state == GAIN) next_phase = COUNT;
                COUNT: if (window_end) next_phase = READ;
                READ:  next_phase = window_last ? WAIT : ARM;
                default: ;
            endcase
        windowed = next_state == CAL || next_state == BAND || next_state == GAIN;
    end

    // state, window phase and the outputs to the blocks
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            phase    <= ARM;
            cycles   <= '0;
            n_used   <= '0;
            dco_en   <= 1'b0;
            tdc_cal  <= 1'b0;
            tdc_clr  <= 1'b0;
            fcnt_en  <= 1'b0;
            fcnt_clr <= 1'b1;
            cal_fail <= 1'b0;
            out_of_range <= 1'b0;
        end else begin
            state    <= next_state;
            phase    <= next_phase;
            dco_en   <= next_state != IDLE;
            tdc_cal  <= next_state == CAL;
            cal_fail <= next_state == FAIL;
            out_of_range <= next_state == RANGE;

            // the window opens on the cycle after the clear and the count is read one cycle after it closes
            tdc_clr  <= windowed && next_state == CAL && next_phase == ARM;
            fcnt_en  <= windowed && next_phase == COUNT;
            fcnt_clr <= !(windowed && (next_phase == COUNT || next_phase == READ));

            if (begin_state || (phase == ARM && state != START))
                cycles <= '0;
            else if ((state == START && !start_done) || phase == COUNT)
                cycles <= cycles + 8'd1;

            if (state == BAND || state == GAIN || state == FINE || state == HOLD || state == RANGE) begin
                if (next_state == BAND && begin_state)
                    n_used <= n;
            end else
                n_used <= n;
        end
    end

    // normalisation: trim bisection over three codes of two full and two first-catch conversions, then four
    // first-catch and sixteen full conversions at the chosen code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trial       <= '0;
            conversions <= '0;
            trim_trial  <= 3'd4;
            laps_sum    <= '0;
            first_sum   <= '0;
            cycles_sum  <= '0;
            windows_sum <= '0;
            ratio_bad   <= 1'b0;
            request_s   <= 1'b0;
            write_trim  <= 1'b0;
            trim_value  <= '0;
            tdc_trim    <= '0;
            tdc_first   <= 1'b0;
        end else begin
            request_s  <= 1'b0;
            write_trim <= 1'b0;
            if (next_state == CAL && begin_state) begin
                trial       <= '0;
                conversions <= '0;
                trim_trial  <= 3'd4;
                laps_sum    <= '0;
                first_sum   <= '0;
                cycles_sum  <= '0;
                windows_sum <= '0;
                ratio_bad   <= 1'b0;
                tdc_trim    <= 3'd4;
                tdc_first   <= 1'b0;
            end else if (state == CAL && phase == READ) begin
                logic [10:0] laps_total;
                logic [9:0]  first_total;
                logic [13:0] cycles_total;
                logic [7:0]  windows_total;
                logic [11:0] difference;
                logic        too_fine;
                logic        raise;
                laps_total    = laps_sum + (tdc_first ? 11'd0 : 11'(laps));
                first_total   = first_sum + (tdc_first ? 10'(laps) : 10'd0);
                cycles_total  = cycles_sum + (tdc_first ? 14'd0 : 14'(count));
                windows_total = windows_sum + (tdc_first ? 8'd0 : cycles);
                conversions <= conversions + 5'd1;
                laps_sum    <= laps_total;
                first_sum   <= first_total;
                cycles_sum  <= cycles_total;
                windows_sum <= windows_total;
                if (trial != 2'd3) begin
                    // the next conversion alternates full and first-catch, from a full one
                    tdc_first <= !conversions[0];
                    if (conversions == 5'd3) begin
                        // a full conversion of one dco period less a first-catch one is T1/step when one slow
                        // edge passes before the fast release, so two pairs give twice the ratio
                        difference = {1'b0, laps_total} - {2'b0, first_total};
                        too_fine = difference[11] ? 1'b0 : difference > 12'({TRIM_RATIO, 1'b0});
                        raise = too_fine == TRIM_RAISES_STEP;
                        conversions <= '0;
                        laps_sum    <= '0;
                        first_sum   <= '0;
                        cycles_sum  <= '0;
                        windows_sum <= '0;
                        trial       <= trial + 2'd1;
                        tdc_first   <= trial == 2'd2;
                        case (trial)
                            2'd0: trim_trial <= {raise, 2'b10};
                            2'd1: trim_trial <= {trim_trial[2], raise, 1'b1};
                            default: begin
                                trim_trial <= {trim_trial[2:1], raise};
                                write_trim <= 1'b1;
                                trim_value <= {trim_trial[2:1], raise};
                            end
                        endcase
                        case (trial)
                            2'd0: tdc_trim <= {raise, 2'b10};
                            2'd1: tdc_trim <= {trim_trial[2], raise, 1'b1};
                            default: tdc_trim <= {trim_trial[2:1], raise};
                        endcase
                    end
                end else begin
                    tdc_first <= conversions < FIRST_CATCHES - 5'd1;
                    if (conversions == S_CONVERSIONS - 5'd1) begin
                        // sixteen full conversions less four times four first-catch ones are 16 T1/step
                        difference = {1'b0, laps_total} - {first_total, 2'b00};
                        ratio_bad  <= difference[11] || difference[10:0] < RATIO_MIN_16
                                   || difference[10:0] > RATIO_MAX_16;
                        request_s  <= 1'b1;
                    end
                end
            end else if (next_state != CAL) begin
                tdc_trim  <= trim;
                tdc_first <= 1'b0;
            end
        end
    end

    // band search, then the K_f and R counts of the chosen band
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            search_bit    <= '0;
            trial_code    <= '0;
            band_code     <= '0;
            best_distance <= '1;
            gain_step     <= '0;
            low_count     <= '0;
            fine_counts   <= '0;
            band_counts   <= '0;
            band_span     <= 1'b0;
            start_counts  <= '0;
            fine_start    <= FINE_MID;
            start_excess  <= '0;
            request_kf    <= 1'b0;
            request_r     <= 1'b0;
        end else begin
            request_kf <= 1'b0;
            request_r  <= 1'b0;
            if (norm_write_fine) begin
                fine_start   <= norm_result[7:0];
                start_excess <= norm_fine_excess;
            end
            if (next_state == BAND && begin_state) begin
                search_bit    <= 3'd6;
                trial_code    <= 7'b1000000;
                best_distance <= '1;
            end else if (state == BAND && phase == READ) begin
                logic [6:0] code;
                code = trial_code;
                if (distance < best_distance) begin
                    best_distance <= distance;
                    band_code     <= trial_code;
                end
                // a count at or above N M is too fast, so the bit is cleared
                if (count >= target)
                    code[search_bit] = 1'b0;
                if (search_bit != 3'd0)
                    code[search_bit - 3'd1] = 1'b1;
                trial_code <= code;
                search_bit <= search_bit - 3'd1;
            end

            if (next_state == GAIN && begin_state) begin
                gain_step <= '0;
            end else if (state == GAIN && phase == READ) begin
                gain_step <= gain_step + 2'd1;
                case (gain_step)
                    2'd0: begin
                        low_count    <= count;
                        start_counts <= {n[3:0], 7'd0} - count;
                    end
                    2'd1: begin
                        fine_counts <= count - low_count;
                        request_kf  <= 1'b1;
                    end
                    2'd2: low_count <= count;
                    default: begin
                        band_counts <= count - low_count;
                        band_span   <= (band_above - band_below) == 7'd2;
                        request_r   <= 1'b1;
                    end
                endcase
            end
        end
    end

    // codes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse <= START_COARSE;
            fine   <= FINE_MID;
        end else begin
            case (next_state)
                IDLE: begin
                    coarse <= preset_coarse;
                    fine   <= preset_fine;
                end
                START: begin
                    coarse <= preset_start ? preset_coarse : START_COARSE;
                    fine   <= preset_start ? preset_fine : FINE_MID;
                end
                CAL, FAIL: begin
                    coarse <= START_COARSE;
                    fine   <= FINE_MID;
                end
                BAND: begin
                    fine <= FINE_MID;
                    if (begin_state)
                        coarse <= 7'b1000000;
                    else if (phase == READ) begin
                        logic [6:0] code;
                        code = trial_code;
                        if (count >= target)
                            code[search_bit] = 1'b0;
                        if (search_bit != 3'd0)
                            code[search_bit - 3'd1] = 1'b1;
                        coarse <= code;
                    end
                end
                GAIN: begin
                    if (begin_state) begin
                        coarse <= (distance < best_distance) ? trial_code : band_code;
                        fine   <= FINE_LOW;
                    end else if (phase == READ) begin
                        case (gain_step)
                            2'd0: fine <= FINE_HIGH;
                            2'd1: begin
                                coarse <= band_below;
                                fine   <= FINE_MID;
                            end
                            2'd2: coarse <= band_above;
                            default: coarse <= band_code;
                        endcase
                    end
                end
                FINE: begin
                    if (state == FINE) begin
                        fine <= sdm_code;
                        if (move_down)
                            coarse <= coarse - 7'd1;
                        else if (move_up)
                            coarse <= coarse + 7'd1;
                    end else if (state == GAIN) begin
                        coarse <= band_code;
                        fine   <= fine_start;
                    end else if (state == START) begin
                        coarse <= preset_coarse;
                        fine   <= preset_fine;
                    end
                end
                RANGE: begin
                    coarse <= (fine_start == 8'd0) ? 7'd0 : COARSE_TOP;
                    fine   <= (fine_start == 8'd0) ? 8'd0 : 8'd255;
                end
                default: ;
            endcase
        end
    end

    // acquisition gear, lock, loss of lock and the fine-lock timeout. Four timeouts in a row, each with the
    // integrator in the last code of an end band since the last move, are taken to mean that N times the
    // reference lies beyond the dco. One is not enough, because the rail also slows the pull-in of a target
    // just inside the end. A timeout with no finished conversion in its window is a dead tdc and fails.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acq_count  <= '0;
            timeout    <= '0;
            finished   <= 1'b0;
            lock_count <= '0;
            loss_count <= '0;
            lock       <= 1'b0;
            railed     <= 1'b0;
            railed_timeouts <= '0;
        end else begin
            if ((next_state == START && begin_state) || n_changed || lock || (timed_out && !railed))
                railed_timeouts <= '0;
            else if (timed_out)
                railed_timeouts <= railed_timeouts + 2'd1;

            acq_count <= acq_next;

            if (next_state == FINE && begin_state) begin
                timeout    <= '0;
                finished   <= 1'b0;
                lock_count <= '0;
                loss_count <= '0;
                lock       <= 1'b0;
                railed     <= 1'b0;
            end else if (state == FINE && next_state == FINE) begin
                if (moved)
                    railed <= 1'b0;
                else if (end_code)
                    railed <= 1'b1;

                if (!lock)
                    timeout <= timeout + 9'd1;
                if (done)
                    finished <= 1'b1;

                if (!near)
                    lock_count <= '0;
                else if (lock_count != LOCK_CYCLES)
                    lock_count <= lock_count + 6'd1;
                if (near && lock_count == LOCK_CYCLES - 6'd1)
                    lock <= 1'b1;

                if (!far || !lock)
                    loss_count <= '0;
                else if (loss_count != LOSS_CYCLES - 3'd1)
                    loss_count <= loss_count + 3'd1;
            end else begin
                lock_count <= '0;
                loss_count <= '0;
                lock       <= 1'b0;
            end
        end
    end

    // R from the settled jump of the integrator after each coarse move

    assign jump = moved_up ? {1'b0, level_before} - {1'b0, level} : {1'b0, level} - {1'b0, level_before};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            moved_in_lock <= 1'b0;
            correcting   <= 1'b0;
            moved_up     <= 1'b0;
            level_before <= '0;
            settle       <= '0;
            write_r      <= 1'b0;
            r_value      <= '0;
        end else begin
            write_r <= 1'b0;
            if (next_state == FINE && begin_state) begin
                moved_in_lock <= 1'b0;
                correcting <= 1'b0;
            end else if (state != FINE || next_state != FINE) begin
                correcting <= 1'b0;
            end else if (moved) begin
                // only a move from a settled loop gives a jump worth measuring
                moved_in_lock <= moved_in_lock || lock;
                correcting   <= lock;
                moved_up     <= move_up;
                level_before <= level;
                settle       <= '0;
            end else if (correcting) begin
                settle <= settle + 8'd1;
                if (settle == SETTLE_CYCLES) begin
                    correcting <= 1'b0;
                    if (!jump[8]) begin
                        write_r <= 1'b1;
                        r_value <= {8'd0, jump[7:0]};
                    end
                end
            end
        end
    end

endmodule
