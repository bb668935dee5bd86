// Loss-of-reference detector, clocked by the prescaler's free-running tick.
module ref_monitor (
    input  logic tick,
    input  logic rst_n,
    input  logic beat,                  // toggled on the reference clock
    input  logic lor_ack,               // equals lor_toggle once the reference side has seen lor
    output logic beat_ack,
    output logic lor_toggle,
    output logic lor,
    output logic [4:0] rise_gray,       // tick edges in Gray code, for the gap check
    output logic [4:0] fall_gray
);

    logic [1:0] rst_sync;
    logic       rst_tick_n;
    logic [1:0] beat_sync;
    logic [1:0] lor_ack_sync;
    logic       beat_seen;
    logic [3:0] silent;

    always_ff @(posedge tick or negedge rst_n) begin
        if (!rst_n)
            rst_sync <= 2'b00;
        else
            rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_tick_n = rst_sync[1];
    assign beat_seen = beat_sync[1] != beat_ack;

    // lor stays set until the reference side has acknowledged it, so locked cannot return early
    always_ff @(posedge tick or negedge rst_tick_n) begin
        if (!rst_tick_n) begin
            beat_sync <= 2'b00;
            lor_ack_sync <= 2'b00;
            beat_ack <= 1'b0;
            silent <= 4'd0;
            lor <= 1'b0;
            lor_toggle <= 1'b0;
        end else begin
            beat_sync <= {beat_sync[0], beat};
            lor_ack_sync <= {lor_ack_sync[0], lor_ack};
            beat_ack <= beat_sync[1];
            if (!lor) begin
                if (beat_seen) begin
                    silent <= 4'd0;
                end else if (silent == 4'd15) begin
                    lor <= 1'b1;
                    lor_toggle <= ~lor_toggle;
                end else begin
                    silent <= silent + 4'd1;
                end
            end else if (beat_seen && lor_ack_sync[1] == lor_toggle) begin
                lor <= 1'b0;
                silent <= 4'd0;
            end
        end
    end

    // TICK EDGE COUNTERS
    // Both edges are counted, which halves the step of the gap check on the reference side.
    logic [4:0] rises;
    logic [4:0] falls;
    logic [4:0] rises_next;
    logic [4:0] falls_next;

    assign rises_next = rises + 5'd1;
    assign falls_next = falls + 5'd1;

    always_ff @(posedge tick or negedge rst_tick_n) begin
        if (!rst_tick_n) begin
            rises <= 5'd0;
            rise_gray <= 5'd0;
        end else begin
            rises <= rises_next;
            rise_gray <= rises_next ^ (rises_next >> 1);
        end
    end

    always_ff @(negedge tick or negedge rst_tick_n) begin
        if (!rst_tick_n) begin
            falls <= 5'd0;
            fall_gray <= 5'd0;
        end else begin
            falls <= falls_next;
            fall_gray <= falls_next ^ (falls_next >> 1);
        end
    end

endmodule
