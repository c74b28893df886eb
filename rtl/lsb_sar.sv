// LSB register of one auxiliary array
`timescale 1ns / 1ps

module lsb_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       decision,
    input  logic       decide,
    input  logic       last,
    input  logic [1:0] index,
    output logic [3:0] au,
    output logic [3:0] ad,
    output logic [4:0] code
);

    // Step the array after bits 4 to 1, return it after bit 0
    always_ff @(negedge clk or negedge en)
        if (!en) begin
            au   <= '0;
            ad   <= '0;
            code <= '0;
        end else if (last) begin
            au      <= '0;
            ad      <= '0;
            code[0] <= decision;
        end else if (decide) begin
            au[index]       <= decision;
            ad[index]       <= !decision;
            code[index + 1] <= decision;
        end

endmodule
