// Olidec real-number model

`timescale 1ns / 1ps

module olidec_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       law,
    input  logic       pd,
    input  logic [7:0] pcm,
    input  logic [4:0] gain_trim_in,
    input  logic [4:0] offset_trim_in,
    input  logic [5:0] ratio_trim_in,
    output real        outp,
    output real        outn
);

    // Input register, as built
    logic       sign;
    logic [6:0] weight;
    logic       weight_half;
    logic [3:0] step;
    logic       lead;
    logic       half;
    logic       subtract;
    logic [4:0] gain_trim;
    logic [4:0] offset_trim;
    logic [4:0] ratio_pos;
    logic [5:0] ratio_neg;

    olidec_reg register (
        .clk(clk), .rst_n(rst_n), .load(load), .law(law), .pcm(pcm),
        .gain_trim_in(gain_trim_in), .offset_trim_in(offset_trim_in), .ratio_trim_in(ratio_trim_in),
        .sign(sign), .weight(weight), .weight_half(weight_half), .step(step), .lead(lead), .half(half),
        .subtract(subtract),
        .gain_trim(gain_trim), .offset_trim(offset_trim), .ratio_pos(ratio_pos), .ratio_neg(ratio_neg)
    );

    // Parameters, from the block runs of one corner
    real tail_current [0:6];
    real tail_half;
    real subtract_current;
    real gain_step;
    real x_gain;
    real x_offset;
    real area_ratio;
    real ratio_unit;
    real transimpedance;
    real output_offset;
    real offset_step;
    real time_constant;
    real slew_rate;
    real common_mode;
    real wake_delay;

    // Read the parameter file named by +params=FILE, one "name value" a line
    // A missing, unknown or unreadable entry stops the simulation.
    initial begin : read_parameters
        reg [8*256-1:0] path;
        reg [8*64-1:0] name;
        real value;
        integer handle, count, found;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "olidec_model: no +params=FILE");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "olidec_model: cannot open %0s", path);
        found = 0;
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s %f\n", name, value);
            if (count == 2) begin
                case (name)
                    "tail_k1":        begin tail_current[0] = value; found = found | (1 << 0);  end
                    "tail_k2":        begin tail_current[1] = value; found = found | (1 << 1);  end
                    "tail_k4":        begin tail_current[2] = value; found = found | (1 << 2);  end
                    "tail_k8":        begin tail_current[3] = value; found = found | (1 << 3);  end
                    "tail_k16":       begin tail_current[4] = value; found = found | (1 << 4);  end
                    "tail_k32":       begin tail_current[5] = value; found = found | (1 << 5);  end
                    "tail_k64":       begin tail_current[6] = value; found = found | (1 << 6);  end
                    "gain_step":      begin gain_step = value;       found = found | (1 << 7);  end
                    "x_gain":         begin x_gain = value;          found = found | (1 << 8);  end
                    "x_offset":       begin x_offset = value;        found = found | (1 << 9);  end
                    "area_ratio":     begin area_ratio = value;      found = found | (1 << 10); end
                    "ratio_unit":     begin ratio_unit = value;      found = found | (1 << 11); end
                    "transimpedance": begin transimpedance = value;  found = found | (1 << 12); end
                    "output_offset":  begin output_offset = value;   found = found | (1 << 13); end
                    "offset_step":    begin offset_step = value;     found = found | (1 << 14); end
                    "time_constant":  begin time_constant = value;   found = found | (1 << 15); end
                    "slew_rate":      begin slew_rate = value;       found = found | (1 << 16); end
                    "common_mode":    begin common_mode = value;     found = found | (1 << 17); end
                    "tail_kh":        begin tail_half = value;       found = found | (1 << 18); end
                    "subtract":       begin subtract_current = value; found = found | (1 << 19); end
                    "wake_delay":     begin wake_delay = value;      found = found | (1 << 20); end
                    default: $fatal(1, "olidec_model: unknown parameter %0s in %0s", name, path);
                endcase
            end else if (count != -1) begin
                $fatal(1, "olidec_model: cannot read a line of %0s", path);
            end
        end
        $fclose(handle);
        if (found != 21'h1fffff) $fatal(1, "olidec_model: %0s lacks parameters (found mask %h)", path, found);
        if (time_constant <= 0.0 || slew_rate <= 0.0) $fatal(1, "olidec_model: time constant and slew rate must be positive");
        if (wake_delay < 0.0) $fatal(1, "olidec_model: the wake delay must not be negative");
    end

    // Signed value of a two's complement trim code
    function automatic integer signed_code(input logic [5:0] code, input integer width);
        integer value;
        value = code & ((1 << width) - 1);
        if (value >= (1 << (width - 1))) value = value - (1 << width);
        return value;
    endfunction

    // Settled differential output of the registered word and trims
    // H counts the step cells steered to D1, so D1 carries (64 + H) h and D2 (64 - H) h.
    // The ratio trim sends a share of one diode's current to the emitter node, and the quad
    // splits the tail in the ratio of its diodes' currents times its area ratio. The mu-law
    // subtraction takes a current off the product, and the gain trim scales both.
    function automatic real settled_output();
        real steered, diode_one, diode_two, index, scale, tail, taken, level;
        integer chord_index;
        steered   = (half ? 1.0 : 0.0) + 2.0 * step + (lead ? 32.0 : 0.0);
        diode_one = (64.0 + steered) * (1.0 - ratio_unit * ratio_pos);
        diode_two = (64.0 - steered) * (1.0 - ratio_unit * ratio_neg);
        index     = (area_ratio * diode_one - diode_two) / (area_ratio * diode_one + diode_two);
        index     = x_gain * index + x_offset;
        chord_index = 0;
        for (int bit_index = 0; bit_index < 7; bit_index++) begin
            if (weight[bit_index]) chord_index = bit_index;
        end
        scale = 1.0 + gain_step * signed_code({1'b0, gain_trim}, 5);
        tail  = (weight_half ? tail_half : tail_current[chord_index]) * scale;
        taken = subtract ? subtract_current * scale : 0.0;
        level = transimpedance * (tail * index - taken);
        if (!sign) level = -level;
        return level + output_offset + offset_step * signed_code({1'b0, offset_trim}, 5);
    endfunction

    // Power-down
    // PD acts at once and has no register. The output stays at zero from PD's rise until
    // wake_delay after its fall. An unknown PD gives outputs that are not a number.
    real wake_time = 0.0;
    always @(negedge pd) wake_time = $realtime + wake_delay * 1e9;

    // Follow the settled output with one pole and a slew limit, in 10 ns steps
    localparam real STEP_SECONDS = 10e-9;
    real differential = 0.0;
    always #10 begin
        real change;
        if (pd !== 1'b0 || $realtime < wake_time) begin
            differential = 0.0;
        end else begin
            change = (settled_output() - differential) * STEP_SECONDS / time_constant;
            if (change > slew_rate * STEP_SECONDS) change = slew_rate * STEP_SECONDS;
            if (change < -slew_rate * STEP_SECONDS) change = -slew_rate * STEP_SECONDS;
            differential = differential + change;
        end
    end

    // Drive the pins, at the common mode while PD is high
    real not_a_number;
    initial not_a_number = $bitstoreal(64'h7ff8000000000000);
    real shown;
    assign shown = pd === 1'b1 ? 0.0 : pd === 1'b0 ? differential : not_a_number;

    assign outp = common_mode + shown / 2.0;
    assign outn = common_mode - shown / 2.0;

endmodule
