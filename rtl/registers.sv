// Register block of the clock sequencer, written and read on the reference clock.
module registers (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        write,
    input  logic [1:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    output logic        pd,
    output logic        bypass,
    output logic        band_override_en,
    output logic [2:0]  band_override,
    output logic [3:0]  p,
    output logic        restart,        // one cycle

    input  logic        locked,
    input  logic        lol_set,
    input  logic        lor_set,
    input  logic        stop_set,
    input  logic        cal_fail,
    input  logic [3:0]  state,
    input  logic [6:0]  icode,
    input  logic [2:0]  band_read
);

    localparam logic [1:0] ADDR_CTRL   = 2'd0;
    localparam logic [1:0] ADDR_DIV    = 2'd1;
    localparam logic [1:0] ADDR_BAND   = 2'd2;
    localparam logic [1:0] ADDR_STATUS = 2'd3;

    logic lol_sticky;
    logic lor_sticky;
    logic stop_sticky;
    logic p_valid;
    logic p_refused;                    // the last write to div was refused

    assign p_valid = wdata >= 16'd6 && wdata <= 16'd10;

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd <= 1'b0;
            bypass <= 1'b0;
            band_override_en <= 1'b0;
            band_override <= 3'd0;
            p <= 4'd10;
            p_refused <= 1'b0;
            restart <= 1'b0;
        end else begin
            restart <= write && addr == ADDR_CTRL && wdata[3];
            if (write && addr == ADDR_CTRL) begin
                pd <= wdata[0];
                bypass <= wdata[1];
                band_override_en <= wdata[2];
            end
            if (write && addr == ADDR_DIV) begin
                p_refused <= !p_valid;
                if (p_valid)
                    p <= wdata[3:0];
            end
            if (write && addr == ADDR_BAND)
                band_override <= wdata[2:0];
        end
    end

    // STICKY STATUS
    // A new event wins over a clearing write in the same cycle, so none is lost.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lol_sticky <= 1'b0;
            lor_sticky <= 1'b0;
            stop_sticky <= 1'b0;
        end else begin
            if (lol_set)
                lol_sticky <= 1'b1;
            else if (write && addr == ADDR_STATUS && wdata[1])
                lol_sticky <= 1'b0;
            if (lor_set)
                lor_sticky <= 1'b1;
            else if (write && addr == ADDR_STATUS && wdata[2])
                lor_sticky <= 1'b0;
            if (stop_set)
                stop_sticky <= 1'b1;
            else if (write && addr == ADDR_STATUS && wdata[15])
                stop_sticky <= 1'b0;
        end
    end

    // READS
    always_comb begin
        case (addr)
            ADDR_CTRL:   rdata = {12'd0, 1'b0, band_override_en, bypass, pd};
            ADDR_DIV:    rdata = {11'd0, p_refused, p};
            ADDR_BAND:   rdata = {13'd0, band_read};
            ADDR_STATUS: rdata = {stop_sticky, icode, state, cal_fail, lor_sticky, lol_sticky, locked};
            default:     rdata = 16'd0;
        endcase
    end

endmodule
