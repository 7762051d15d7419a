// Olidec model driver

`timescale 1ns / 1ps

// Plays a list of words through the model and prints each settled output
// The list file (+words=FILE) holds one "word gain offset ratio hold_ns" line a word, the
// codes in decimal and two's complement by sign, and the output is read at the end of the hold.
// The law (+law=0 for A-law, +law=1 for mu-law, A-law by default) holds for the whole run.
module model_tb;

    localparam real PERIOD = 488.28125;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       load = 1'b1;
    logic       law = 1'b0;
    logic       pd = 1'b0;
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
        reg [8*8-1:0] law_text;
        integer handle, count, word, gain, offset, ratio;
        real hold;
        if (!$value$plusargs("law=%s", law_text)) law_text = "0";
        if (law_text == "0") law = 1'b0;
        else if (law_text == "1") law = 1'b1;
        else $fatal(1, "model_tb: +law=%0s is neither 0 (A-law) nor 1 (mu-law)", law_text);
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
