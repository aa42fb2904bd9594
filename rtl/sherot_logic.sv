module sherot_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dem_en,
    input  logic       dem_acc,
    input  logic [8:0] code,
    output logic [6:0] sel_top,
    output logic [6:0] sel_mid,
    output logic [2:0] sel_lsb
);

    logic [8:0] code_q;
    logic       dem_q;
    logic       acc_q;
    logic [2:0] sum_top;
    logic [2:0] sum_mid;
    logic [2:0] rotation_top;
    logic [2:0] rotation_mid;

    // selection at rotation zero
    function automatic logic [6:0] spread(input logic [2:0] value);
        return {{4{value[2]}}, {2{value[1]}}, value[0]};
    endfunction

    // a rotation of 7 is a full turn of the ring, so the stages
    // of 1, 2 and 4 positions need no modulo logic
    function automatic logic [6:0] rotate(input logic [6:0] ring, input logic [2:0] amount);
        logic [6:0] by_one;
        logic [6:0] by_two;
        by_one = amount[0] ? {ring[5:0], ring[6]} : ring;
        by_two = amount[1] ? {by_one[4:0], by_one[6:5]} : by_one;
        return amount[2] ? {by_two[2:0], by_two[6:3]} : by_two;
    endfunction

    // sum modulo 7 of a rotation and a segment's bits, the rotation already below 7
    function automatic logic [2:0] add_mod7(input logic [2:0] rotation, input logic [2:0] bits);
        logic [3:0] total;
        total = rotation + bits;
        return total >= 4'd7 ? 3'(total - 4'd7) : total[2:0];
    endfunction

    // sample register
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q <= '0;
            dem_q  <= 1'b0;
            acc_q  <= 1'b0;
        end else begin
            code_q <= code;
            dem_q  <= dem_en;
            acc_q  <= dem_acc;
        end
    end

    // accumulated rotations, taken with the code that they include
    // They are held at zero outside the mode, so the mode's first sample
    // rotates as LW-DEM does.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum_top <= '0;
            sum_mid <= '0;
        end else if (dem_en && dem_acc) begin
            sum_top <= add_mod7(sum_top, code[5:3]);
            sum_mid <= add_mod7(sum_mid, code[2:0]);
        end else begin
            sum_top <= '0;
            sum_mid <= '0;
        end
    end

    // rotation encoder
    assign rotation_top = !dem_q ? 3'd0 : acc_q ? sum_top : code_q[5:3];
    assign rotation_mid = !dem_q ? 3'd0 : acc_q ? sum_mid : code_q[2:0];

    // segment selection
    assign sel_top = rotate(spread(code_q[8:6]), rotation_top);
    assign sel_mid = rotate(spread(code_q[5:3]), rotation_mid);
    assign sel_lsb = code_q[2:0];

endmodule
