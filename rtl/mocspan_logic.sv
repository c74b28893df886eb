// Mocspan converter logic
`timescale 1ns / 1ps

module mocspan_logic (
    input  logic            clk,
    input  logic            en,
    input  logic [2:0]      cmp,

    // channels
    output logic [2:0]      track,
    output logic [2:0]      tie,
    output logic [2:0]      hrst,
    output logic [2:0]      up1,
    output logic [2:0]      dn1,
    output logic [2:0]      up0,
    output logic [2:0]      dn0,
    output logic [2:0][4:0] trim,
    output logic [2:0]      apply,
    output logic [2:0]      half,
    output logic [2:0]      sh,
    output logic [2:0]      su,
    output logic [2:0]      sd,
    output logic [2:0]      cen,

    // auxiliary arrays
    output logic [1:0]      arst,
    output logic [1:0][3:0] au,
    output logic [1:0][3:0] ad,

    // code
    output logic [6:0]      dout,
    output logic            dvalid,
    output logic [1:0]      dch,
    output logic            ready
);

    logic            tie_any;
    logic [2:0]      msb_first, msb_second, msb_clear;
    logic [1:0]      lsb_decide, lsb_last;
    logic [1:0][1:0] lsb_index, lsb_owner;
    logic            search_load, search_count, search_decide;
    logic [2:0]      search_bit;
    logic            code_done, code_array;
    logic [1:0]      code_channel;
    logic [2:0][1:0] msb_code;
    logic [1:0][4:0] lsb_code;
    logic            search_clock, search_clk;

    sequencer sequencer (
        .clk, .en,
        .track, .tie(tie_any), .hrst, .arst,
        .apply, .half, .sh, .su, .sd,
        .msb_first, .msb_second, .msb_clear,
        .lsb_decide, .lsb_last, .lsb_index, .lsb_owner,
        .search_load, .search_count, .search_decide, .search_bit,
        .search_clock,
        .code_done, .code_channel, .code_array
    );

    // The comparator clock runs exactly while the trim bank is applied
    assign tie = {3{tie_any}};
    assign cen = apply;

    // Stop the search's clock once conversion starts
    clock_gate search_gate (.clk, .enable(search_clock), .gated(search_clk));

    // Resolve and trim each channel
    for (genvar k = 0; k < 3; k++) begin : channel
        msb_sar msb (
            .clk, .en,
            .decision(cmp[k]),
            .first(msb_first[k]), .second(msb_second[k]), .clear(msb_clear[k]),
            .up1(up1[k]), .dn1(dn1[k]), .up0(up0[k]), .dn0(dn0[k]),
            .code(msb_code[k])
        );

        offset_search search (
            .clk(search_clk), .en,
            .decision(cmp[k]),
            .load(search_load), .count(search_count), .decide(search_decide),
            .bit_index(search_bit),
            .trim(trim[k])
        );
    end

    // Resolve the LSBs on each auxiliary array with its present channel's comparator
    for (genvar j = 0; j < 2; j++) begin : array
        lsb_sar lsb (
            .clk, .en,
            .decision(cmp[lsb_owner[j]]),
            .decide(lsb_decide[j]), .last(lsb_last[j]), .index(lsb_index[j]),
            .au(au[j]), .ad(ad[j]),
            .code(lsb_code[j])
        );
    end

    code_output code (
        .clk, .en,
        .done(code_done), .channel(code_channel), .array(code_array),
        .msb_code, .lsb_code,
        .dout, .dvalid, .dch, .ready
    );

endmodule
