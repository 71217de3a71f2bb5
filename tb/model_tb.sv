// Long record of the modulator model through the chop logic, for the model benches.
// The parameters come from the block benches of one corner (benches/model.py).
`timescale 1ns / 1ps
module model_tb #(
    // input: DC_MV plus a sine of AMPLITUDE_MV on bin TONE_BIN of a RECORD-point record
    parameter real DC_MV = 0.0,
    parameter real AMPLITUDE_MV = 0.0,
    parameter int  TONE_BIN = 15,
    parameter int  RECORD = 65536,
    // DOUT is written from the PH1 rise FIRST_EDGE on; RST_N lifts before rise 33
    parameter int  FIRST_EDGE = 513
);
    localparam real TCLK_NS = 3906.25;
    localparam real PI = 3.14159265358979;

    logic ph1 = 1'b0;
    logic rst_n = 1'b0;
    logic chop_ota, chop_sys, dout, q;
    real  vin = 0.0;
    real  x1, x2;
    real  x1_peak = 0.0, x2_peak = 0.0;
    int   file;
    string path;

    chop_timing logic_core (.ph1, .rst_n, .q, .chop_ota, .chop_sys, .dout);
    // the model's parameters come from a defparam module that benches/model.py writes
    myschop_model loop_model (.ph1, .chop_sys, .vin, .q, .x1, .x2);

    initial begin
        if (!$value$plusargs("out=%s", path)) begin
            $display("model_tb: no +out=FILE given");
            $finish;
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("model_tb: cannot write %s", path);
            $finish;
        end

        for (int edge_count = 1; edge_count < FIRST_EDGE + RECORD; edge_count++) begin
            // input held for the cycle, as the sampling switches see it
            vin = 1e-3 * (DC_MV + AMPLITUDE_MV * $sin(2.0 * PI * TONE_BIN * (edge_count - FIRST_EDGE) / RECORD));
            if (edge_count == 33) rst_n = 1'b1;
            #(TCLK_NS / 2) ph1 = 1'b1;
            #1;
            if (edge_count >= FIRST_EDGE) $fdisplay(file, "%0d", dout);
            if (edge_count >= FIRST_EDGE && (x1 > x1_peak || -x1 > x1_peak)) x1_peak = x1 > 0 ? x1 : -x1;
            if (edge_count >= FIRST_EDGE && (x2 > x2_peak || -x2 > x2_peak)) x2_peak = x2 > 0 ? x2 : -x2;
            #(TCLK_NS / 2 - 1) ph1 = 1'b0;
        end
        $fclose(file);
        $display("x1_peak_v = %.4f", x1_peak);
        $display("x2_peak_v = %.4f", x2_peak);
        $finish;
    end
endmodule
