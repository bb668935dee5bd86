// Pump code from the three gain counts: round(K N / s), s the parabola's slope at the target.
module gain_calc #(
    parameter int GAIN_K                // set by the sequencer, its only source
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] count_low,
    input  logic [11:0] count_mid,
    input  logic [11:0] count_high,
    input  logic [3:0]  p,
    output logic        done,
    output logic [6:0]  code
);

    typedef enum logic [2:0] {
        IDLE     = 3'd0,
        PRODUCTS = 3'd1,
        MULTIPLY = 3'd2,
        RADICAND = 3'd3,
        ROOT     = 3'd4,
        LOAD     = 3'd5,
        DIVIDE   = 3'd6,
        FINISH   = 3'd7
    } step_t;

    localparam logic [21:0] GAIN = 22'(GAIN_K);

    step_t              step;
    logic [4:0]         iteration;
    logic signed [13:0] span;           // high minus low
    logic signed [13:0] bend;           // high - 2 mid + low
    logic signed [13:0] offset;         // target minus mid
    logic signed [27:0] span_square;
    logic signed [27:0] bend_offset;
    logic signed [31:0] excess;
    logic [13:0]        multiplier;
    logic [27:0]        multiplicand;
    logic [27:0]        product;
    logic [27:0]        sum;
    logic               negative;
    logic               second;
    logic [35:0]        radicand;
    logic [19:0]        remainder;
    logic [17:0]        root;
    logic [21:0]        numerator;
    logic [21:0]        quotient;
    logic [21:0]        shifted;
    logic [21:0]        trial;

    // The slope at the target is sqrt(span^2 + 8 bend offset) / 2, taken here as
    // root = floor(sqrt(16 x)) = 8 s, so the code is round(8 K N / root) = round(16 K P / root).
    assign excess = 32'(span_square) + (32'(bend_offset) <<< 3);
    assign shifted = {remainder[19:0], radicand[35:34]};
    assign trial = {2'd0, root, 2'b01};
    assign sum = product + (multiplier[0] ? multiplicand : 28'd0);

    function automatic logic [13:0] magnitude(input logic signed [13:0] value);
        return value < 0 ? 14'(-value) : 14'(value);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= IDLE;
            iteration <= 5'd0;
            span <= 14'sd0;
            bend <= 14'sd0;
            offset <= 14'sd0;
            span_square <= 28'sd0;
            bend_offset <= 28'sd0;
            multiplier <= 14'd0;
            multiplicand <= 28'd0;
            product <= 28'd0;
            negative <= 1'b0;
            second <= 1'b0;
            radicand <= 36'd0;
            remainder <= 20'd0;
            root <= 18'd0;
            numerator <= 22'd0;
            quotient <= 22'd0;
            done <= 1'b0;
            code <= 7'd0;
        end else begin
            done <= 1'b0;
            case (step)
                IDLE:
                    if (start) begin
                        span <= $signed({2'b00, count_high}) - $signed({2'b00, count_low});
                        bend <= $signed({2'b00, count_high}) - $signed({1'b0, count_mid, 1'b0}) +
                                $signed({2'b00, count_low});
                        offset <= $signed({4'd0, p, 6'd0}) - $signed({2'b00, count_mid});
                        step <= PRODUCTS;
                    end

                // both products on one shift-and-add multiplier, span squared first
                PRODUCTS: begin
                    multiplier <= magnitude(span);
                    multiplicand <= {14'd0, magnitude(span)};
                    product <= 28'd0;
                    negative <= 1'b0;
                    second <= 1'b0;
                    iteration <= 5'd13;
                    step <= MULTIPLY;
                end

                MULTIPLY: begin
                    product <= sum;
                    multiplier <= multiplier >> 1;
                    multiplicand <= multiplicand << 1;
                    if (iteration != 5'd0) begin
                        iteration <= iteration - 5'd1;
                    end else if (!second) begin
                        span_square <= $signed(sum);
                        multiplier <= magnitude(bend);
                        multiplicand <= {14'd0, magnitude(offset)};
                        product <= 28'd0;
                        negative <= bend[13] ^ offset[13];
                        second <= 1'b1;
                        iteration <= 5'd13;
                    end else begin
                        bend_offset <= negative ? -$signed(sum) : $signed(sum);
                        step <= RADICAND;
                    end
                end

                // no real crossing: fall back to the chord slope
                RADICAND: begin
                    radicand <= excess > 32'sd0 ? {$unsigned(excess), 4'd0} :
                                                  {4'd0, $unsigned(span_square), 4'd0};
                    remainder <= 20'd0;
                    root <= 18'd0;
                    iteration <= 5'd17;
                    step <= ROOT;
                end

                ROOT: begin
                    if (shifted >= trial) begin
                        remainder <= 20'(shifted - trial);
                        root <= {root[16:0], 1'b1};
                    end else begin
                        remainder <= 20'(shifted);
                        root <= {root[16:0], 1'b0};
                    end
                    radicand <= radicand << 2;
                    if (iteration == 5'd0)
                        step <= LOAD;
                    else
                        iteration <= iteration - 5'd1;
                end

                // adding root / 2 to the dividend rounds the quotient
                LOAD: begin
                    numerator <= (GAIN * {18'd0, p} << 4) + {5'd0, root[17:1]};
                    remainder <= 20'd0;
                    quotient <= 22'd0;
                    iteration <= 5'd21;
                    step <= DIVIDE;
                end

                DIVIDE: begin
                    if ({remainder[18:0], numerator[21]} >= {2'd0, root}) begin
                        remainder <= {remainder[18:0], numerator[21]} - {2'd0, root};
                        quotient <= {quotient[20:0], 1'b1};
                    end else begin
                        remainder <= {remainder[18:0], numerator[21]};
                        quotient <= {quotient[20:0], 1'b0};
                    end
                    numerator <= numerator << 1;
                    if (iteration == 5'd0)
                        step <= FINISH;
                    else
                        iteration <= iteration - 5'd1;
                end

                default: begin
                    code <= root == 18'd0 || quotient > 22'd127 ? 7'd127 :
                            quotient == 22'd0 ? 7'd1 : quotient[6:0];
                    done <= 1'b1;
                    step <= IDLE;
                end
            endcase
        end
    end

endmodule
