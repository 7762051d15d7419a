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

    // Wake delay of the nominal parameters, 5 us, in ns
    localparam real WAKE_DELAY = 5000.0;

    // Line codes of the two laws
    localparam bit ALAW = 1'b0;
    localparam bit MULAW = 1'b1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       load = 1'b0;
    logic       law = ALAW;
    logic       pd = 1'b0;
    logic [7:0] pcm = 8'hD5;
    logic [4:0] gain_trim_in = 5'd0;
    logic [4:0] offset_trim_in = 5'd0;
    logic [5:0] ratio_trim_in = 6'd0;
    real        outp;
    real        outn;

    olidec_model model (.*);

    // Run the clock, or hold it low while it is stopped
    bit clock_running = 1'b1;
    always #(PERIOD / 2.0) clk = clock_running ? ~clk : 1'b0;

    int checks = 0;
    int failures = 0;

    // Stop a run that hangs
    initial begin
        #(40.0e6);
        $fatal(1, "olidec_logic_tb: the bench did not finish within 40 ms");
    end

    // Give the ideal differential output of a word and trim codes in volts
    // Sign 1 is positive in both laws. A-law inverts the even bits of the line code, and its
    // level is n k units with n = 2q + 1 in chord 0 and 2q + 33 above, k = 1 in chords 0 and 1
    // and 2^(c-1) above. Mu-law inverts the seven magnitude bits, and its level is
    // (2q + 33) 2^(c-1) - 16.5 units. The ratio code moves the quad's modulation index.
    function automatic real ideal_level(input int word, input bit mu, input int gain, input int offset,
                                        input int ratio);
        int decoded, sign, chord, step, code;
        real weight, taken, share_one, share_two, quotient, index, level;
        if (mu) begin
            sign = (word >> 7) & 1;
            decoded = ~word & 8'h7F;
        end else begin
            decoded = word ^ 8'h55;
            sign = (decoded >> 7) & 1;
        end
        chord = (decoded >> 4) & 7;
        step = decoded & 15;
        if (mu) begin
            code = 2 * step + 33;
            weight = chord == 0 ? 0.5 : 1 << (chord - 1);
            taken = 16.5;
        end else begin
            code = chord == 0 ? 2 * step + 1 : 2 * step + 33;
            weight = chord <= 1 ? 1 : 1 << (chord - 1);
            taken = 0.0;
        end
        share_one = ratio >= 0 ? ratio * RATIO_STEP : 0.0;
        share_two = ratio < 0 ? -ratio * RATIO_STEP : 0.0;
        quotient = (1.0 - share_one) * (64 + code) / ((1.0 - share_two) * (64 - code));
        index = (quotient - 1.0) / (quotient + 1.0);
        level = (weight * 64.0 * index - taken) * UNIT_VOLTS * (1.0 + GAIN_STEP * gain);
        if (!sign) level = -level;
        return level + OFFSET_STEP * offset;
    endfunction

    // Give the name of a law
    function automatic string law_name(input bit mu);
        return mu ? "mu-law" : "A-law";
    endfunction

    // Compare the output with a level and count a miss
    task automatic check_level(input string label, input real want);
        real got, limit;
        got = outp - outn;
        limit = RELATIVE_LIMIT * (want < 0.0 ? -want : want) + ABSOLUTE_LIMIT;
        checks++;
        if (!(got - want <= limit && want - got <= limit)) begin
            failures++;
            $display("FAIL %0s: gives %.6f mV, expected %.6f mV within %.4f mV", label, got * 1000.0,
                want * 1000.0, limit * 1000.0);
        end
    endtask

    // Compare the output with the ideal level of a word and count a miss
    task automatic check(input string label, input int word, input bit mu, input int gain, input int offset,
                         input int ratio);
        check_level($sformatf("%0s, %0s word %02h gain %0d offset %0d ratio %0d", label, law_name(mu), word[7:0],
            gain, offset, ratio), ideal_level(word, mu, gain, offset, ratio));
    endtask

    // Drive the three trim codes, two's complement
    task automatic set_trims(input int gain, input int offset, input int ratio);
        gain_trim_in = gain[4:0];
        offset_trim_in = offset[4:0];
        ratio_trim_in = ratio[5:0];
    endtask

    // Load a word in a law on one clock edge, then let the output settle with LOAD low
    task automatic load_word(input int word, input bit mu);
        @(negedge clk);
        pcm = word[7:0];
        law = mu;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        repeat (SETTLE_CLOCKS) @(negedge clk);
    endtask

    // Load every word of a law in one order and check each
    task automatic sweep_words(input bit mu, input bit descending);
        int failures_before;
        string order;
        failures_before = failures;
        order = descending ? "descending" : "ascending";
        $display("olidec_logic_tb: every %0s word in %0s order", law_name(mu), order);
        for (int count = 0; count < 256; count++) begin
            int word;
            word = descending ? 255 - count : count;
            load_word(word, mu);
            check(order, word, mu, 0, 0, 0);
        end
        $display("olidec_logic_tb: %0d failures in %0s %0s order", failures - failures_before, law_name(mu), order);
    endtask

    // Words of both signs at the ends and the middle of the range, A-law and then mu-law
    // The mu-law words hold both zeros (0xFF, 0x7F), the first step of chord 0 (0xFE, 0x7E),
    // the ends of chord 7 (0x8F, 0x80, 0x00) and a middle word (0xC6).
    int trim_words [16] = '{8'hD5, 8'h55, 8'hAA, 8'h2A, 8'hA5, 8'h25, 8'hE3, 8'h9C,
                            8'hFF, 8'h7F, 8'hFE, 8'h7E, 8'h8F, 8'h80, 8'h00, 8'hC6};
    bit  trim_laws [16] = '{0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1};

    // Trim codes that pass through, with the extremes of each
    int trim_codes [12][3] = '{
        '{-16, 0, 0}, '{15, 0, 0}, '{0, -16, 0}, '{0, 15, 0}, '{0, 0, -32}, '{0, 0, 31},
        '{-16, -16, -32}, '{15, 15, 31}, '{-16, 15, 31}, '{15, -16, -32}, '{7, -5, 11}, '{-3, 9, -19}
    };

    initial begin
        int unsigned seed;
        int failures_before;
        int held;
        real not_a_number;
        seed = 32'd4096;

        // Release reset away from a clock edge
        #(PERIOD * 2.25);
        rst_n = 1'b1;

        // Load every word of each law in both orders
        sweep_words(ALAW, 0);
        sweep_words(ALAW, 1);
        sweep_words(MULAW, 0);
        sweep_words(MULAW, 1);

        // Change the law between loads
        // Each word goes in mu-law and then in A-law, in a shuffled order, so that every load
        // changes the law and each law's decode must follow.
        failures_before = failures;
        $display("olidec_logic_tb: every word in both laws, the law changing between loads");
        for (int count = 0; count < 256; count++) begin
            int word;
            word = (count * 167 + 61) % 256;
            load_word(word, MULAW);
            check("mu-law after A-law", word, MULAW, 0, 0, 0);
            load_word(word, ALAW);
            check("A-law after mu-law", word, ALAW, 0, 0, 0);
        end
        $display("olidec_logic_tb: %0d failures with the law changing", failures - failures_before);

        // Hold a word with LOAD low while PCM and LAW change on every clock
        failures_before = failures;
        $display("olidec_logic_tb: holding words with LOAD low");
        foreach (trim_words[index]) begin
            load_word(trim_words[index], trim_laws[index]);
            for (int clock = 0; clock < 8; clock++) begin
                @(negedge clk);
                pcm = $urandom(seed);
                law = $urandom(seed);
            end
            check("held", trim_words[index], trim_laws[index], 0, 0, 0);
        end
        $display("olidec_logic_tb: %0d failures while holding", failures - failures_before);

        // Pass each set of trim codes through, without a new load first
        failures_before = failures;
        $display("olidec_logic_tb: trim codes");
        held = $size(trim_words) - 1;
        foreach (trim_codes[set]) begin
            set_trims(trim_codes[set][0], trim_codes[set][1], trim_codes[set][2]);
            repeat (SETTLE_CLOCKS + 1) @(negedge clk);
            check("trims held", trim_words[held], trim_laws[held], trim_codes[set][0], trim_codes[set][1],
                trim_codes[set][2]);
            foreach (trim_words[index]) begin
                load_word(trim_words[index], trim_laws[index]);
                check("trims", trim_words[index], trim_laws[index], trim_codes[set][0], trim_codes[set][1],
                    trim_codes[set][2]);
            end
        end
        set_trims(0, 0, 0);
        $display("olidec_logic_tb: %0d failures with trims", failures - failures_before);

        // Power down with the clock running and LOAD low
        failures_before = failures;
        $display("olidec_logic_tb: power-down with the clock running");
        load_word(8'h2A, ALAW);
        check("before power-down", 8'h2A, ALAW, 0, 0, 0);
        #(PERIOD / 3.0);
        pd = 1'b1;
        #(1000.0);
        check_level("in power-down, clock running", 0.0);
        pcm = 8'hAA;
        #(10000.0);
        check_level("in power-down after 10 us, clock running", 0.0);
        pd = 1'b0;
        #(WAKE_DELAY - 500.0);
        check_level("waking, 0.5 us before the wake delay ends", 0.0);
        #(500.0 + SETTLE_CLOCKS * PERIOD);
        check("awake, held", 8'h2A, ALAW, 0, 0, 0);

        // Power down with the clock stopped, LOAD high and the inputs changing
        // The register keeps its word, and the output returns to it after the wake delay.
        $display("olidec_logic_tb: power-down with the clock stopped");
        load_word(8'h9A, MULAW);
        check("before power-down", 8'h9A, MULAW, 0, 0, 0);
        clock_running = 1'b0;
        #(PERIOD / 3.0);
        pd = 1'b1;
        #(1000.0);
        check_level("in power-down, clock stopped", 0.0);
        pcm = 8'h00;
        law = ALAW;
        load = 1'b1;
        #(20000.0);
        check_level("in power-down after 20 us, clock stopped", 0.0);
        pd = 1'b0;
        #(WAKE_DELAY - 500.0);
        check_level("waking with the clock stopped, 0.5 us before the wake delay ends", 0.0);
        #(500.0 + SETTLE_CLOCKS * PERIOD);
        check("awake with the clock stopped, held", 8'h9A, MULAW, 0, 0, 0);
        load = 1'b0;
        clock_running = 1'b1;
        repeat (SETTLE_CLOCKS) @(negedge clk);
        check("clock restarted, held", 8'h9A, MULAW, 0, 0, 0);

        // Leave PD unknown, which the model shows as outputs that are not a number
        pd = 1'bx;
        #(100.0);
        checks++;
        not_a_number = outp - outn;
        if (not_a_number == not_a_number) begin
            failures++;
            $display("FAIL an unknown PD gives %.6f mV, not an unknown level", not_a_number * 1000.0);
        end
        pd = 1'b0;
        #(WAKE_DELAY + SETTLE_CLOCKS * PERIOD);
        check("awake after an unknown PD", 8'h9A, MULAW, 0, 0, 0);
        $display("olidec_logic_tb: %0d failures around power-down", failures - failures_before);

        // Reset in the middle of a mu-law sequence with trims applied
        // Reset clears the trims too, so the output goes to A-law word 0xD5 untrimmed, which is
        // mu-law word 0xFE as well.
        failures_before = failures;
        $display("olidec_logic_tb: reset in the middle of a sequence");
        set_trims(15, -16, 31);
        load_word(8'h80, MULAW);
        check("before reset", 8'h80, MULAW, 15, -16, 31);
        @(negedge clk);
        pcm = 8'h00;
        load = 1'b1;
        #(PERIOD / 4.0);
        rst_n = 1'b0;
        repeat (SETTLE_CLOCKS + 1) @(negedge clk);
        check("in reset", 8'hD5, ALAW, 0, 0, 0);
        check("in reset", 8'hFE, MULAW, 0, 0, 0);

        // Release reset with LOAD low and zero trims, then apply trims to the held word
        load = 1'b0;
        set_trims(0, 0, 0);
        #(PERIOD / 4.0);
        rst_n = 1'b1;
        repeat (SETTLE_CLOCKS) @(negedge clk);
        check("after reset", 8'hD5, ALAW, 0, 0, 0);
        set_trims(-16, 15, -32);
        repeat (SETTLE_CLOCKS) @(negedge clk);
        check("after reset with trims", 8'hD5, ALAW, -16, 15, -32);
        $display("olidec_logic_tb: %0d failures around reset", failures - failures_before);

        $display("olidec_logic_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
