// Olidec logic bench

`timescale 1ns / 1ps

// Drives the register inside the real-number model and checks the settled output
// Run with +params= the nominal parameter file, with which the model's output equals the
// companded ideal. Each check compares outp - outn with the ideal level that this bench
// computes, within 0.05% of the level plus 0.05 mV.
module olidec_logic_tb;

    localparam real PERIOD = 488.28125;
    localparam real UNIT_VOLTS = 1.0 / 4096.0;
    localparam real GAIN_STEP = 0.008;
    localparam real OFFSET_STEP = 0.001;
    localparam real RATIO_STEP = 1.0 / 192.0;
    localparam real RELATIVE_LIMIT = 0.0005;
    localparam real ABSOLUTE_LIMIT = 0.00005;

    // Clocks from a load to a check, 3.2 us against the model's 160 ns time constant
    localparam int SETTLE_CLOCKS = 6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       load = 1'b0;
    logic [7:0] pcm = 8'hD5;
    logic [4:0] gain_trim_in = 5'd0;
    logic [4:0] offset_trim_in = 5'd0;
    logic [5:0] ratio_trim_in = 6'd0;
    real        outp;
    real        outn;

    olidec_model model (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    int checks = 0;
    int failures = 0;

    // Stop a run that hangs
    initial begin
        #(20.0e6);
        $fatal(1, "olidec_logic_tb: the bench did not finish within 20 ms");
    end

    // Give the ideal differential output of a word and trim codes in volts
    // Sign 1 is positive. The ratio code moves the quad's modulation index.
    function automatic real ideal_level(input int word, input int gain, input int offset, input int ratio);
        int decoded, sign, chord, step, code, weight;
        real share_one, share_two, quotient, index, level;
        decoded = word ^ 8'h55;
        sign = (decoded >> 7) & 1;
        chord = (decoded >> 4) & 7;
        step = decoded & 15;
        code = chord == 0 ? 2 * step + 1 : 2 * step + 33;
        weight = chord <= 1 ? 1 : 1 << (chord - 1);
        share_one = ratio >= 0 ? ratio * RATIO_STEP : 0.0;
        share_two = ratio < 0 ? -ratio * RATIO_STEP : 0.0;
        quotient = (1.0 - share_one) * (64 + code) / ((1.0 - share_two) * (64 - code));
        index = (quotient - 1.0) / (quotient + 1.0);
        level = weight * 64.0 * index * UNIT_VOLTS * (1.0 + GAIN_STEP * gain);
        if (!sign) level = -level;
        return level + OFFSET_STEP * offset;
    endfunction

    // Compare the output with the ideal level and count a miss
    task automatic check(input string label, input int word, input int gain, input int offset, input int ratio);
        real want, got, limit;
        want = ideal_level(word, gain, offset, ratio);
        got = outp - outn;
        limit = RELATIVE_LIMIT * (want < 0.0 ? -want : want) + ABSOLUTE_LIMIT;
        checks++;
        if (!(got - want <= limit && want - got <= limit)) begin
            failures++;
            $display("FAIL %0s: word %02h gain %0d offset %0d ratio %0d gives %.6f mV, expected %.6f mV within %.4f mV",
                label, word[7:0], gain, offset, ratio, got * 1000.0, want * 1000.0, limit * 1000.0);
        end
    endtask

    // Drive the three trim codes, two's complement
    task automatic set_trims(input int gain, input int offset, input int ratio);
        gain_trim_in = gain[4:0];
        offset_trim_in = offset[4:0];
        ratio_trim_in = ratio[5:0];
    endtask

    // Load a word on one clock edge, then let the output settle with LOAD low
    task automatic load_word(input int word);
        @(negedge clk);
        pcm = word[7:0];
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        repeat (SETTLE_CLOCKS) @(negedge clk);
    endtask

    // Words of both signs at the ends and the middle of the range
    int trim_words [8] = '{8'hD5, 8'h55, 8'hAA, 8'h2A, 8'hA5, 8'h25, 8'hE3, 8'h9C};

    // Trim codes that pass through, with the extremes of each
    int trim_codes [12][3] = '{
        '{-16, 0, 0}, '{15, 0, 0}, '{0, -16, 0}, '{0, 15, 0}, '{0, 0, -32}, '{0, 0, 31},
        '{-16, -16, -32}, '{15, 15, 31}, '{-16, 15, 31}, '{15, -16, -32}, '{7, -5, 11}, '{-3, 9, -19}
    };

    initial begin
        int unsigned seed;
        int failures_before;
        seed = 32'd4096;

        // Release reset away from a clock edge
        #(PERIOD * 2.25);
        rst_n = 1'b1;

        // Load every word in ascending order
        failures_before = failures;
        $display("olidec_logic_tb: every word in ascending order");
        for (int word = 0; word < 256; word++) begin
            load_word(word);
            check("ascending", word, 0, 0, 0);
        end
        $display("olidec_logic_tb: %0d failures in ascending order", failures - failures_before);

        // Load every word in descending order
        failures_before = failures;
        $display("olidec_logic_tb: every word in descending order");
        for (int word = 255; word >= 0; word--) begin
            load_word(word);
            check("descending", word, 0, 0, 0);
        end
        $display("olidec_logic_tb: %0d failures in descending order", failures - failures_before);

        // Hold a word with LOAD low while PCM changes on every clock
        failures_before = failures;
        $display("olidec_logic_tb: holding words with LOAD low");
        foreach (trim_words[index]) begin
            load_word(trim_words[index]);
            for (int clock = 0; clock < 8; clock++) begin
                @(negedge clk);
                pcm = $urandom(seed);
            end
            check("held", trim_words[index], 0, 0, 0);
        end
        $display("olidec_logic_tb: %0d failures while holding", failures - failures_before);

        // Pass each set of trim codes through, without a new load first
        failures_before = failures;
        $display("olidec_logic_tb: trim codes");
        foreach (trim_codes[set]) begin
            set_trims(trim_codes[set][0], trim_codes[set][1], trim_codes[set][2]);
            repeat (SETTLE_CLOCKS + 1) @(negedge clk);
            check("trims held", trim_words[7], trim_codes[set][0], trim_codes[set][1], trim_codes[set][2]);
            foreach (trim_words[index]) begin
                load_word(trim_words[index]);
                check("trims", trim_words[index], trim_codes[set][0], trim_codes[set][1], trim_codes[set][2]);
            end
        end
        $display("olidec_logic_tb: %0d failures with trims", failures - failures_before);

        // Reset in the middle of a sequence with trims applied
        // Reset clears the trims too, so the output goes to word 0xD5 untrimmed.
        failures_before = failures;
        $display("olidec_logic_tb: reset in the middle of a sequence");
        set_trims(15, -16, 31);
        load_word(8'hAA);
        check("before reset", 8'hAA, 15, -16, 31);
        @(negedge clk);
        pcm = 8'h2A;
        load = 1'b1;
        #(PERIOD / 4.0);
        rst_n = 1'b0;
        repeat (SETTLE_CLOCKS + 1) @(negedge clk);
        check("in reset", 8'hD5, 0, 0, 0);

        // Release reset with LOAD low and zero trims, then apply trims to the held word
        load = 1'b0;
        set_trims(0, 0, 0);
        #(PERIOD / 4.0);
        rst_n = 1'b1;
        repeat (SETTLE_CLOCKS) @(negedge clk);
        check("after reset", 8'hD5, 0, 0, 0);
        set_trims(-16, 15, -32);
        repeat (SETTLE_CLOCKS) @(negedge clk);
        check("after reset with trims", 8'hD5, -16, 15, -32);
        $display("olidec_logic_tb: %0d failures around reset", failures - failures_before);

        $display("olidec_logic_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
