module sherot_cosim (
    input  logic [12:0] in,
    output logic [16:0] out
);

    // d_cosim takes one vector each way because vlnggen reorders ports.
    // the first node of each vector on the instance line is its msb.
    sherot_logic logic_block (
        .clk     (in[12]),
        .rst_n   (in[11]),
        .dem_en  (in[10]),
        .dem_acc (in[9]),
        .code    (in[8:0]),
        .sel_top (out[16:10]),
        .sel_mid (out[9:3]),
        .sel_lsb (out[2:0])
    );

endmodule
