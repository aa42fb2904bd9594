`timescale 1ns / 1ps

module sherot_model #(
    parameter real STEP_NS = 0.5
) (
    input  logic       clk,
    input  logic [6:0] sel_top,
    input  logic [6:0] sel_mid,
    input  logic [2:0] sel_lsb,
    output real        vout
);

    // one die at one corner, read from the file named by +parameters=
    real current_top [7];
    real current_mid [7];
    real current_lsb [3];
    real output_resistance;
    real load_p;
    real load_n;
    real time_constant_ns;
    real delay_ns;

    // nominal weights in lsb, for the output conductance
    localparam real WEIGHT_TOP = 64.0;
    localparam real WEIGHT_MID = 8.0;
    localparam real FULL_SCALE = 511.0;

    // parameter file
    // Lines are "name index value", so a file in another order still reads right.
    // current_lsb 0 is the 125 nA cell, which sel_lsb[0] steers.
    initial begin : read_parameters
        string path;
        integer file;
        integer index;
        integer count;
        integer seen;
        reg [8*24:1] name;
        real value;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "no +parameters= file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "can't open %0s", path);
        seen = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %g\n", name, index, value);
            if (count != 3)
                $fatal(1, "%0s: garbled line after %0d values", path, seen);
            case (name)
                "current_top": if (index >= 0 && index < 7) current_top[index] = value; else $fatal(1, "bad index %0d", index);
                "current_mid": if (index >= 0 && index < 7) current_mid[index] = value; else $fatal(1, "bad index %0d", index);
                "current_lsb": if (index >= 0 && index < 3) current_lsb[index] = value; else $fatal(1, "bad index %0d", index);
                "output_resistance": output_resistance = value;
                "load_p": load_p = value;
                "load_n": load_n = value;
                "time_constant_ns": time_constant_ns = value;
                "delay_ns": delay_ns = value;
                default: $fatal(1, "%0s: unknown parameter %0s", path, name);
            endcase
            seen = seen + 1;
        end
        $fclose(file);
        if (seen != 22)
            $fatal(1, "%0s: %0d values, expected 22", path, seen);
        if (time_constant_ns <= 0.0 || output_resistance <= 0.0 || load_p <= 0.0 || load_n <= 0.0)
            $fatal(1, "%0s: a resistance or the time constant is not positive", path);
    end

    // settled output of one selection
    // Each side takes its units' current less what its own output conductance
    // draws back, and the conductance of a unit follows its nominal weight.
    function automatic real settled(input logic [6:0] top, input logic [6:0] mid, input logic [2:0] lsb);
        real current_p;
        real current_n;
        real weight_p;
        real conductance_p;
        real conductance_n;
        current_p = 0.0;
        current_n = 0.0;
        weight_p = 0.0;
        for (int unit = 0; unit < 7; unit++) begin
            if (top[unit]) begin
                current_p += current_top[unit];
                weight_p += WEIGHT_TOP;
            end else
                current_n += current_top[unit];
            if (mid[unit]) begin
                current_p += current_mid[unit];
                weight_p += WEIGHT_MID;
            end else
                current_n += current_mid[unit];
        end
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            if (lsb[bit_index]) begin
                current_p += current_lsb[bit_index];
                weight_p += real'(1 << bit_index);
            end else
                current_n += current_lsb[bit_index];
        end
        conductance_p = weight_p / FULL_SCALE / output_resistance;
        conductance_n = (FULL_SCALE - weight_p) / FULL_SCALE / output_resistance;
        return load_p * current_p / (1.0 + load_p * conductance_p)
             - load_n * current_n / (1.0 + load_n * conductance_n);
    endfunction

    // switching and settling
    // The latches open on the rising edge, so the switches take the selection
    // that the register launched half a period earlier. After the delay the
    // output follows one pole, held over each step at its value mid-step, so
    // that the staircase keeps the exponential's area. It is left at the
    // target once 20 time constants have passed.
    localparam real SETTLED_TIME_CONSTANTS = 20.0;
    logic settling = 1'b0;

    initial vout = 0.0;

    // a busy step process would miss the edge without a word, and the flag
    // changes after the edge, so the check reads the state before it
    always @(posedge clk)
        if (settling)
            $fatal(1, "a rising edge came before the output had settled");

    always @(posedge clk) begin : edge_step
        real target;
        real start_value;
        integer steps;
        target = settled(sel_top, sel_mid, sel_lsb);
        steps = $rtoi(SETTLED_TIME_CONSTANTS * time_constant_ns / STEP_NS) + 1;
        settling <= 1'b1;
        #(delay_ns);
        start_value = vout;
        for (int step = 0; step < steps; step++) begin
            vout = target + (start_value - target) * $exp(-(step + 0.5) * STEP_NS / time_constant_ns);
            #(STEP_NS);
        end
        vout = target;
        settling <= 1'b0;
    end

endmodule
