// Self-checking bench of the input multiplexer's select lines, through the logic's top.
`timescale 1ns / 1ps
module mux_select_tb;
    localparam real TCLK_NS = 3906.25;

    logic        ph1 = 1'b0;
    logic        rst_n = 1'b1;
    logic        q = 1'b0;
    logic [1:0]  channel = 2'd2;
    logic        chop_ota, chop_sys, dout, sinc3_strobe;
    logic signed [23:0] sinc3_word;
    logic [3:0]  sel;
    logic [15:0] lfsr = 16'hACE1;

    int          failures = 0;
    int          edge_count = 0;
    int          breaks = 0;
    int          selected[4] = '{0, 0, 0, 0};

    myschop_logic dut (.*);

    task automatic fail(input string what);
        failures++;
        $display("FAIL edge %0d: %s (channel %0d, sel %b)", edge_count, what, channel, sel);
    endtask

    // one PH1 cycle, CHANNEL set a quarter cycle before the rise
    task automatic step(input logic [1:0] next_channel);
        logic [3:0] sel_before;
        logic [3:0] wanted;
        #(TCLK_NS / 4) channel = next_channel;
        #(TCLK_NS / 4 - 1);
        sel_before = sel;
        wanted = 4'b0001 << channel;
        #1 ph1 = 1'b1;
        #1;
        edge_count++;

        if ($isunknown(sel)) fail("select unknown");
        else if ($countones(sel) > 1) fail("more than one line high");
        else if (sel_before == '0 && sel != wanted) fail("the wanted line did not rise after a break");
        else if (sel_before != '0 && sel_before == wanted && sel != sel_before) fail("line dropped with CHANNEL unchanged");
        else if (sel_before != '0 && sel_before != wanted && sel != '0) fail("no break on a channel change");

        if (sel_before != '0 && sel == '0) breaks++;
        foreach (selected[k]) if (sel[k]) selected[k]++;
        #(TCLK_NS / 2 - 1) ph1 = 1'b0;
    endtask

    initial begin
        logic [1:0] next;

        // reset holds every line low, even with the clock running
        #1 rst_n = 1'b0;
        #10;
        if (sel !== '0) fail("lines not low in reset");
        repeat (3) begin
            #(TCLK_NS / 2) ph1 = 1'b1;
            #1 if (sel !== '0) fail("line high in reset");
            #(TCLK_NS / 2 - 1) ph1 = 1'b0;
        end
        #(TCLK_NS / 8) rst_n = 1'b1;

        // the first rise after reset selects CHANNEL
        step(2'd2);
        if (sel !== 4'b0100) fail("channel 2 not selected at the first rise after reset");

        // held channel, then each change in both directions
        repeat (5) step(2'd2);
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++) begin
                repeat (3) step(2'(from));
                if (sel !== 4'b0001 << from) fail("line does not follow CHANNEL");
                step(2'(to));
                if (from != to && sel !== '0) fail("no break cycle");
                step(2'(to));
                if (sel !== 4'b0001 << to) fail("new line not high after one break cycle");
            end

        // CHANNEL changed again during the break, and random changes
        step(2'd0);
        if (sel !== '0) fail("no break from channel 3 to 0");
        step(2'd1);
        if (sel !== 4'b0010) fail("break cycle does not end on the latest CHANNEL");
        repeat (400) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            next = (lfsr[2:0] == 3'd0) ? lfsr[5:4] : channel;
            step(next);
        end

        // reset in the middle of a run
        #(TCLK_NS / 4) rst_n = 1'b0;
        #1 if (sel !== '0) fail("reset does not clear the lines");
        rst_n = 1'b1;

        if (breaks < 20) fail($sformatf("only %0d breaks seen", breaks));
        foreach (selected[k]) if (selected[k] == 0) fail($sformatf("channel %0d never selected", k));
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
