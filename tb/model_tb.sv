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
    parameter int  FIRST_EDGE = 513,

    parameter real VR = 0.3,
    parameter real A2 = 0.25,
    parameter real C1 = 2.0,
    parameter real C2 = 4.0,
    parameter real LEAK1 = 0.0,
    parameter real LEAK2 = 0.0,
    parameter real P0 = 0.0,
    parameter real P1 = 1.0,
    parameter real P2 = 0.0,
    parameter real P3 = 0.0,
    parameter real P4 = 0.0,
    parameter real S1 = 0.0,
    parameter real S2_START = 0.0,
    parameter real S3_START = 0.0,
    parameter real S2_END = 0.0,
    parameter real S3_END = 0.0,
    parameter real SLEW1 = 0.0,
    parameter real TAU1_NS = 0.0,
    parameter real TAU2_NS = 0.0,
    parameter real EPS1 = 0.0,
    parameter real EPS2 = 0.0,
    parameter real X1_CLIP = 0.0,
    parameter real X2_CLIP = 0.0,
    parameter real CMP_OFFSET = 0.0,
    parameter real CMP_HYST = 0.0,
    parameter real CMP_BAND = 0.0,
    parameter real VOS_RESIDUAL = 0.0,
    parameter real SIGMA_CS = 0.0,
    parameter real SIGMA_CREF = 0.0,
    parameter real SIGMA_OTA = 0.0,
    parameter real SIGMA_FLICKER = 0.0,
    parameter int  SEED = 1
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
    myschop_model #(
        .VR(VR), .A2(A2), .C1(C1), .C2(C2), .LEAK1(LEAK1), .LEAK2(LEAK2),
        .P0(P0), .P1(P1), .P2(P2), .P3(P3), .P4(P4),
        .S1(S1), .S2_START(S2_START), .S3_START(S3_START), .S2_END(S2_END), .S3_END(S3_END),
        .SLEW1(SLEW1), .TAU1_NS(TAU1_NS), .TAU2_NS(TAU2_NS), .EPS1(EPS1), .EPS2(EPS2),
        .X1_CLIP(X1_CLIP), .X2_CLIP(X2_CLIP),
        .CMP_OFFSET(CMP_OFFSET), .CMP_HYST(CMP_HYST), .CMP_BAND(CMP_BAND),
        .VOS_RESIDUAL(VOS_RESIDUAL),
        .SIGMA_CS(SIGMA_CS), .SIGMA_CREF(SIGMA_CREF), .SIGMA_OTA(SIGMA_OTA),
        .SIGMA_FLICKER(SIGMA_FLICKER), .SEED(SEED)
    ) loop_model (.ph1, .chop_sys, .vin, .q, .x1, .x2);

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
