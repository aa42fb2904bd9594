module sherot_iq_cosim (
    input  logic [21:0] in,
    output logic [16:0] out_i,
    output logic [16:0] out_q
);

    // both channels' logic in one library, because ngspice stops when one run
    // loads two d_cosim instances of the same library. the shim reads each port
    // through a 32-bit mask, so each channel has its own output of 17 bits.
    // in = {clk, rst_n, dem_en, dem_acc, code_i, code_q}; out_i and out_q are
    // {sel_top, sel_mid, sel_lsb}, and each vector's msb is its first node.
    sherot_logic logic_i (
        .clk     (in[21]),
        .rst_n   (in[20]),
        .dem_en  (in[19]),
        .dem_acc (in[18]),
        .code    (in[17:9]),
        .sel_top (out_i[16:10]),
        .sel_mid (out_i[9:3]),
        .sel_lsb (out_i[2:0])
    );

    sherot_logic logic_q (
        .clk     (in[21]),
        .rst_n   (in[20]),
        .dem_en  (in[19]),
        .dem_acc (in[18]),
        .code    (in[8:0]),
        .sel_top (out_q[16:10]),
        .sel_mid (out_q[9:3]),
        .sel_lsb (out_q[2:0])
    );

endmodule
