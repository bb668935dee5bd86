// Prescaler window: clear, count div2 edges for 32 or 64 cycles, stop and read.
module count_window (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [4:0]  settle,         // cycles from start to the open window, at least 2
    input  logic        long_window,
    input  logic [3:0]  q,
    input  logic [4:0]  rise_gray,      // tick edge counts, from the tick domain
    input  logic [4:0]  fall_gray,
    output logic        cnt_en,
    output logic        cnt_clr,
    output logic        open,
    output logic        done,
    output logic        gap,            // with done: the reference missed an edge in the window
    output logic [11:0] count
);

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        SETTLE = 2'd1,
        OPEN   = 2'd2,
        DRAIN  = 2'd3
    } phase_t;

    phase_t      phase;
    logic [6:0]  remaining;
    logic [7:0]  upper;
    logic [11:0] count_next;

    assign count_next = {upper, q};

    // GAP CHECK
    // The tick edges seen in one reference cycle stay within one of the window's mean rate,
    // count / (8 x cycles). A cycle that saw two more than that mean spanned a missing
    // reference edge. Samples come two cycles late, the same two cycles that DRAIN waits.
    logic [4:0] rise_sync [2];
    logic [4:0] fall_sync [2];
    logic [4:0] rise_last;
    logic [4:0] fall_last;
    logic [1:0] en_delay;
    logic [5:0] advance;
    logic [5:0] most;
    logic [5:0] most_now;
    logic [5:0] excess;
    logic [16:0] spread;
    logic [16:0] allowed;

    function automatic logic [4:0] binary(input logic [4:0] gray);
        logic [4:0] value;
        value[4] = gray[4];
        for (int i = 3; i >= 0; i--)
            value[i] = value[i + 1] ^ gray[i];
        return value;
    endfunction

    assign advance = {1'b0, binary(rise_sync[1]) - binary(rise_last)} +
                     {1'b0, binary(fall_sync[1]) - binary(fall_last)};
    assign most_now = en_delay[1] && advance > most ? advance : most;

    // most - 1 edges against the mean, with 1/64 of margin for jitter at an integer rate;
    // a window without tick edges (a stopped divider) is no gap
    assign excess = most_now == 6'd0 ? 6'd0 : most_now - 6'd1;
    assign spread = long_window ? {2'd0, excess, 9'd0} : {3'd0, excess, 8'd0};
    assign allowed = {5'd0, count_next} + {11'd0, count_next[11:6]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_sync[0] <= 5'd0;
            rise_sync[1] <= 5'd0;
            fall_sync[0] <= 5'd0;
            fall_sync[1] <= 5'd0;
            rise_last <= 5'd0;
            fall_last <= 5'd0;
            en_delay <= 2'b00;
            most <= 6'd0;
        end else begin
            rise_sync[0] <= rise_gray;
            rise_sync[1] <= rise_sync[0];
            fall_sync[0] <= fall_gray;
            fall_sync[1] <= fall_sync[0];
            rise_last <= rise_sync[1];
            fall_last <= fall_sync[1];
            en_delay <= {en_delay[0], cnt_en};
            most <= phase == SETTLE ? 6'd0 : most_now;
        end
    end

    // upper bits, clocked by the prescaler's q3, so they are read only once the window has closed
    always_ff @(negedge q[3] or posedge cnt_clr) begin
        if (cnt_clr)
            upper <= 8'd0;
        else
            upper <= upper + 8'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            remaining <= 7'd0;
            cnt_en <= 1'b0;
            cnt_clr <= 1'b1;
            done <= 1'b0;
            gap <= 1'b0;
            count <= 12'd0;
        end else begin
            done <= 1'b0;
            gap <= 1'b0;
            if (abort) begin
                phase <= IDLE;
                cnt_en <= 1'b0;
                cnt_clr <= 1'b1;
            end else begin
                case (phase)
                    IDLE:
                        if (start) begin
                            phase <= SETTLE;
                            remaining <= {2'd0, settle} - 7'd1;
                            cnt_clr <= 1'b1;
                        end

                    // one cycle with clr low before en rises
                    SETTLE: begin
                        if (remaining == 7'd1)
                            cnt_clr <= 1'b0;
                        if (remaining == 7'd0) begin
                            phase <= OPEN;
                            cnt_en <= 1'b1;
                            remaining <= long_window ? 7'd63 : 7'd31;
                        end else begin
                            remaining <= remaining - 7'd1;
                        end
                    end

                    OPEN:
                        if (remaining == 7'd0) begin
                            cnt_en <= 1'b0;
                            phase <= DRAIN;
                            remaining <= 7'd1;
                        end else begin
                            remaining <= remaining - 7'd1;
                        end

                    DRAIN:
                        if (remaining == 7'd0) begin
                            count <= count_next;
                            done <= 1'b1;
                            gap <= spread > allowed;
                            cnt_clr <= 1'b1;
                            phase <= IDLE;
                        end else begin
                            remaining <= remaining - 7'd1;
                        end
                endcase
            end
        end
    end

    assign open = phase == OPEN;

endmodule
