// Prescaler window: clear, count div2 edges for 32 or 64 cycles, stop and read.
module count_window (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [4:0]  settle,         // cycles from start to the open window, at least 2
    input  logic        long_window,
    input  logic [3:0]  q,
    output logic        cnt_en,
    output logic        cnt_clr,
    output logic        open,
    output logic        done,
    output logic [11:0] count
);

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        SETTLE = 2'd1,
        OPEN   = 2'd2,
        DRAIN  = 2'd3
    } phase_t;

    phase_t     phase;
    logic [6:0] remaining;
    logic [7:0] upper;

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
            count <= 12'd0;
        end else begin
            done <= 1'b0;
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
                            count <= {upper, q};
                            done <= 1'b1;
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
