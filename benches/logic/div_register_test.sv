// Every value written to the divider register, of which only 6 to 10 may be taken.
module div_register_test;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        reg_write = 1'b0;
    logic [1:0]  reg_addr = 2'd1;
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

    always #10 clk = ~clk;

    int          errors = 0;
    logic [3:0]  expected = 4'd10;
    logic        legal;

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        for (int value = 0; value < 65536; value++) begin
            reg_wdata = value[15:0];
            reg_write = 1'b1;
            @(negedge clk);
            reg_write = 1'b0;
            legal = value >= 6 && value <= 10;
            if (legal)
                expected = value[3:0];
            if (reg_rdata !== {11'd0, !legal, expected}) begin
                if (errors < 10)
                    $display("write 0x%04h: div reads 0x%04h", value[15:0], reg_rdata);
                errors++;
            end
        end

        $display("div_register_errors = %0d", errors);
        $finish;
    end

endmodule
