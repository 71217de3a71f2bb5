// Select lines of the four-channel input multiplexer, break-before-make.
// SEL[k] high connects channel k. When CHANNEL changes, every line goes low
// for one PH1 cycle before the new line rises, so two channels are never
// shorted through the switches. Reset clears every line, and the line of
// CHANNEL rises at the first PH1 rise after RST_N is released.
module mux_select (
    input  logic       ph1,
    input  logic       rst_n,
    input  logic [1:0] channel,
    output logic [3:0] sel
);
    logic [3:0] wanted;

    assign wanted = 4'b0001 << channel;

    always_ff @(posedge ph1 or negedge rst_n) begin
        if (!rst_n)
            sel <= '0;
        else if (sel == '0)
            sel <= wanted;
        else if (sel != wanted)
            sel <= '0;
    end
endmodule
