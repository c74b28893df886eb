// Comparator offset search of one channel
`timescale 1ns / 1ps

module offset_search (
    input  logic       clk,
    input  logic       en,
    input  logic       decision,
    input  logic       load,
    input  logic       count,
    input  logic       decide,
    input  logic [2:0] bit_index,
    output logic [4:0] trim
);

    // comparator said INP > INN this many times in the step
    logic [2:0] votes;
    logic [3:0] total;

    assign total = 4'(votes) + 4'(decision);

    // Keep the trial bit when at most three of eight decisions were high. A
    // higher code raises INP, so a kept bit answers a majority of INP < INN,
    // and a four-four tie clears it.
    always_ff @(negedge clk or negedge en)
        if (!en) begin
            trim  <= '0;
            votes <= '0;
        end else if (load) begin
            trim  <= 5'b10000;
            votes <= '0;
        end else if (count) begin
            votes <= total[2:0];
        end else if (decide) begin
            trim[bit_index] <= total <= 4'd3;
            if (bit_index != 3'd0)
                trim[bit_index - 3'd1] <= 1'b1;
            votes <= '0;
        end

endmodule
