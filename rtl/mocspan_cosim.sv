// Mocspan logic for ngspice d_cosim
`timescale 1ps / 1ps

// d_cosim takes one bracket of input nodes and one of output nodes. Icarus maps
// the ports in order, each from its most significant bit, so the bits below
// follow the port order of the logic_cosim subcircuit. The outputs are split
// into ports of at most 32 bits, because the Icarus shim of ngspice 45 moves
// one 32-bit word for each port and hangs on a wider one.
module mocspan_cosim (
    input  logic [4:0]  inputs,
    output logic [17:0] channel0,
    output logic [17:0] channel1,
    output logic [17:0] channel2,
    output logic [17:0] arrays,
    output logic [10:0] code
);

    logic [2:0]      track, tie, hrst, up1, dn1, up0, dn0, apply, half, sh, su, sd, cen;
    logic [2:0][4:0] trim;
    logic [1:0]      arst;
    logic [1:0][3:0] au, ad;
    logic [6:0]      dout;
    logic            dvalid, ready;
    logic [1:0]      dch;

    mocspan_logic core (
        .clk(inputs[4]),
        .en(inputs[3]),
        .cmp({inputs[0], inputs[1], inputs[2]}),
        .track, .tie, .hrst, .up1, .dn1, .up0, .dn0, .trim, .apply, .half, .sh, .su, .sd, .cen,
        .arst, .au, .ad,
        .dout, .dvalid, .dch, .ready
    );

    // Order the outputs as the subcircuit's ports
    assign channel0 = {track[0], tie[0], hrst[0], up1[0], dn1[0], up0[0], dn0[0], trim[0],
                       apply[0], half[0], sh[0], su[0], sd[0], cen[0]};
    assign channel1 = {track[1], tie[1], hrst[1], up1[1], dn1[1], up0[1], dn0[1], trim[1],
                       apply[1], half[1], sh[1], su[1], sd[1], cen[1]};
    assign channel2 = {track[2], tie[2], hrst[2], up1[2], dn1[2], up0[2], dn0[2], trim[2],
                       apply[2], half[2], sh[2], su[2], sd[2], cen[2]};
    assign arrays   = {arst[0], au[0], ad[0], arst[1], au[1], ad[1]};
    assign code     = {dout, dvalid, dch, ready};

endmodule
