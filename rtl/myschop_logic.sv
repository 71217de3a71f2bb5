// Logic of the channel: chop timing and demodulator, sinc3 decimator, input multiplexer select.
module myschop_logic (
    input  logic               ph1,
    input  logic               rst_n,
    input  logic               q,
    input  logic [1:0]         channel,
    output logic               chop_ota,
    output logic               chop_sys,
    output logic               dout,
    output logic signed [23:0] sinc3_word,
    output logic               sinc3_strobe,
    output logic [3:0]         sel
);
    chop_timing timing (
        .ph1,
        .rst_n,
        .q,
        .chop_ota,
        .chop_sys,
        .dout
    );

    sinc3 #(.RATIO(192), .WORD_WIDTH(24)) decimator (
        .ph1,
        .rst_n,
        .dout,
        .word  (sinc3_word),
        .strobe(sinc3_strobe)
    );

    mux_select input_select (
        .ph1,
        .rst_n,
        .channel,
        .sel
    );
endmodule
