// Routed netlist beside the logic bench
`timescale 1ns / 1ps

module routed_shadow;

    logic [2:0]  track, tie, hrst, up1, dn1, up0, dn0, apply, half, sh, su, sd, cen;
    logic [14:0] trim;
    logic [1:0]  arst, dch;
    logic [7:0]  au, ad;
    logic [6:0]  dout;
    logic        dvalid, ready;

    int edges = 0;
    int mismatches = 0;

    // Drive the routed netlist from the bench's own clock, enable and decisions
    mocspan_logic_routed routed (
        .clk(`BENCH_SCOPE.clk), .en(`BENCH_SCOPE.en), .cmp(`BENCH_SCOPE.cmp), .*
    );

    wire [127:0] rtl_outputs = {
        `BENCH_SCOPE.track, `BENCH_SCOPE.tie, `BENCH_SCOPE.hrst, `BENCH_SCOPE.up1,
        `BENCH_SCOPE.dn1, `BENCH_SCOPE.up0, `BENCH_SCOPE.dn0, `BENCH_SCOPE.trim,
        `BENCH_SCOPE.apply, `BENCH_SCOPE.half, `BENCH_SCOPE.sh, `BENCH_SCOPE.su,
        `BENCH_SCOPE.sd, `BENCH_SCOPE.cen, `BENCH_SCOPE.arst, `BENCH_SCOPE.au,
        `BENCH_SCOPE.ad, `BENCH_SCOPE.dout, `BENCH_SCOPE.dvalid, `BENCH_SCOPE.dch,
        `BENCH_SCOPE.ready
    };
    wire [127:0] routed_outputs = {
        track, tie, hrst, up1, dn1, up0, dn0, trim, apply, half, sh, su, sd, cen,
        arst, au, ad, dout, dvalid, dch, ready
    };

    // Compare every output late in each half clock, once both have settled
    always @(`BENCH_SCOPE.clk) begin
        #4;
        edges++;
        if (routed_outputs !== rtl_outputs) begin
            if (mismatches < 5)
                $display("routed_shadow: at %0.1f ns the RTL gives %h and the netlist %h",
                         $realtime, rtl_outputs, routed_outputs);
            mismatches++;
        end
    end

    final
        $display("routed_shadow: %0d edges compared, %0d mismatches", edges, mismatches);

endmodule
