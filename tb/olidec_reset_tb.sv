// Olidec reset bench

`timescale 1ns / 1ps

// Asserts reset in the middle of activity and counts the outputs left unknown
// The register alone and the model (with its own register) see the same inputs. Each output
// bit of the register, and each of the model's two outputs, counts once if it is X or Z (or,
// for a real, not a number or infinite) at any check after reset is asserted. PD has no reset,
// and an unknown PD makes the model's output unknown by design, so PD takes known values only.
// It moves at random before reset and stays low from the unknown inputs on, so that the later
// checks see the model's output awake.
module olidec_reset_tb;

    localparam real PERIOD = 488.28125;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       load = 1'bx;
    logic       law = 1'bx;
    logic       pd = 1'b0;
    logic [7:0] pcm = 8'bx;
    logic [4:0] gain_trim_in = 5'bx;
    logic [4:0] offset_trim_in = 5'bx;
    logic [5:0] ratio_trim_in = 6'bx;
    logic       sign, weight_half, lead, half, subtract;
    logic [6:0] weight;
    logic [3:0] step;
    logic [4:0] gain_trim, offset_trim;
    logic [4:0] ratio_pos;
    logic [5:0] ratio_neg;
    real        outp;
    real        outn;

    olidec_reg register (.*);
    olidec_model model (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // Outputs found unknown, one flag a bit or real
    localparam int BITS = 37;
    logic [BITS-1:0] unknown_bits = '0;
    logic            unknown_outp = 1'b0;
    logic            unknown_outn = 1'b0;
    int              checks = 0;
    int              unknown_count;

    // Give whether a real is not a number or infinite
    function automatic logic not_a_level(input real value);
        return (value != value) || (value > 1.0e300) || (value < -1.0e300);
    endfunction

    // Flag every output that is unknown now
    // Each bit is checked alone, as Icarus 13 can misjudge $isunknown of a long concatenation.
    task automatic check_outputs(input string moment);
        logic [BITS-1:0] outputs;
        int found;
        outputs = {sign, weight, weight_half, step, lead, half, subtract, gain_trim, offset_trim, ratio_pos, ratio_neg};
        found = 0;
        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown_bits[bit_index] = 1'b1;
                found++;
            end
        end
        if (not_a_level(outp)) begin
            unknown_outp = 1'b1;
            found++;
        end
        if (not_a_level(outn)) begin
            unknown_outn = 1'b1;
            found++;
        end
        checks++;
        $display("olidec_reset_tb: %0s, %0d unknown (outp %f, outn %f)", moment, found, outp, outn);
    endtask

    // Activity of the data inputs
    typedef enum {QUIET, KNOWN, MIXED, UNKNOWN} activity_mode;
    activity_mode mode = QUIET;

    // Give every data input a random value, or X
    // In unknown mode LOAD stays high, so that every register takes unknown data before reset.
    // PD is high a quarter of the time in mixed mode and low otherwise.
    int unsigned seed = 32'd20480;
    task automatic drive_inputs(input bit unknown);
        pd = mode == MIXED && $urandom(seed) % 4 == 0;
        if (unknown) begin
            load = mode == UNKNOWN ? 1'b1 : 1'bx;
            law = 1'bx;
            pcm = 8'bx;
            gain_trim_in = 5'bx;
            offset_trim_in = 5'bx;
            ratio_trim_in = 6'bx;
        end else begin
            load = $urandom(seed);
            law = $urandom(seed);
            pcm = $urandom(seed);
            gain_trim_in = $urandom(seed);
            offset_trim_in = $urandom(seed);
            ratio_trim_in = $urandom(seed);
        end
    endtask

    // Change the data inputs at random times, a few in each clock period
    // In mixed mode a quarter of the changes give X, and in unknown mode all of them do.
    initial begin : toggle_inputs
        wait (mode != QUIET);
        forever begin
            #($urandom(seed) % 400 + 50);
            drive_inputs(mode == UNKNOWN || (mode == MIXED && $urandom(seed) % 4 == 0));
        end
    end

    initial begin
        // Leave every input unknown, then start the activity without reset
        #(PERIOD * 3.1);
        rst_n = 1'b1;
        mode = MIXED;
        #(PERIOD * 6.8);

        // Load unknown words and trims, so that a register that reset leaves alone shows
        mode = UNKNOWN;
        drive_inputs(1'b1);
        #(PERIOD * 1.5);

        // Assert reset between clock edges while the inputs keep moving
        // The inputs then stay unknown through reset, so that a register without reset shows.
        $display("olidec_reset_tb: asserting reset at %0t ps", $time);
        rst_n = 1'b0;
        #1;
        check_outputs("just after reset is asserted");
        #(PERIOD * 3.0);
        check_outputs("after three clocks in reset");
        #(3000.0);
        check_outputs("after 3 us in reset");

        // Release reset away from a clock edge and keep known inputs moving
        mode = KNOWN;
        drive_inputs(1'b0);
        @(negedge clk);
        #(PERIOD / 4.0);
        rst_n = 1'b1;
        $display("olidec_reset_tb: releasing reset at %0t ps", $time);
        #(PERIOD * 2.0);
        check_outputs("two clocks after release");
        #(3000.0);
        check_outputs("3 us after release");

        // Count each unknown output once
        unknown_count = unknown_outp + unknown_outn;
        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            unknown_count += unknown_bits[bit_index];
        end
        $display("olidec_reset_tb: %0d checks, %0d unknown outputs", checks, unknown_count);
        $finish;
    end

endmodule
