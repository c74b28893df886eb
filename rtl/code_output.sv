// Output code register
`timescale 1ns / 1ps

module code_output (
    input  logic            clk,
    input  logic            en,
    input  logic            done,
    input  logic [1:0]      channel,
    input  logic            array,
    input  logic [2:0][1:0] msb_code,
    input  logic [1:0][4:0] lsb_code,
    output logic [6:0]      dout,
    output logic            dvalid,
    output logic [1:0]      dch,
    output logic            ready
);

    // Register each finished code for one clock of DVALID
    always_ff @(negedge clk or negedge en)
        if (!en) begin
            dout   <= '0;
            dvalid <= 1'b0;
            dch    <= '0;
            ready  <= 1'b0;
        end else begin
            dvalid <= done;
            if (done) begin
                dout  <= {msb_code[channel], lsb_code[array]};
                dch   <= channel;
                ready <= 1'b1;
            end
        end

endmodule
