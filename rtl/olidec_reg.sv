// Olidec input register

`timescale 1ns / 1ps

module olidec_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       law,
    input  logic [7:0] pcm,
    input  logic [4:0] gain_trim_in,
    input  logic [4:0] offset_trim_in,
    input  logic [5:0] ratio_trim_in,
    output logic       sign,
    output logic [6:0] weight,
    output logic       weight_half,
    output logic [3:0] step,
    output logic       lead,
    output logic       half,
    output logic       subtract,
    output logic [4:0] gain_trim,
    output logic [4:0] offset_trim,
    output logic [4:0] ratio_pos,
    output logic [5:0] ratio_neg
);

    // Undo the line code of the law
    // A-law inverts the even bits. Mu-law inverts the magnitude bits and keeps the sign bit,
    // so that sign 1 is positive in both laws.
    logic [7:0] decoded;
    assign decoded = law ? {pcm[7], ~pcm[6:0]} : pcm ^ 8'h55;

    logic [2:0] chord;
    assign chord = decoded[6:4];

    // Map a chord to its one-hot weight
    // A-law chords 0 and 1 share weight 1. Mu-law chord 0 has the half weight on its own line.
    function automatic logic [6:0] chord_weight(input logic [2:0] c, input logic mu);
        logic [6:0] w;
        w = 7'b0;
        if (c != 3'd0) w[c - 3'd1] = 1'b1;
        else if (!mu) w[0] = 1'b1;
        return w;
    endfunction

    // Split the two's complement ratio code into its D1 and D2 shares.
    // The negation of -32 gives 6'b100000, the magnitude 32 that ratio_neg carries.
    logic       ratio_negative;
    logic [5:0] ratio_magnitude;
    assign ratio_negative  = ratio_trim_in[5];
    assign ratio_magnitude = -ratio_trim_in;

    // Register every output, so that all switches move on one edge.
    // Reset gives the smallest positive A-law level (word 0xD5), which is +1 unit in either law.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sign        <= 1'b1;
            weight      <= 7'b0000001;
            weight_half <= 1'b0;
            step        <= 4'd0;
            lead        <= 1'b0;
            half        <= 1'b1;
            subtract    <= 1'b0;
            gain_trim   <= 5'd0;
            offset_trim <= 5'd0;
            ratio_pos   <= 5'd0;
            ratio_neg   <= 6'd0;
        end else begin
            half        <= 1'b1;
            gain_trim   <= gain_trim_in;
            offset_trim <= offset_trim_in;
            ratio_pos   <= ratio_negative ? 5'd0 : ratio_trim_in[4:0];
            ratio_neg   <= ratio_negative ? ratio_magnitude : 6'd0;
            if (load) begin
                sign        <= decoded[7];
                weight      <= chord_weight(chord, law);
                weight_half <= law && chord == 3'd0;
                step        <= decoded[3:0];
                lead        <= law || chord != 3'd0;
                subtract    <= law;
            end
        end
    end

endmodule
