// Reset test: every output must be known from reset on, even with Q and CHANNEL unknown.
`timescale 1ns / 1ps
module logic_reset_tb;
    localparam real TCLK_NS = 3906.25;

    logic        ph1 = 1'bx;
    logic        rst_n = 1'bx;
    logic        q = 1'bx;
    logic [1:0]  channel = 2'bxx;
    logic        chop_ota, chop_sys, dout, sinc3_strobe;
    logic signed [23:0] sinc3_word;
    logic [3:0]  sel;
    int          unknown = 0;

    myschop_logic dut (.*);

    task automatic count_unknown();
        if ($isunknown(chop_ota)) unknown++;
        if ($isunknown(chop_sys)) unknown++;
        if ($isunknown(dout)) unknown++;
        if ($isunknown(sinc3_word)) unknown++;
        if ($isunknown(sinc3_strobe)) unknown++;
        if ($isunknown(sel)) unknown++;
    endtask

    initial begin
        #5 rst_n = 1'b0;
        #5 count_unknown();

        // clock runs in reset with Q and CHANNEL unknown
        ph1 = 1'b0;
        repeat (4) begin
            #(TCLK_NS / 2) ph1 = 1'b1;
            #1 count_unknown();
            #(TCLK_NS / 2 - 1) ph1 = 1'b0;
        end

        // release; Q settles from the first decision on
        q = 1'b0;
        channel = 2'd1;
        #(TCLK_NS / 4) rst_n = 1'b1;
        for (int n = 0; n < 1200; n++) begin
            #(TCLK_NS / 2) ph1 = 1'b1;
            #1 count_unknown();
            q = ~q;
            if (n % 50 == 49) channel = channel + 2'd1;
            #(TCLK_NS / 2 - 1) ph1 = 1'b0;
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
