// Self-checking bench of the sinc3 decimator, through the logic's top.
`timescale 1ns / 1ps
module sinc3_tb;
    localparam real    TCLK_NS = 3906.25;
    localparam real    VR = 0.3;
    localparam int     RATIO = 192;
    localparam int     TAPS = 3 * RATIO - 2;
    localparam int     FIRST_STROBE = 3 * RATIO + 2;
    localparam longint FULL_SCALE = longint'(RATIO) * RATIO * RATIO;
    localparam real    TOLERANCE_V = 0.00025;

    logic        ph1 = 1'b0;
    logic        rst_n = 1'b1;
    logic [1:0]  channel = 2'd0;
    logic        q, q_model;
    logic        q_random = 1'b0;
    logic        use_model = 1'b0;
    logic        chop_ota, chop_sys, dout, sinc3_strobe;
    logic signed [23:0] sinc3_word;
    logic [3:0]  sel;
    real         vin = 0.0;
    real         x1, x2;
    logic [30:0] prbs = 31'h2545_F491;

    int          failures = 0;
    int          edge_count = 0;
    int          words_checked = 0;
    int          next_strobe;
    logic signed [23:0] held_word;
    longint      weight[TAPS];
    int          bits[$];
    int          sys_edges[$];
    int          strobe_edges[$];
    longint      words[$];
    int          dc_mv[5] = '{-150, 0, 150, -190, 190};

    assign q = use_model ? q_model : q_random;

    myschop_logic dut (.*);
    myschop_model loop_model (.ph1, .chop_sys, .vin, .q(q_model), .x1, .x2);

    task automatic fail(input string what);
        failures++;
        $display("FAIL edge %0d: %s", edge_count, what);
    endtask

    // sinc3 weights, three boxcars of RATIO convolved
    function automatic longint boxcar3(input int j);
        longint sum = 0;
        for (int k = 0; k <= 2 * RATIO - 2; k++)
            if (j - k >= 0 && j - k < RATIO)
                sum += (k + 1 < 2 * RATIO - 1 - k) ? k + 1 : 2 * RATIO - 1 - k;
        return sum;
    endfunction

    // word expected at edge E: decisions seen at edges E-3 down to E-3-(TAPS-1)
    function automatic longint reference(input int strobe_edge);
        longint sum = 0;
        for (int j = 0; j < TAPS; j++)
            sum += weight[j] * (bits[strobe_edge - 3 - j] ? 1 : -1);
        return sum;
    endfunction

    // sinc2-weighted mean over the 192 decisions that follow a system-chop edge
    function automatic real decode(input int first);
        real num = 0.0, den = 0.0, w;
        for (int i = 0; i < RATIO; i++) begin
            w = (i + 1 < RATIO - i) ? i + 1 : RATIO - i;
            num += w * (bits[first + i] ? 1.0 : -1.0);
            den += w;
        end
        return VR * num / den;
    endfunction

    // one PH1 cycle; bits[e] is DOUT as the decimator takes it at edge e
    task automatic step();
        logic sys_before;
        #(TCLK_NS / 2 - 1);
        bits.push_back(dout);
        sys_before = chop_sys;
        #1 ph1 = 1'b1;
        #1;
        edge_count++;
        if (chop_sys !== sys_before) sys_edges.push_back(edge_count);

        if (sinc3_strobe === 1'b1) begin
            if (edge_count != next_strobe)
                fail($sformatf("strobe at edge %0d, expected %0d", edge_count, next_strobe));
            else if (longint'(sinc3_word) != reference(edge_count))
                fail($sformatf("word %0d, reference %0d", sinc3_word, reference(edge_count)));
            strobe_edges.push_back(edge_count);
            words.push_back(sinc3_word);
            held_word = sinc3_word;
            next_strobe += RATIO;
            words_checked++;
        end else begin
            if (sinc3_strobe !== 1'b0) fail("strobe unknown");
            if (edge_count == next_strobe) fail("strobe missing");
            if (sinc3_word !== held_word) fail("word moved without a strobe");
            if (edge_count == next_strobe) next_strobe += RATIO;
        end

        #(TCLK_NS / 2 - 1) ph1 = 1'b0;
        prbs = {prbs[29:0], prbs[30] ^ prbs[27]};
        q_random = prbs[0];
    endtask

    task automatic restart();
        #(TCLK_NS / 4) rst_n = 1'b0;
        #10;
        if (sinc3_strobe !== 1'b0 || sinc3_word !== '0) fail("word or strobe not cleared by reset");
        rst_n = 1'b1;
        edge_count = 0;
        bits = {0};
        sys_edges = {};
        strobe_edges = {};
        words = {};
        held_word = '0;
        next_strobe = FIRST_STROBE;
        #(TCLK_NS / 2 - TCLK_NS / 4 - 10);
    endtask

    initial begin
        int   checked;
        int   strobe_edge;
        int   start;
        int   first;
        int   distance;
        real  sinc3_v, sinc2_v;
        longint total;

        total = 0;
        foreach (weight[j]) begin
            weight[j] = boxcar3(j);
            total += weight[j];
        end
        if (total != FULL_SCALE) fail("weights do not add up to 192^3");

        // pseudo-random bitstream
        restart();
        repeat (FIRST_STROBE + 12 * RATIO) step();
        if (strobe_edges.size() != 13 || strobe_edges[0] != FIRST_STROBE)
            fail($sformatf("%0d words on the random stream, first at edge %0d",
                           strobe_edges.size(), strobe_edges.size() ? strobe_edges[0] : -1));

        // modulator bitstream, 150 mV at 600 Hz
        use_model = 1'b1;
        restart();
        checked = words_checked;
        for (int n = 0; n < FIRST_STROBE + 12 * RATIO; n++) begin
            vin = 0.15 * $sin(2.0 * 3.14159265358979 * 600.0 * n * TCLK_NS * 1e-9);
            step();
        end
        if (words_checked - checked != 13) fail("wrong number of words on the modulator stream");

        // DC inputs against the sinc2 decode of a chop period inside the window
        foreach (dc_mv[k]) begin
            vin = dc_mv[k] * 1e-3;
            start = edge_count;
            checked = words_checked;
            while (words_checked - checked < 6) step();
            strobe_edge = strobe_edges[strobe_edges.size() - 1];
            if (strobe_edge - 3 - (TAPS - 1) <= start + 2 * RATIO) fail("DC window too early");
            first = -1;
            foreach (sys_edges[i]) begin
                distance = sys_edges[i] + 2 + RATIO / 2 - (strobe_edge - 3 - TAPS / 2);
                if (distance < 0) distance = -distance;
                if (distance <= RATIO / 4) first = sys_edges[i] + 2;
            end
            if (first < 0) begin
                fail("no system-chop period in the middle of the window");
            end else begin
                sinc3_v = VR * real'(words[words.size() - 1]) / real'(FULL_SCALE);
                sinc2_v = decode(first);
                if (sinc3_v - sinc2_v > TOLERANCE_V || sinc2_v - sinc3_v > TOLERANCE_V)
                    fail($sformatf("sinc3 %.5f V, sinc2 %.5f V at %0d mV", sinc3_v, sinc2_v, dc_mv[k]));
            end
        end

        $display("failures = %0d", failures);
        $finish;
    end
endmodule
