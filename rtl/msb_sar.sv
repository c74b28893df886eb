// MSB register of one channel
`timescale 1ns / 1ps

module msb_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       decision,
    input  logic       first,
    input  logic       second,
    input  logic       clear,
    output logic       up1,
    output logic       dn1,
    output logic       up0,
    output logic       dn0,
    output logic [1:0] code
);

    // Move the A and B halves against each decision
    always_ff @(negedge clk or negedge en)
        if (!en) begin
            {up1, dn1, up0, dn0} <= '0;
            code <= '0;
        end else if (clear) begin
            {up1, dn1, up0, dn0} <= '0;
        end else if (first) begin
            dn1     <= decision;
            up1     <= !decision;
            code[1] <= decision;
        end else if (second) begin
            dn0     <= decision;
            up0     <= !decision;
            code[0] <= decision;
        end

endmodule
