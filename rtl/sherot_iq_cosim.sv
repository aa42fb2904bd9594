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
    logic [1:0][8:0]  code;
    logic [1:0][16:0] sel;

    assign code  = in[17:0];
    assign out_i = sel[1];
    assign out_q = sel[0];

    for (genvar channel = 0; channel < 2; channel++) begin : channels
        sherot_logic logic_block (
            .clk     (in[21]),
            .rst_n   (in[20]),
            .dem_en  (in[19]),
            .dem_acc (in[18]),
            .code    (code[channel]),
            .sel_top (sel[channel][16:10]),
            .sel_mid (sel[channel][9:3]),
            .sel_lsb (sel[channel][2:0])
        );
    end

endmodule
