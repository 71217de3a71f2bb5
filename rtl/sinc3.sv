// Sinc3 decimator of the demodulated bitstream, by 192 on PH1.
// Three integrators take DOUT as +1 or -1 at every PH1 rise, and on every
// 192nd rise three combs difference the last integrator. The registers wrap
// around in two's complement, which is harmless because the combs' result
// always fits. Vr is 192^3 = 7077888 LSB of WORD, and STROBE is high for the
// PH1 cycle in which a new WORD appears.
module sinc3 #(
    parameter int unsigned RATIO = 192,
    parameter int unsigned WIDTH = 3 * $clog2(RATIO) + 1,
    parameter int unsigned WORD_WIDTH = 24
) (
    input  logic                         ph1,
    input  logic                         rst_n,
    input  logic                         dout,
    output logic signed [WORD_WIDTH-1:0] word,
    output logic                         strobe
);
    localparam int unsigned COUNT_WIDTH = $clog2(RATIO);

    // The combs run on count 1 and the first three words are held back, so the
    // first word out covers decisions 1 to 574 after reset and never the reset
    // value of DOUT.
    localparam logic [COUNT_WIDTH-1:0] DECIMATE = 1;
    localparam int unsigned SKIPPED = 3;

    logic [COUNT_WIDTH-1:0] count;
    logic [1:0]             skipped;
    logic [WIDTH-1:0]       integrator1, integrator2, integrator3;
    logic [WIDTH-1:0]       comb1_delay, comb2_delay, comb3_delay;
    logic [WIDTH-1:0]       comb1, comb2, comb3;
    logic [WIDTH-1:0]       sample;

    assign sample = dout ? WIDTH'(1) : {WIDTH{1'b1}};

    // integrators at the PH1 rate
    always_ff @(posedge ph1 or negedge rst_n) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + sample;
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // combs at the word rate
    assign comb1 = integrator3 - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    always_ff @(posedge ph1 or negedge rst_n) begin
        if (!rst_n) begin
            count       <= '0;
            skipped     <= '0;
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            word        <= '0;
            strobe      <= 1'b0;
        end else begin
            count  <= (count == COUNT_WIDTH'(RATIO - 1)) ? '0 : count + 1'b1;
            strobe <= 1'b0;
            if (count == DECIMATE) begin
                comb1_delay <= integrator3;
                comb2_delay <= comb1;
                comb3_delay <= comb2;
                if (skipped == 2'(SKIPPED)) begin
                    word   <= WORD_WIDTH'(comb3);
                    strobe <= 1'b1;
                end else begin
                    skipped <= skipped + 1'b1;
                end
            end
        end
    end
endmodule
