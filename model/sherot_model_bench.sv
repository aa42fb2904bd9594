`timescale 1ns / 1ps

module sherot_model_bench;

    localparam real PERIOD_NS = 250.0;
    localparam real STEP_NS = 0.5;
    localparam integer MAX_SAMPLES = 8192;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       dem_en = 1'b1;
    logic       dem_acc = 1'b0;
    logic [8:0] code = '0;
    logic [6:0] sel_top;
    logic [6:0] sel_mid;
    logic [2:0] sel_lsb;
    real        vout;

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

    sherot_model #(.STEP_NS(STEP_NS)) model (
        .clk     (clk),
        .sel_top (sel_top),
        .sel_mid (sel_mid),
        .sel_lsb (sel_lsb),
        .vout    (vout)
    );

    // 4 MHz clock, rising at every multiple of the period
    always #(PERIOD_NS / 2.0) clk = ~clk;

    // period average
    // vout is a staircase, so its area is summed exactly at every change.
    real area = 0.0;
    real last_time = 0.0;
    real last_value = 0.0;

    always @(vout) begin
        area += last_value * ($realtime - last_time);
        last_time = $realtime;
        last_value = vout;
    end

    logic [8:0] codes [MAX_SAMPLES];
    integer samples;

    initial begin : run
        string code_path;
        string record_path;
        integer file;
        integer count;
        integer value;
        integer dem;
        integer accumulated;
        integer record;
        real average;

        if (!$value$plusargs("codes=%s", code_path) || !$value$plusargs("samples=%d", samples)
                || !$value$plusargs("record=%s", record_path) || !$value$plusargs("dem_en=%d", dem)
                || !$value$plusargs("dem_acc=%d", accumulated))
            $fatal(1, "usage: +codes=FILE +samples=N +dem_en=0|1 +dem_acc=0|1 +record=FILE +parameters=FILE");
        if (samples < 1 || samples > MAX_SAMPLES)
            $fatal(1, "samples must lie in 1 to %0d", MAX_SAMPLES);

        // codes, counted
        file = $fopen(code_path, "r");
        if (file == 0)
            $fatal(1, "can't open %0s", code_path);
        for (int k = 0; k < samples; k++) begin
            count = $fscanf(file, "%d", value);
            if (count != 1 || value < 0 || value > 511)
                $fatal(1, "%0s: code %0d missing or out of range", code_path, k);
            codes[k] = value[8:0];
        end
        count = $fscanf(file, "%d", value);
        if (count == 1)
            $fatal(1, "%0s: more than %0d codes", code_path, samples);
        $fclose(file);

        record = $fopen(record_path, "w");
        if (record == 0)
            $fatal(1, "can't open %0s", record_path);
        dem_en = dem[0];
        dem_acc = accumulated[0];

        // reset over two periods
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;

        // The record's last code runs first, so the record is periodic (with
        // accumulated rotation only its codes are, since the sums start at
        // zero). A code applied after rising edge e is launched on the next
        // falling edge and reaches the output on rising edge e + 1, so the
        // period that ends on rising edge e + 2 holds it.
        for (int edge_number = 0; edge_number < samples + 3; edge_number++) begin
            @(posedge clk);
            area += last_value * ($realtime - last_time);
            last_time = $realtime;
            average = area / PERIOD_NS;
            if (edge_number >= 3)
                $fwrite(record, "%0d %.12e %.12e\n", edge_number - 3, average, vout);
            area = 0.0;
            #1 code = codes[edge_number == 0 ? samples - 1 : (edge_number - 1) % samples];
        end
        $fclose(record);
        $finish;
    end

endmodule
