`timescale 1ns / 1ps

module sherot_logic_bench;

    localparam real PERIOD_NS = 250.0;
    localparam real HALF_NS = PERIOD_NS / 2.0;
    localparam integer CODES = 512;
    localparam integer ENTRIES = 2 * CODES;
    localparam integer SHOWN = 8;

    // output scale of the equal-unit parameter file
    localparam real LOAD_OHM = 4000.0;
    localparam real LSB_AMPERE = 125.0e-9;
    localparam real TOLERANCE_LSB = 1.0e-3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       dem_en = 1'bx;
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
    logic   failed [ENTRIES];

    function automatic logic [8:0] entry_code(input integer entry);
        return entry % CODES;
    endfunction

    function automatic logic entry_rotating(input integer entry);
        return entry < CODES;
    endfunction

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

    function automatic string mode_name(input integer entry);
        return entry_rotating(entry) ? "rotation on" : "rotation off";
    endfunction

    task automatic report(input string line);
        if (shown < SHOWN)
            $display("fail: %0s", line);
        shown++;
    endtask

    // selection of one entry, just after its falling edge
    task automatic check_selection(input integer entry);
        logic [8:0] value;
        integer rotation_top;
        integer rotation_mid;
        logic [6:0] top_expected;
        logic [6:0] mid_expected;
        value = entry_code(entry);
        rotation_top = entry_rotating(entry) ? value[5:3] : 0;
        rotation_mid = entry_rotating(entry) ? value[2:0] : 0;
        top_expected = ring_pattern(value[8:6], rotation_top);
        mid_expected = ring_pattern(value[5:3], rotation_mid);
        selection_checks++;

        if (units_on(sel_top) != value[8:6] || sel_top !== top_expected) begin
            failed[entry] = 1'b1;
            report($sformatf("code %0d, %0s: sel_top %b, expected %b", value, mode_name(entry), sel_top, top_expected));
        end
        if (units_on(sel_mid) != value[5:3] || sel_mid !== mid_expected) begin
            failed[entry] = 1'b1;
            report($sformatf("code %0d, %0s: sel_mid %b, expected %b", value, mode_name(entry), sel_mid, mid_expected));
        end
        if (sel_lsb !== value[2:0]) begin
            failed[entry] = 1'b1;
            report($sformatf("code %0d, %0s: sel_lsb %b, expected %b", value, mode_name(entry), sel_lsb, value[2:0]));
        end
    endtask

    // settled output of one entry, just before the rising edge after the one that took it
    task automatic check_output(input integer entry);
        real level;
        level = (vout / (LOAD_OHM * LSB_AMPERE) + 511.0) / 2.0;
        output_checks++;
        if (!(level >= entry_code(entry) - TOLERANCE_LSB && level <= entry_code(entry) + TOLERANCE_LSB)) begin
            failed[entry] = 1'b1;
            report($sformatf("code %0d, %0s: output reads code %.6f", entry_code(entry), mode_name(entry), level));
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

    task automatic apply(input integer entry);
        code = entry_code(entry);
        dem_en = entry_rotating(entry);
    endtask

    initial begin : run
        for (int entry = 0; entry < ENTRIES; entry++)
            failed[entry] = 1'b0;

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

        // every code, rotating and held
        for (int entry = 0; entry <= ENTRIES; entry++) begin
            @(negedge clk);
            #1;
            if (entry < ENTRIES)
                check_selection(entry);
            #(HALF_NS - 2.0);
            if (entry >= 1)
                check_output(entry - 1);
            #3;
            if (entry + 1 < ENTRIES)
                apply(entry + 1);
        end

        if (selection_checks != ENTRIES || output_checks != ENTRIES || reset_checks != 4)
            $fatal(1, "checks run: %0d selections, %0d outputs, %0d under reset",
                   selection_checks, output_checks, reset_checks);
        for (int entry = 0; entry < ENTRIES; entry++)
            if (failed[entry])
                failures++;
        if (shown > SHOWN)
            $display("fail: %0d more not shown", shown - SHOWN);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
