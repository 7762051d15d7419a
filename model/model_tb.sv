// Olidec model driver

`timescale 1ns / 1ps

// Plays a list of words through the model and prints each settled output
// The list file (+words=FILE) holds one "word gain offset ratio hold_ns" line a word, the
// codes in decimal and two's complement by sign, and the output is read at the end of the hold.
module model_tb;

    localparam real PERIOD = 488.28125;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       load = 1'b1;
    logic [7:0] pcm = 8'hD5;
    logic [4:0] gain_trim_in = 5'd0;
    logic [4:0] offset_trim_in = 5'd0;
    logic [5:0] ratio_trim_in = 6'd0;
    real        outp;
    real        outn;

    olidec_model model (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    initial begin
        reg [8*256-1:0] path;
        integer handle, count, word, gain, offset, ratio;
        real hold;
        if (!$value$plusargs("words=%s", path)) $fatal(1, "model_tb: no +words=FILE");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model_tb: cannot open %0s", path);

        // Release reset away from a clock edge
        #(PERIOD * 2.25) rst_n = 1'b1;
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%d %d %d %d %f\n", word, gain, offset, ratio, hold);
            if (count == 5) begin
                if (word < 0 || word > 255 || gain < -16 || gain > 15 || offset < -16 || offset > 15 || ratio < -32 || ratio > 31)
                    $fatal(1, "model_tb: a code out of range in %0s", path);
                pcm = word;
                gain_trim_in = gain;
                offset_trim_in = offset;
                ratio_trim_in = ratio;
                #(hold);
                $display("word %0d vod %.9f", word, outp - outn);
            end else if (count != -1) begin
                $fatal(1, "model_tb: cannot read a line of %0s", path);
            end
        end
        $fclose(handle);
        $finish;
    end

endmodule
