// Reset test of the sequencer: every output bit known during and after reset, with and without a reference.
module reset_test;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        reg_write = 1'b0;
    logic [1:0]  reg_addr = 2'd3;
    logic [15:0] reg_wdata = 16'd0;
    logic [3:0]  q = 4'd0;
    logic        tick = 1'b0;
    logic        wide = 1'b0;

    logic [15:0] reg_rdata;
    logic        en;
    logic [1:0]  psel;
    logic        pen;
    logic        hold;
    logic [6:0]  ic;
    logic [2:0]  band;
    logic [3:0]  p;
    logic        cnt_en;
    logic        cnt_clr;
    logic        gate;
    logic        bypass;
    logic        lor;
    logic        locked;

    sequencer dut (.*);

    // output bits in one vector, so that each unknown bit is counted once
    localparam int WIDTH = 16 + 1 + 2 + 1 + 1 + 7 + 3 + 4 + 1 + 1 + 1 + 1 + 1 + 1;
    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;

    assign outputs = {reg_rdata, en, psel, pen, hold, ic, band, p, cnt_en, cnt_clr, gate,
                      bypass, lor, locked};

    task automatic sample;
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    task automatic reference_cycles(input int cycles);
        repeat (cycles) begin
            #10 clk = 1'b1;
            #10 clk = 1'b0;
            sample();
        end
    endtask

    int count;

    initial begin
        // in reset, with no clock at all
        #1 rst_n = 1'b0;
        #4 sample();
        for (int a = 0; a < 4; a++) begin
            reg_addr = 2'(a);
            #1 sample();
        end
        reg_addr = 2'd3;

        // released with no reference
        #13 rst_n = 1'b1;
        #20 sample();

        // reference running
        reference_cycles(8);
        for (int a = 0; a < 4; a++) begin
            reg_addr = 2'(a);
            #1 sample();
        end

        // reset again from a running state
        rst_n = 1'b0;
        #3 sample();
        reference_cycles(2);
        rst_n = 1'b1;
        reference_cycles(4);

        count = 0;
        for (int i = 0; i < WIDTH; i++)
            count += unknown[i];
        $display("reset_unknown_outputs = %0d", count);
        if (count != 0)
            $display("unknown output bits: %b", unknown);
        $finish;
    end

endmodule
