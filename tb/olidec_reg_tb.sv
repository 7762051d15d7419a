// Input register bench

`timescale 1ns / 1ps

module olidec_reg_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       load = 1'b0;
    logic [7:0] pcm = 8'h00;
    logic [4:0] gain_trim_in = 5'd0;
    logic [4:0] offset_trim_in = 5'd0;
    logic [5:0] ratio_trim_in = 6'b111011;
    logic       sign, lead, half;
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

    initial begin
        // Check the reset state, the smallest positive level
        // The ratio code is -5 during reset, so that a ratio register without reset shows.
        #12;
        expect_equal("reset sign", sign, 1);
        expect_equal("reset weight", weight, 7'b0000001);
        expect_equal("reset step", step, 0);
        expect_equal("reset lead", lead, 0);
        expect_equal("reset half", half, 1);
        expect_equal("reset gain trim", gain_trim, 0);
        expect_equal("reset offset trim", offset_trim, 0);
        expect_equal("reset ratio pos", ratio_pos, 0);
        expect_equal("reset ratio neg", ratio_neg, 0);
        // Icarus 13 gives 1 for $isunknown of this 35-bit concatenation with every bit known, so the check is split.
        if ($isunknown({sign, weight, step, lead, half, gain_trim, offset_trim}) || $isunknown({ratio_pos, ratio_neg})) begin
            failures++;
            $display("FAIL an output is unknown after reset");
        end
        rst_n = 1'b1;

        // Load every word and check its decode
        for (int word = 0; word < 256; word++) begin
            logic [7:0] decoded;
            logic [4:0] inverted;
            int chord;
            decoded = word[7:0] ^ 8'h55;
            inverted = ~word[4:0];
            chord = decoded[6:4];
            @(negedge clk);
            pcm = word[7:0];
            load = 1'b1;
            gain_trim_in = word[4:0];
            offset_trim_in = inverted;
            @(negedge clk);
            load = 1'b0;
            expect_equal($sformatf("word %02h sign", word), sign, decoded[7]);
            expect_equal($sformatf("word %02h weight", word), weight, chord == 0 ? 7'b1 : 7'b1 << (chord - 1));
            expect_equal($sformatf("word %02h step", word), step, decoded[3:0]);
            expect_equal($sformatf("word %02h lead", word), lead, chord != 0);
            expect_equal($sformatf("word %02h gain trim", word), gain_trim, word[4:0]);
            expect_equal($sformatf("word %02h offset trim", word), offset_trim, inverted);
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

        // Hold the word while LOAD is low
        @(negedge clk);
        pcm = 8'hAA;
        @(negedge clk);
        expect_equal("held step", step, 4'(8'hFF ^ 8'h55));
        $display("olidec_reg_tb: %0d failures", failures);
        $finish;
    end

endmodule
