// Logic bench activity dump
`timescale 1ns / 1ps

module activity_dump;

    localparam int WINDOW_CLOCKS  = 360;
    localparam int MINIMUM_CLOCKS = 180;

    int      clocks = 0;
    realtime start;

    // Dump the DUT over normal conversion, from the first READY until the
    // window is full or EN drops, then stop the bench
    initial begin
        wait (`ACTIVITY_SCOPE.ready === 1'b1);
        @(posedge `ACTIVITY_SCOPE.clk);
        $dumpfile(`ACTIVITY_VCD);
        $dumpvars(0, `ACTIVITY_SCOPE);
        start = $realtime;
        while (clocks < WINDOW_CLOCKS && `ACTIVITY_SCOPE.ready === 1'b1) begin
            @(posedge `ACTIVITY_SCOPE.clk or negedge `ACTIVITY_SCOPE.ready);
            if (`ACTIVITY_SCOPE.ready === 1'b1)
                clocks++;
        end
        $dumpflush;
        if (clocks < MINIMUM_CLOCKS) begin
            $display("activity_dump: only %0d clocks after READY", clocks);
            $fatal(1);
        end
        $display("activity_dump: window %0d clocks from %0.1f ns", clocks, start);
        $finish(0);
    end

endmodule
