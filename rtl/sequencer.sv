// Start-up sequencer of the ring PLL, clocked by the buffered 50 MHz reference.
module sequencer #(
    parameter int GAIN_K = 375
) (
    input  logic        clk,            // refclk
    input  logic        rst_n,

    // REGISTER PORT
    input  logic        reg_write,
    input  logic [1:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // BIAS, PRESETS AND PUMP
    output logic        en,
    output logic [1:0]  psel,           // psel1 psel0
    output logic        pen,
    output logic        hold,
    output logic [6:0]  ic,             // ic6 .. ic0

    // RING AND DIVIDER
    output logic [2:0]  band,           // band2 .. band0
    output logic [3:0]  p,              // p3 .. p0

    // PRESCALER
    output logic        cnt_en,
    output logic        cnt_clr,
    input  logic [3:0]  q,              // q3 .. q0
    input  logic        tick,

    // LOCK DETECTOR AND OUTPUT
    input  logic        wide,
    output logic        gate,
    output logic        bypass,
    output logic        lor,
    output logic        locked
);

    localparam logic [1:0] PRESET_LOW  = 2'b00;
    localparam logic [1:0] PRESET_MID  = 2'b01;
    localparam logic [1:0] PRESET_HIGH = 2'b10;

    localparam logic [5:0] START_CYCLES  = 6'd48;
    localparam logic [5:0] SETTLE_CYCLES = 6'd20;
    localparam logic [2:0] LOCK_TRIES    = 3'd7;      // eight failed windows, doc/failures/sequencer-lock-retry.md

    typedef enum logic [3:0] {
        START        = 4'd0,
        CALIBRATE    = 4'd1,
        SEARCH       = 4'd2,
        END_COUNT    = 4'd3,
        GAIN         = 4'd4,
        CALCULATE    = 4'd5,
        RELEASE      = 4'd6,
        ACQUIRE      = 4'd7,
        LOCKED       = 4'd8,
        CAL_FAIL     = 4'd9,
        NO_REFERENCE = 4'd10,
        CLOSE        = 4'd11,
        POWER_DOWN   = 4'd12
    } state_t;

    typedef enum logic [1:0] {
        ZERO_MID   = 2'd0,
        ZERO_LOW   = 2'd1,
        SEVEN_HIGH = 2'd2
    } end_kind_t;

    typedef enum logic [1:0] {
        STEADY   = 2'd0,
        CLOSING  = 2'd1,
        SWITCHED = 2'd2
    } select_t;

    // RESET SYNCHRONISER
    logic [1:0] rst_sync;
    logic       rst_ref_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rst_sync <= 2'b00;
        else
            rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_ref_n = rst_sync[1];

    // REGISTER BLOCK
    logic       pd_shadow;
    logic       bypass_shadow;
    logic       override_en_shadow;
    logic [2:0] override_band_shadow;
    logic [3:0] p_shadow;
    logic       restart;
    logic       lol_set;
    logic       lor_set;
    logic       stop_set;

    state_t     state;
    logic       locked_reg;
    logic       cal_fail_reg;
    logic [6:0] ic_reg;
    logic [2:0] band_reg;

    registers registers (
        .clk              (clk),
        .rst_n            (rst_ref_n),
        .write            (reg_write),
        .addr             (reg_addr),
        .wdata            (reg_wdata),
        .rdata            (reg_rdata),
        .pd               (pd_shadow),
        .bypass           (bypass_shadow),
        .band_override_en (override_en_shadow),
        .band_override    (override_band_shadow),
        .p                (p_shadow),
        .restart          (restart),
        .locked           (locked),
        .lol_set          (lol_set),
        .lor_set          (lor_set),
        .stop_set         (stop_set),
        .cal_fail         (cal_fail_reg),
        .state            (state),
        .icode            (ic_reg),
        .band_read        (band_reg)
    );

    // LOSS OF REFERENCE
    logic       beat;
    logic       beat_ack;
    logic [1:0] beat_ack_sync;
    logic       lor_toggle;
    logic [1:0] lor_toggle_sync;
    logic [1:0] lor_sync;
    logic       lor_ack;
    logic       lor_flag;
    logic [4:0] rise_gray;
    logic [4:0] fall_gray;

    ref_monitor ref_monitor (
        .tick       (tick),
        .rst_n      (rst_n),
        .beat       (beat),
        .lor_ack    (lor_ack),
        .beat_ack   (beat_ack),
        .lor_toggle (lor_toggle),
        .lor        (lor),
        .rise_gray  (rise_gray),
        .fall_gray  (fall_gray)
    );

    always_ff @(posedge clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            beat <= 1'b0;
            beat_ack_sync <= 2'b00;
            lor_toggle_sync <= 2'b00;
            lor_sync <= 2'b00;
        end else begin
            beat_ack_sync <= {beat_ack_sync[0], beat_ack};
            lor_toggle_sync <= {lor_toggle_sync[0], lor_toggle};
            lor_sync <= {lor_sync[0], lor};
            if (beat == beat_ack_sync[1])
                beat <= ~beat;
        end
    end

    assign lor_flag = lor_toggle_sync[1] != lor_ack;

    // LOCK DETECTOR INPUT
    // lockdet moves wide on the falling edge of the reference, so one flop takes it cleanly
    logic wide_sample;

    always_ff @(posedge clk or negedge rst_ref_n) begin
        if (!rst_ref_n)
            wide_sample <= 1'b0;
        else
            wide_sample <= wide;
    end

    // COUNT WINDOWS
    logic        window_start;
    logic        window_abort;
    logic [4:0]  window_settle;
    logic        window_long;
    logic        window_open;
    logic        window_done;
    logic        window_gap;
    logic [11:0] window_count;

    count_window count_window (
        .clk         (clk),
        .rst_n       (rst_ref_n),
        .start       (window_start),
        .abort       (window_abort),
        .settle      (window_settle),
        .long_window (window_long),
        .q           (q),
        .rise_gray   (rise_gray),
        .fall_gray   (fall_gray),
        .cnt_en      (cnt_en),
        .cnt_clr     (cnt_clr),
        .open        (window_open),
        .done        (window_done),
        .gap         (window_gap),
        .count       (window_count)
    );

    assign window_abort = state == CAL_FAIL || state == NO_REFERENCE ||
                          state == CLOSE || state == POWER_DOWN;

    // GAIN ARITHMETIC
    logic        calc_start;
    logic        calc_done;
    logic [6:0]  calc_code;
    logic [11:0] count_low;
    logic [11:0] count_mid;
    logic [11:0] count_high;
    logic [3:0]  p_active;

    gain_calc #(.GAIN_K(GAIN_K)) gain_calc (
        .clk        (clk),
        .rst_n      (rst_ref_n),
        .start      (calc_start),
        .count_low  (count_low),
        .count_mid  (count_mid),
        .count_high (count_high),
        .p          (p_active),
        .done       (calc_done),
        .code       (calc_code)
    );

    // TARGETS AND COMPARISONS
    logic [11:0] target_short;          // 16 N over 32 cycles
    logic [11:0] target_long;           // 32 N over 64 cycles
    logic        count_fits;
    logic [12:0] lock_error;
    logic        lock_good;
    logic        lock_lost;
    logic        divider_stopped;

    assign target_short = {3'd0, p_active, 5'd0};
    assign target_long = {2'd0, p_active, 6'd0};
    assign count_fits = window_count <= target_short;
    assign lock_error = {1'b0, window_count} - {1'b0, target_long};
    assign lock_good = lock_error == 13'd0 || lock_error == 13'd1 || lock_error == 13'h1fff;
    assign lock_lost = $signed(lock_error) >= 13'sd4 || $signed(lock_error) <= -13'sd4;

    // A closed loop counts near 32 N from the band search on, so a lock window under half of
    // that means that the divider has stopped, with the ring above what div2 and lvlshift follow.
    assign divider_stopped = window_count < target_short;

    // band search: the last passing trial is the slower candidate, the last failing one the faster
    logic [2:0]  mask;
    logic [11:0] count_slow;
    logic [11:0] count_fast;
    logic        have_slow;
    logic        have_fast;
    logic [2:0]  best_band;
    logic [11:0] slow_final;
    logic [11:0] fast_final;
    logic        faster_nearer;

    assign best_band = count_fits ? band_reg : band_reg & ~mask;
    assign slow_final = count_fits ? window_count : count_slow;
    assign fast_final = count_fits ? count_fast : window_count;
    assign faster_nearer = (fast_final - target_short) < (target_short - slow_final);

    // SHADOW REGISTERS
    logic       pd_active;
    logic       override_en_active;
    logic [2:0] override_band_active;
    logic       restart_pending;
    logic       pending;

    assign pending = restart_pending || p_shadow != p_active || pd_shadow != pd_active ||
                     override_en_shadow != override_en_active ||
                     (override_en_shadow && override_band_shadow != override_band_active);

    // OUTPUT SELECT
    select_t    select_phase;
    logic [1:0] select_timer;
    logic       bypass_reg;
    logic       gate_reg;
    logic [1:0] hidden_cycles;

    always_ff @(posedge clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            select_phase <= STEADY;
            select_timer <= 2'd0;
            bypass_reg <= 1'b0;
            hidden_cycles <= 2'd0;
        end else begin
            case (select_phase)
                STEADY:
                    if (bypass_shadow != bypass_reg) begin
                        select_phase <= CLOSING;
                        select_timer <= 2'd2;
                    end
                CLOSING:
                    if (select_timer == 2'd0) begin
                        bypass_reg <= ~bypass_reg;
                        select_phase <= SWITCHED;
                        select_timer <= 2'd2;
                    end else begin
                        select_timer <= select_timer - 2'd1;
                    end
                default:
                    if (select_timer == 2'd0)
                        select_phase <= STEADY;
                    else
                        select_timer <= select_timer - 2'd1;
            endcase

            // cycles for which the PLL clock cannot have reached clk_out
            if (!(bypass_reg || !gate_reg))
                hidden_cycles <= 2'd0;
            else if (hidden_cycles != 2'd2)
                hidden_cycles <= hidden_cycles + 2'd1;
        end
    end

    // SEQUENCE
    logic [5:0] timer;
    logic       window_armed;
    end_kind_t  end_kind;
    logic [1:0] gain_step;
    logic       wide_seen;
    logic [2:0] lock_tries;
    logic       need_start;
    logic [1:0] psel_reg;
    logic       pen_reg;
    logic       hold_reg;

    // locked_next is the coming value of locked_reg, so that the gate closes on the same edge
    always_ff @(posedge clk or negedge rst_ref_n) begin : steps
        logic locked_next;

        if (!rst_ref_n) begin
            state <= START;
            timer <= START_CYCLES;
            window_start <= 1'b0;
            window_settle <= 5'd2;
            window_long <= 1'b0;
            window_armed <= 1'b0;
            mask <= 3'b100;
            count_slow <= 12'd0;
            count_fast <= 12'd0;
            have_slow <= 1'b0;
            have_fast <= 1'b0;
            end_kind <= ZERO_MID;
            gain_step <= 2'd0;
            count_low <= 12'd0;
            count_mid <= 12'd0;
            count_high <= 12'd0;
            calc_start <= 1'b0;
            wide_seen <= 1'b0;
            lock_tries <= 3'd0;
            need_start <= 1'b1;
            psel_reg <= PRESET_MID;
            pen_reg <= 1'b1;
            hold_reg <= 1'b1;
            ic_reg <= 7'd64;
            band_reg <= 3'd0;
            locked_reg <= 1'b0;
            gate_reg <= 1'b0;
            cal_fail_reg <= 1'b0;
            lol_set <= 1'b0;
            lor_set <= 1'b0;
            stop_set <= 1'b0;
            lor_ack <= 1'b0;
            p_active <= 4'd10;
            pd_active <= 1'b0;
            override_en_active <= 1'b0;
            override_band_active <= 3'd0;
            restart_pending <= 1'b0;
        end else begin
            locked_next = locked_reg;
            window_start <= 1'b0;
            calc_start <= 1'b0;
            lol_set <= 1'b0;
            lor_set <= 1'b0;
            stop_set <= 1'b0;

            if (window_open && wide_sample)
                wide_seen <= 1'b1;

            // A window ends whatever the state does with it, so that no state waits for a lost done.
            // A repeated window re-arms below.
            if (window_done)
                window_armed <= 1'b0;

            // a window that missed a reference edge counted too long; the sticky lor bit records it
            if (window_done && window_gap)
                lor_set <= 1'b1;

            // interruptions first, then the step in hand
            if (lor_flag) begin
                lor_ack <= lor_toggle_sync[1];
                lor_set <= 1'b1;
                if (state != POWER_DOWN) begin
                    state <= NO_REFERENCE;
                    locked_next = 1'b0;
                    hold_reg <= 1'b1;
                end
            end else if (pending && state != CLOSE && state != NO_REFERENCE) begin
                state <= CLOSE;
                locked_next = 1'b0;
                hold_reg <= 1'b1;
            end else begin
                case (state)
                    START: begin
                        pen_reg <= 1'b1;
                        psel_reg <= PRESET_MID;
                        hold_reg <= 1'b1;
                        if (timer == 6'd0) begin
                            need_start <= 1'b0;
                            state <= CALIBRATE;
                        end else begin
                            timer <= timer - 6'd1;
                        end
                    end

                    CALIBRATE: begin
                        cal_fail_reg <= 1'b0;
                        pen_reg <= 1'b1;
                        hold_reg <= 1'b1;
                        window_armed <= 1'b0;
                        if (override_en_active) begin
                            band_reg <= override_band_active;
                            gain_step <= 2'd0;
                            state <= GAIN;
                        end else begin
                            band_reg <= 3'b100;
                            mask <= 3'b100;
                            have_slow <= 1'b0;
                            have_fast <= 1'b0;
                            state <= SEARCH;
                        end
                    end

                    SEARCH:
                        if (!window_armed) begin
                            psel_reg <= PRESET_MID;
                            window_settle <= 5'd8;
                            window_long <= 1'b0;
                            window_start <= 1'b1;
                            window_armed <= 1'b1;
                        end else if (window_done && !window_gap) begin
                            if (count_fits) begin
                                count_slow <= window_count;
                                have_slow <= 1'b1;
                            end else begin
                                count_fast <= window_count;
                                have_fast <= 1'b1;
                            end
                            if (mask != 3'b001) begin
                                band_reg <= best_band | (mask >> 1);
                                mask <= mask >> 1;
                            end else if (!(have_slow || count_fits)) begin
                                band_reg <= 3'd0;
                                end_kind <= ZERO_MID;
                                state <= END_COUNT;
                            end else if (!(have_fast || !count_fits)) begin
                                band_reg <= 3'd7;
                                end_kind <= SEVEN_HIGH;
                                state <= END_COUNT;
                            end else begin
                                band_reg <= faster_nearer ? best_band + 3'd1 : best_band;
                                gain_step <= 2'd0;
                                state <= GAIN;
                            end
                        end

                    // ends of the search: the only counts that can give cal_fail
                    END_COUNT:
                        if (!window_armed) begin
                            psel_reg <= end_kind == ZERO_MID ? PRESET_MID :
                                        end_kind == ZERO_LOW ? PRESET_LOW : PRESET_HIGH;
                            window_settle <= end_kind == ZERO_MID ? 5'd8 : 5'd20;
                            window_long <= 1'b0;
                            window_start <= 1'b1;
                            window_armed <= 1'b1;
                        end else if (window_done && !window_gap) begin
                            case (end_kind)
                                ZERO_MID:
                                    if (count_fits) begin
                                        band_reg <= count_fast - target_short < target_short - window_count ?
                                                    3'd1 : 3'd0;
                                        gain_step <= 2'd0;
                                        state <= GAIN;
                                    end else begin
                                        end_kind <= ZERO_LOW;
                                    end
                                ZERO_LOW:
                                    if (!count_fits) begin
                                        state <= CAL_FAIL;
                                    end else begin
                                        gain_step <= 2'd0;
                                        state <= GAIN;
                                    end
                                default:
                                    if (window_count < target_short) begin
                                        state <= CAL_FAIL;
                                    end else begin
                                        gain_step <= 2'd0;
                                        state <= GAIN;
                                    end
                            endcase
                        end

                    GAIN:
                        if (!window_armed) begin
                            psel_reg <= gain_step == 2'd0 ? PRESET_LOW :
                                        gain_step == 2'd1 ? PRESET_MID : PRESET_HIGH;
                            window_settle <= 5'd20;
                            window_long <= 1'b1;
                            window_start <= 1'b1;
                            window_armed <= 1'b1;
                        end else if (window_done && !window_gap) begin
                            gain_step <= gain_step + 2'd1;
                            case (gain_step)
                                2'd0: count_low <= window_count;
                                2'd1: count_mid <= window_count;
                                default: begin
                                    count_high <= window_count;
                                    psel_reg <= PRESET_MID;
                                    calc_start <= 1'b1;
                                    state <= CALCULATE;
                                end
                            endcase
                        end

                    CALCULATE:
                        if (calc_done) begin
                            ic_reg <= calc_code;
                            timer <= SETTLE_CYCLES;
                            state <= RELEASE;
                        end

                    RELEASE:
                        if (timer == 6'd0) begin
                            pen_reg <= 1'b0;
                            hold_reg <= 1'b0;
                            window_armed <= 1'b0;
                            lock_tries <= 3'd0;
                            state <= ACQUIRE;
                        end else begin
                            timer <= timer - 6'd1;
                        end

                    ACQUIRE:
                        if (!window_armed) begin
                            window_settle <= 5'd2;
                            window_long <= 1'b1;
                            window_start <= 1'b1;
                            window_armed <= 1'b1;
                            wide_seen <= 1'b0;
                        end else if (window_done) begin
                            lock_tries <= lock_tries + 3'd1;
                            if (divider_stopped) begin
                                stop_set <= 1'b1;
                                state <= CALIBRATE;
                            end else if (lock_good && !wide_seen && !window_gap) begin
                                locked_next = 1'b1;
                                state <= LOCKED;
                            end else if (lock_tries == LOCK_TRIES) begin
                                state <= CALIBRATE;
                            end
                        end

                    // a wide pulse ends lock at once; the window in hand then cannot declare it again
                    LOCKED:
                        if (wide_sample) begin
                            locked_next = 1'b0;
                            lol_set <= 1'b1;
                            wide_seen <= 1'b1;
                            lock_tries <= 3'd0;
                            state <= ACQUIRE;
                        end else if (!window_armed) begin
                            window_settle <= 5'd2;
                            window_long <= 1'b1;
                            window_start <= 1'b1;
                            window_armed <= 1'b1;
                            wide_seen <= 1'b0;
                        end else if (window_done) begin
                            if (lock_lost) begin
                                locked_next = 1'b0;
                                lol_set <= 1'b1;
                                lock_tries <= 3'd0;
                                state <= ACQUIRE;
                            end
                        end

                    CAL_FAIL: begin
                        cal_fail_reg <= 1'b1;
                        locked_next = 1'b0;
                        hold_reg <= 1'b1;
                        pen_reg <= 1'b1;
                        psel_reg <= PRESET_MID;
                    end

                    NO_REFERENCE:
                        if (!lor_sync[1]) begin
                            need_start <= 1'b0;
                            state <= CALIBRATE;
                        end

                    // apply the shadow registers once the PLL clock is kept off clk_out
                    CLOSE:
                        if (hidden_cycles == 2'd2) begin
                            p_active <= p_shadow;
                            pd_active <= pd_shadow;
                            override_en_active <= override_en_shadow;
                            override_band_active <= override_band_shadow;
                            restart_pending <= 1'b0;
                            if (pd_shadow) begin
                                need_start <= 1'b1;
                                state <= POWER_DOWN;
                            end else if (need_start || pd_active) begin
                                timer <= START_CYCLES;
                                state <= START;
                            end else begin
                                state <= CALIBRATE;
                            end
                        end

                    POWER_DOWN: begin
                        pen_reg <= 1'b0;
                        hold_reg <= 1'b1;
                        locked_next = 1'b0;
                    end

                    default:
                        state <= START;
                endcase
            end

            if (restart)
                restart_pending <= 1'b1;

            locked_reg <= locked_next;
            gate_reg <= select_phase == STEADY && bypass_shadow == bypass_reg &&
                        (bypass_reg || locked_next);
        end
    end

    // OUTPUTS
    // lor acts on hold, locked and gate directly, because the reference clock is gone while it is set
    assign en = rst_n && !pd_active;
    assign psel = psel_reg;
    assign pen = pen_reg;
    assign hold = hold_reg || lor;
    assign ic = ic_reg;
    assign band = band_reg;
    assign p = p_active;
    assign locked = locked_reg && !lor;
    assign gate = gate_reg && (bypass_reg || !lor);
    assign bypass = bypass_reg;

endmodule
