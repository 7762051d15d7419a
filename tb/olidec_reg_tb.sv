// Input register bench

`timescale 1ns / 1ps

module olidec_reg_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       load = 1'b0;
    logic [7:0] pcm = 8'h00;
    logic [4:0] gain_trim_in = 5'd0;
    logic [4:0] offset_trim_in = 5'd0;
    logic       sign, lead, half;
    logic [6:0] weight;
    logic [3:0] step;
    logic [4:0] gain_trim, offset_trim;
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
        #12;
        expect_equal("reset sign", sign, 1);
        expect_equal("reset weight", weight, 7'b0000001);
        expect_equal("reset step", step, 0);
        expect_equal("reset lead", lead, 0);
        expect_equal("reset half", half, 1);
        expect_equal("reset gain trim", gain_trim, 0);
        expect_equal("reset offset trim", offset_trim, 0);
        if ($isunknown({sign, weight, step, lead, half, gain_trim, offset_trim})) begin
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

        // Hold the word while LOAD is low
        @(negedge clk);
        pcm = 8'hAA;
        @(negedge clk);
        expect_equal("held step", step, 4'(8'hFF ^ 8'h55));
        $display("olidec_reg_tb: %0d failures", failures);
        $finish;
    end

endmodule
