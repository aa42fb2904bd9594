`timescale 1ns / 1ps

module sherot_logic_bench;

    localparam real PERIOD_NS = 250.0;
    localparam real HALF_NS = PERIOD_NS / 2.0;
    localparam integer CODES = 512;
    localparam integer ENTRIES = 2 * CODES;
    localparam integer SHOWN = 8;

    // accumulated rotation stream
    localparam integer SCRAMBLED = 4096;
    localparam integer RAMP_HOLD = 4;
    localparam integer RAMP = RAMP_HOLD * CODES;
    localparam integer SAMPLES = ENTRIES + SCRAMBLED + RAMP;
    localparam integer RESETS = 2;
    localparam integer RESET_PERIODS = 2;
    localparam integer STEPS = SAMPLES + RESETS * RESET_PERIODS;
    localparam integer RESET_CHECKS = 4 + RESETS * (RESET_PERIODS + 2);
    localparam logic [15:0] SEED = 16'hace1;

    // output scale of the equal-unit parameter file
    localparam real LOAD_OHM = 4000.0;
    localparam real LSB_AMPERE = 125.0e-9;
    localparam real TOLERANCE_LSB = 1.0e-3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       dem_en = 1'bx;
    logic       dem_acc = 1'bx;
    logic [8:0] code = 'x;
    logic [6:0] sel_top;
    logic [6:0] sel_mid;
    logic [2:0] sel_lsb;
    real        vout;

    // Icarus misreads $isunknown on a concatenation, so it is given one named vector.
    wire [16:0] outputs = {sel_top, sel_mid, sel_lsb};

    sherot_logic logic_block (
        .clk     (clk),
        .rst_n   (rst_n),
        .dem_en  (dem_en),
        .dem_acc (dem_acc),
        .code    (code),
        .sel_top (sel_top),
        .sel_mid (sel_mid),
        .sel_lsb (sel_lsb)
    );

    sherot_model model (
        .clk     (clk),
        .sel_top (sel_top),
        .sel_mid (sel_mid),
        .sel_lsb (sel_lsb),
        .vout    (vout)
    );

    always #(HALF_NS) clk = ~clk;

    integer failures = 0;
    integer reset_unknowns = 0;
    integer shown = 0;
    integer selection_checks = 0;
    integer output_checks = 0;
    integer reset_checks = 0;

    // one step a period: a sample, or a period under reset
    logic [8:0] step_code [STEPS];
    logic       step_dem [STEPS];
    logic       step_acc [STEPS];
    logic       step_reset [STEPS];
    integer     step_top [STEPS];
    integer     step_mid [STEPS];
    logic       failed [STEPS];

    // ring rule
    // Unit u follows, at rotation zero, bit 0 for u = 0, bit 1 for u = 1 and 2,
    // and bit 2 for u = 3 to 6. Rotation r moves that pattern r units up the ring.
    function automatic logic [6:0] ring_pattern(input logic [2:0] value, input integer rotation);
        logic [6:0] ring;
        integer source;
        for (int unit = 0; unit < 7; unit++) begin
            source = (unit - rotation % 7 + 7) % 7;
            if (source == 0)
                ring[unit] = value[0];
            else if (source < 3)
                ring[unit] = value[1];
            else
                ring[unit] = value[2];
        end
        return ring;
    endfunction

    function automatic integer units_on(input logic [6:0] ring);
        integer count;
        count = 0;
        for (int unit = 0; unit < 7; unit++)
            if (ring[unit] === 1'b1)
                count++;
        return count;
    endfunction

    function automatic integer unknown_bits(input logic [16:0] value);
        integer count;
        count = 0;
        for (int bit_index = 0; bit_index < 17; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    function automatic string mode_name(input integer step);
        if (step_reset[step])
            return "under reset";
        if (!step_dem[step])
            return "rotation off";
        if (!step_acc[step])
            return "rotation on";
        return $sformatf("accumulated, rotations %0d and %0d", step_top[step], step_mid[step]);
    endfunction

    task automatic report(input string line);
        if (shown < SHOWN)
            $display("fail: %0s", line);
        shown++;
    endtask

    // stimulus
    // Every code rotating, then held, then the accumulated mode on a scrambled
    // stream whose controls change in windows, and on a slow ramp. A reset
    // lands in each of the last two while the sums are running.
    function automatic logic [15:0] scramble(input logic [15:0] state);
        for (int shift = 0; shift < 9; shift++)
            state = {state[14:0], state[15] ^ state[13] ^ state[12] ^ state[10]};
        return state;
    endfunction

    task automatic add_step(inout integer step, input logic [8:0] value, input logic dem, input logic acc);
        step_code[step] = value;
        step_dem[step] = dem;
        step_acc[step] = acc;
        step_reset[step] = 1'b0;
        step++;
    endtask

    task automatic add_reset(inout integer step);
        repeat (RESET_PERIODS) begin
            step_code[step] = '0;
            step_dem[step] = 1'b0;
            step_acc[step] = 1'b0;
            step_reset[step] = 1'b1;
            step++;
        end
    endtask

    task automatic build_stream;
        integer step;
        logic [15:0] state;
        logic dem;
        logic acc;
        step = 0;

        for (int entry = 0; entry < ENTRIES; entry++)
            add_step(step, entry % CODES, entry < CODES, 1'b0);

        state = SEED;
        for (int sample = 0; sample < SCRAMBLED; sample++) begin
            state = scramble(state);
            if (sample == 2500)
                add_reset(step);
            dem = 1'b1;
            acc = 1'b1;
            if (sample >= 1000 && sample < 1200)
                acc = 1'b0;
            else if (sample >= 2000 && sample < 2200)
                dem = 1'b0;
            else if (sample >= 2600 && sample < 3100) begin
                dem = state[15] | state[11];
                acc = state[14] | state[10];
            end
            add_step(step, state[8:0], dem, acc);
        end

        for (int sample = 0; sample < RAMP; sample++) begin
            if (sample == RAMP / 2)
                add_reset(step);
            add_step(step, sample / RAMP_HOLD, 1'b1, 1'b1);
        end

        if (step != STEPS)
            $fatal(1, "the stream holds %0d steps, expected %0d", step, STEPS);
    endtask

    // reference rotations
    // Each ring keeps the plain total of its bits since the mode was entered,
    // taken modulo 7 only when read. The counts prove that the stream enters
    // and leaves the mode every way, that the sums part from LW-DEM, and that
    // each reset lands on running sums.
    task automatic expect_rotations;
        integer total_top;
        integer total_mid;
        integer previous;
        integer accumulated;
        integer apart;
        integer cleared;
        integer entered [3];
        integer left [3];
        integer state;
        logic [8:0] value;
        total_top = 0;
        total_mid = 0;
        previous = 0;
        accumulated = 0;
        apart = 0;
        cleared = 0;
        for (int kind = 0; kind < 3; kind++) begin
            entered[kind] = 0;
            left[kind] = 0;
        end

        // states: 0 rotation off, 1 LW-DEM, 2 under reset, 3 accumulated
        for (int step = 0; step < STEPS; step++) begin
            value = step_code[step];
            if (step_reset[step]) begin
                state = 2;
                total_top = 0;
                total_mid = 0;
                step_top[step] = 0;
                step_mid[step] = 0;
            end else if (step_dem[step] && step_acc[step]) begin
                state = 3;
                total_top += value[5:3];
                total_mid += value[2:0];
                step_top[step] = total_top % 7;
                step_mid[step] = total_mid % 7;
                accumulated++;
                if (step_top[step] != value[5:3] % 7 || step_mid[step] != value[2:0] % 7)
                    apart++;
            end else begin
                state = step_dem[step];
                total_top = 0;
                total_mid = 0;
                step_top[step] = step_dem[step] ? value[5:3] : 0;
                step_mid[step] = step_dem[step] ? value[2:0] : 0;
            end
            if (step > 0 && state == 3 && previous != 3)
                entered[previous]++;
            if (step > 0 && state != 3 && previous == 3) begin
                left[state]++;
                if (state == 2 && step_top[step - 1] + step_mid[step - 1] > 0)
                    cleared++;
            end
            previous = state;
        end

        $display("stream: %0d samples in the accumulated mode, %0d of them apart from LW-DEM", accumulated, apart);
        $display("stream: mode entered from off %0d, LW-DEM %0d and reset %0d times", entered[0], entered[1], entered[2]);
        $display("stream: mode left to off %0d, LW-DEM %0d and reset %0d times, %0d resets on sums not zero",
                 left[0], left[1], left[2], cleared);
        if (accumulated == 0 || apart == 0 || entered[0] == 0 || entered[1] == 0 || entered[2] == 0
                || left[0] == 0 || left[1] == 0 || left[2] != RESETS || cleared != RESETS)
            $fatal(1, "the stream misses a way into or out of the accumulated mode");
    endtask

    // selection of one sample, just after its falling edge
    task automatic check_selection(input integer step);
        logic [8:0] value;
        logic [6:0] top_expected;
        logic [6:0] mid_expected;
        value = step_code[step];
        top_expected = ring_pattern(value[8:6], step_top[step]);
        mid_expected = ring_pattern(value[5:3], step_mid[step]);
        selection_checks++;

        if (units_on(sel_top) != value[8:6] || sel_top !== top_expected) begin
            failed[step] = 1'b1;
            report($sformatf("step %0d, code %0d, %0s: sel_top %b, expected %b", step, value, mode_name(step), sel_top, top_expected));
        end
        if (units_on(sel_mid) != value[5:3] || sel_mid !== mid_expected) begin
            failed[step] = 1'b1;
            report($sformatf("step %0d, code %0d, %0s: sel_mid %b, expected %b", step, value, mode_name(step), sel_mid, mid_expected));
        end
        if (sel_lsb !== value[2:0]) begin
            failed[step] = 1'b1;
            report($sformatf("step %0d, code %0d, %0s: sel_lsb %b, expected %b", step, value, mode_name(step), sel_lsb, value[2:0]));
        end
    endtask

    // settled output of one step, just before the rising edge after the one that took it
    // A period under reset must read code 0.
    task automatic check_output(input integer step);
        real level;
        integer expected;
        expected = step_reset[step] ? 0 : step_code[step];
        level = (vout / (LOAD_OHM * LSB_AMPERE) + 511.0) / 2.0;
        output_checks++;
        if (!(level >= expected - TOLERANCE_LSB && level <= expected + TOLERANCE_LSB)) begin
            failed[step] = 1'b1;
            report($sformatf("step %0d, code %0d, %0s: output reads code %.6f", step, expected, mode_name(step), level));
        end
    endtask

    // outputs under and just after reset
    task automatic check_reset(input string moment);
        integer unknown;
        unknown = unknown_bits(outputs);
        if ($isunknown(outputs) != (unknown > 0))
            $fatal(1, "$isunknown and the bitwise count disagree %0s", moment);
        reset_unknowns += unknown;
        reset_checks++;
        if (outputs !== 17'd0) begin
            failures++;
            report($sformatf("%0s: outputs %b, expected all zero", moment, outputs));
        end
    endtask

    // A reset in the stream holds every input at x, and the step after it
    // releases rst_n half a period before its own falling edge.
    task automatic apply(input integer step);
        if (step_reset[step]) begin
            if (rst_n) begin
                rst_n = 1'b0;
                code = 'x;
                dem_en = 1'bx;
                dem_acc = 1'bx;
                #1 check_reset($sformatf("step %0d, reset asserted in the stream", step));
            end
        end else begin
            if (!rst_n) begin
                rst_n = 1'b1;
                #1 check_reset($sformatf("step %0d, reset released in the stream", step));
            end
            code = step_code[step];
            dem_en = step_dem[step];
            dem_acc = step_acc[step];
        end
    endtask

    initial begin : run
        build_stream();
        expect_rotations();
        for (int step = 0; step < STEPS; step++)
            failed[step] = 1'b0;

        // The register takes x on its first falling edge. Seeing it proves
        // that the unknown count can see an unknown output at all.
        @(negedge clk);
        #1;
        if (!$isunknown(outputs) || unknown_bits(outputs) != 17)
            $fatal(1, "outputs are known before any reset, so the reset test can't see unknowns");

        // reset with unknown inputs over two falling edges
        @(posedge clk);
        #2 rst_n = 1'b0;
        #1 check_reset("reset asserted");
        repeat (2) begin
            @(negedge clk);
            #1 check_reset("reset held over a falling edge");
        end
        @(posedge clk);
        #1 rst_n = 1'b1;
        #1 check_reset("reset released");
        apply(0);

        // every step, one a period
        for (int step = 0; step <= STEPS; step++) begin
            @(negedge clk);
            #1;
            if (step < STEPS) begin
                if (step_reset[step])
                    check_reset($sformatf("step %0d, reset held over a falling edge in the stream", step));
                else
                    check_selection(step);
            end
            #(HALF_NS - 2.0);
            if (step >= 1)
                check_output(step - 1);
            #3;
            if (step + 1 < STEPS)
                apply(step + 1);
        end

        if (selection_checks != SAMPLES || output_checks != STEPS || reset_checks != RESET_CHECKS)
            $fatal(1, "checks run: %0d selections, %0d outputs, %0d under reset",
                   selection_checks, output_checks, reset_checks);
        for (int step = 0; step < STEPS; step++)
            if (failed[step])
                failures++;
        if (shown > SHOWN)
            $display("fail: %0d more not shown", shown - SHOWN);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
