// Test case: code_logic whose top thermometer bit floats in reset.
`timescale 1ns / 1ps
module code_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  code,
    input  logic        range_in,
    output logic [62:0] therm,
    output logic        range_q
);
    logic [5:0] code_q;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q  <= 6'd0;
            range_q <= 1'b0;
        end else begin
            code_q  <= code;
            range_q <= range_in;
        end
    end
    always_comb begin
        for (int bit_index = 0; bit_index < 63; bit_index++) begin
            therm[bit_index] = (code_q > bit_index);
        end
        if (!rst_n)
            therm[62] = 1'bz;
    end
endmodule
