// Reset test
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 10.0;

    logic            clk = 1'b0;
    logic            en = 1'b0;
    logic [2:0]      cmp;
    logic [2:0]      track, tie, hrst, up1, dn1, up0, dn0, apply, half, sh, su, sd, cen;
    logic [2:0][4:0] trim;
    logic [1:0]      arst;
    logic [1:0][3:0] au, ad;
    logic [6:0]      dout;
    logic            dvalid, ready;
    logic [1:0]      dch;

    int unknown_outputs = 0;
    int edges_checked = 0;

    mocspan_logic dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Drive the decisions from a free-running pattern, never X
    logic [7:0] pattern = 8'h5a;
    always @(posedge clk) begin
        pattern <= {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
    end
    assign cmp = pattern[2:0];

    // Count output bits that are X or Z at every clock edge after reset
    task automatic check_outputs();
        logic [127:0] outputs;
        outputs = {track, tie, hrst, up1, dn1, up0, dn0, trim, apply, half, sh, su, sd, cen,
                   arst, au, ad, dout, dvalid, dch, ready};
        for (int bit_index = 0; bit_index < $bits({track, tie, hrst, up1, dn1, up0, dn0, trim, apply, half, sh, su, sd, cen,
                                                  arst, au, ad, dout, dvalid, dch, ready}); bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown_outputs++;
        edges_checked++;
    endtask

    initial begin
        // Start from power-up with every register unknown, then hold EN low
        $display("reset_tb: EN low for 3 clocks from an unknown state");
        repeat (3) @(negedge clk);
        check_outputs();

        // Enable and run through the search into conversion
        $display("reset_tb: EN high, checking every edge for 120 clocks");
        #2 en = 1'b1;
        repeat (120) begin
            @(posedge clk) #1 check_outputs();
            @(negedge clk) #1 check_outputs();
        end

        // Drop EN mid-conversion and enable again
        $display("reset_tb: EN low mid-conversion, then high again for 100 clocks");
        #3 en = 1'b0;
        #1 check_outputs();
        repeat (2) @(negedge clk);
        #2 en = 1'b1;
        repeat (100) begin
            @(posedge clk) #1 check_outputs();
            @(negedge clk) #1 check_outputs();
        end

        $display("reset_tb: %0d edges checked", edges_checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
