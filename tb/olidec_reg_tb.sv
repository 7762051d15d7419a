// Input register bench

`timescale 1ns / 1ps

module olidec_reg_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       load = 1'b0;
    logic       law = 1'b1;
    logic [7:0] pcm = 8'h00;
    logic [4:0] gain_trim_in = 5'd0;
    logic [4:0] offset_trim_in = 5'd0;
    logic [5:0] ratio_trim_in = 6'b111011;
    logic       sign, weight_half, lead, half, subtract;
    logic [6:0] weight;
    logic [3:0] step;
    logic [4:0] gain_trim, offset_trim;
    logic [4:0] ratio_pos;
    logic [5:0] ratio_neg;
    int         failures = 0;

    olidec_reg dut (.*);

    always #5 clk = ~clk;

    // Check one output against its expected value
    task automatic expect_equal(input string name, input logic [7:0] got, input logic [7:0] want);
        if (got !== want) begin
            failures++;
            $display("FAIL %s: got %b, expected %b", name, got, want);
        end
    endtask

    // Expected lines of a word in a law
    // A-law: the even bits inverted, weight 1 for chords 0 and 1 and 2^(c-1) above, LEAD above
    // chord 0. Mu-law: the magnitude bits inverted, the half weight KH for chord 0 and 2^(c-1)
    // above, LEAD and SUB always. Neither law inverts the sign bit, and sign 1 is positive.
    typedef struct packed {
        logic       sign;
        logic [6:0] weight;
        logic       weight_half;
        logic [3:0] step;
        logic       lead;
        logic       subtract;
    } lines_t;

    function automatic lines_t expected_lines(input int word, input bit mu);
        lines_t lines;
        int chord, magnitude;
        lines.sign = word[7];
        magnitude = mu ? ~word & 8'h7F : (word ^ 8'h55) & 8'h7F;
        chord = magnitude >> 4;
        lines.step = magnitude & 15;
        lines.weight = chord == 0 ? (mu ? 7'b0 : 7'b1) : 7'b1 << (chord - 1);
        lines.weight_half = mu && chord == 0;
        lines.lead = mu || chord != 0;
        lines.subtract = mu;
        return lines;
    endfunction

    // Load a word in a law with trims and check every line of its decode
    task automatic load_and_check(input int word, input bit mu, input string label);
        lines_t want;
        logic [4:0] inverted;
        want = expected_lines(word, mu);
        inverted = ~word[4:0];
        @(negedge clk);
        pcm = word[7:0];
        law = mu;
        load = 1'b1;
        gain_trim_in = word[4:0];
        offset_trim_in = inverted;
        @(negedge clk);
        load = 1'b0;
        law = ~mu;
        expect_equal($sformatf("%0s word %02h sign", label, word[7:0]), sign, want.sign);
        expect_equal($sformatf("%0s word %02h weight", label, word[7:0]), weight, want.weight);
        expect_equal($sformatf("%0s word %02h weight half", label, word[7:0]), weight_half, want.weight_half);
        expect_equal($sformatf("%0s word %02h step", label, word[7:0]), step, want.step);
        expect_equal($sformatf("%0s word %02h lead", label, word[7:0]), lead, want.lead);
        expect_equal($sformatf("%0s word %02h half", label, word[7:0]), half, 1);
        expect_equal($sformatf("%0s word %02h subtract", label, word[7:0]), subtract, want.subtract);
        expect_equal($sformatf("%0s word %02h gain trim", label, word[7:0]), gain_trim, word[4:0]);
        expect_equal($sformatf("%0s word %02h offset trim", label, word[7:0]), offset_trim, inverted);
    endtask

    initial begin
        // Check the reset state, the smallest positive A-law level
        // The ratio code is -5 and LAW is mu-law during reset, so that a ratio register
        // without reset, or a decode that follows LAW in reset, shows.
        #12;
        expect_equal("reset sign", sign, 1);
        expect_equal("reset weight", weight, 7'b0000001);
        expect_equal("reset weight half", weight_half, 0);
        expect_equal("reset step", step, 0);
        expect_equal("reset lead", lead, 0);
        expect_equal("reset half", half, 1);
        expect_equal("reset subtract", subtract, 0);
        expect_equal("reset gain trim", gain_trim, 0);
        expect_equal("reset offset trim", offset_trim, 0);
        expect_equal("reset ratio pos", ratio_pos, 0);
        expect_equal("reset ratio neg", ratio_neg, 0);
        // Icarus 13 gives 1 for $isunknown of a long concatenation with every bit known, so the check is split.
        if ($isunknown({sign, weight, weight_half, step, lead, half, subtract}) || $isunknown({gain_trim, offset_trim})
                || $isunknown({ratio_pos, ratio_neg})) begin
            failures++;
            $display("FAIL an output is unknown after reset");
        end
        rst_n = 1'b1;

        // Load every word in each law and check its decode
        // LAW turns to the other law right after each load, which the held lines must ignore.
        for (int word = 0; word < 256; word++) load_and_check(word, 1'b0, "A-law");
        for (int word = 0; word < 256; word++) load_and_check(word, 1'b1, "mu-law");

        // Change the law on every load
        for (int word = 0; word < 256; word++) begin
            load_and_check(word, word[0], "alternating");
            load_and_check(word, ~word[0], "alternating");
        end

        // Check every ratio code, held until the clock edge and then split by sign
        for (int code = -32; code < 32; code++) begin
            logic [4:0] held_pos;
            logic [5:0] held_neg;
            @(negedge clk);
            held_pos = ratio_pos;
            held_neg = ratio_neg;
            ratio_trim_in = 6'(code);
            #1;
            expect_equal($sformatf("ratio code %0d pos before the edge", code), ratio_pos, held_pos);
            expect_equal($sformatf("ratio code %0d neg before the edge", code), ratio_neg, held_neg);
            @(negedge clk);
            expect_equal($sformatf("ratio code %0d pos", code), ratio_pos, code >= 0 ? code : 0);
            expect_equal($sformatf("ratio code %0d neg", code), ratio_neg, code < 0 ? -code : 0);
        end

        // Hold the word while LOAD is low and PCM and LAW change
        @(negedge clk);
        pcm = 8'hAA;
        law = 1'b1;
        @(negedge clk);
        expect_equal("held step", step, 4'(8'hFF ^ 8'h55));
        expect_equal("held subtract", subtract, 1'b0);
        $display("olidec_reg_tb: %0d failures", failures);
        $finish;
    end

endmodule
