// Conversion sequencer
`timescale 1ns / 1ps

module sequencer (
    input  logic            clk,
    input  logic            en,

    // switches moved at the rising edge
    output logic [2:0]      track,
    output logic            tie,
    output logic [2:0]      hrst,
    output logic [1:0]      arst,

    // switches moved at the falling edge
    output logic [2:0]      apply,
    output logic [2:0]      half,
    output logic [2:0]      sh,
    output logic [2:0]      su,
    output logic [2:0]      sd,

    // MSB register strobes, one set per channel
    output logic [2:0]      msb_first,
    output logic [2:0]      msb_second,
    output logic [2:0]      msb_clear,

    // LSB register strobes, one set per auxiliary array
    output logic [1:0]      lsb_decide,
    output logic [1:0]      lsb_last,
    output logic [1:0][1:0] lsb_index,
    output logic [1:0][1:0] lsb_owner,

    // offset search strobes, shared by the three channels
    output logic            search_load,
    output logic            search_count,
    output logic            search_decide,
    output logic [2:0]      search_bit,

    // search clock gate enable, for the clock after this one
    output logic            search_clock,

    // finished sample
    output logic            code_done,
    output logic [1:0]      code_channel,
    output logic            code_array
);

    typedef enum logic [1:0] {IDLE, HOLD, SEARCH, CONVERT} mode_t;

    localparam logic [4:0] HOLD_CLOCKS   = 5'd16;
    localparam logic [4:0] STEP_CLOCKS   = 5'd10;
    localparam logic [2:0] SEARCH_STEPS  = 3'd5;
    localparam logic [4:0] ROTATION      = 5'd18;

    logic [2:0] enable_sync;
    logic       started;
    mode_t      mode, mode_next;
    logic [4:0] count, count_next;
    logic [2:0] step, step_next;
    logic       warm, warm_next;

    // channel position now (falling-edge outputs) and next clock (rising-edge outputs)
    logic [2:0]      active, active_next;
    logic [2:0][3:0] phase, phase_next;
    logic [2:0]      array, array_next;
    logic [2:0]      second_sample, second_sample_next;
    logic [2:0]      lsb_phase;
    logic [2:0][4:0] slot_next;

    // split outputs, one half per clock edge
    logic [2:0] hrst_on_rise, hrst_on_fall;
    logic [1:0] arst_on_rise, arst_pass, arst_on_fall;

    // Count channel k's slot in the rotation. The rotation spans two cycles of
    // every channel, so the slot also tells which auxiliary array a sample uses.
    function automatic logic [4:0] channel_slot(input logic [4:0] c, input int k);
        logic [5:0] shifted;
        shifted = {1'b0, c} + 6'(ROTATION) - 6'(3 * k);
        if (shifted >= 6'(ROTATION))
            shifted = shifted - 6'(ROTATION);
        return 5'(shifted);
    endfunction

    // Step the mode and counters
    always_comb begin
        mode_next  = mode;
        count_next = count + 5'd1;
        step_next  = step;
        warm_next  = warm;
        case (mode)
            IDLE: begin
                count_next = '0;
                if (started)
                    mode_next = HOLD;
            end
            HOLD:
                if (count == HOLD_CLOCKS - 5'd1) begin
                    mode_next  = SEARCH;
                    count_next = '0;
                end
            SEARCH:
                if (count == STEP_CLOCKS - 5'd1) begin
                    count_next = '0;
                    if (step == SEARCH_STEPS - 3'd1)
                        mode_next = CONVERT;
                    else
                        step_next = step + 3'd1;
                end
            CONVERT:
                if (count == ROTATION - 5'd1) begin
                    count_next = '0;
                    warm_next  = 1'b1;
                end
        endcase
    end

    // Decode the next channel positions
    always_comb begin
        for (int k = 0; k < 3; k++) begin
            slot_next[k]          = channel_slot(count_next, k);
            second_sample_next[k] = slot_next[k] >= 5'd9;
            phase_next[k]         = second_sample_next[k] ? 4'(slot_next[k] - 5'd9) : 4'(slot_next[k]);
            array_next[k]         = 1'(k % 2) ^ second_sample_next[k];
            active_next[k]        = mode_next == CONVERT && (warm_next || count_next >= 5'(3 * k));
        end
    end

    // Register the channel positions with the count, so that the falling-edge
    // registers see them a clock-to-output after the rising edge rather than
    // after the rotation arithmetic. The reset values are those of count zero.
    always_ff @(posedge clk or negedge en)
        if (!en) begin
            second_sample <= 3'b110;
            phase         <= {4'd3, 4'd6, 4'd0};
            array         <= 3'b100;
            active        <= '0;
        end else begin
            second_sample <= second_sample_next;
            phase         <= phase_next;
            array         <= array_next;
            active        <= active_next;
        end

    // Mark the LSB phases
    always_comb
        for (int k = 0; k < 3; k++)
            lsb_phase[k] = active[k] && phase[k] >= 4'd3 && phase[k] <= 4'd7;

    // Open the search's clock gate one clock ahead, because the gate latches
    // its enable at the rising edge that starts the high phase before each
    // falling edge. The search runs until conversion starts.
    assign search_clock = mode_next == HOLD || mode_next == SEARCH;

    // Stop the start-up registers once conversion is warm. They hold their
    // values from then on, and EN's reset opens the gate again.
    logic start_clk;
    clock_gate start_gate (.clk, .enable(!(mode == CONVERT && warm)), .gated(start_clk));

    // Synchronise EN in two stages, then allow one clock for the clock gate
    always_ff @(posedge start_clk or negedge en)
        if (!en)
            enable_sync <= '0;
        else
            enable_sync <= {enable_sync[1:0], 1'b1};

    assign started = enable_sync[2];

    // Register the state
    always_ff @(posedge clk or negedge en)
        if (!en)
            count <= '0;
        else
            count <= count_next;

    always_ff @(posedge start_clk or negedge en)
        if (!en) begin
            mode <= IDLE;
            step <= '0;
            warm <= 1'b0;
        end else begin
            mode <= mode_next;
            step <= step_next;
            warm <= warm_next;
        end

    // Register the rising-edge switches from the next state
    always_ff @(posedge clk or negedge en)
        if (!en) begin
            track        <= '0;
            tie          <= 1'b0;
            hrst_on_rise <= '0;
            arst_on_rise <= '0;
            arst_pass    <= '0;
        end else begin
            tie <= mode_next == HOLD || (mode_next == SEARCH && count_next == '0);
            for (int k = 0; k < 3; k++) begin
                track[k]        <= active_next[k] && phase_next[k] == 4'd0;
                hrst_on_rise[k] <= mode_next == HOLD || (mode_next == SEARCH && count_next == '0)
                                   || (mode_next == CONVERT && (!active_next[k] || phase_next[k] == 4'd0));
            end
            for (int j = 0; j < 2; j++) begin
                arst_on_rise[j] <= mode_next == HOLD || mode_next == SEARCH
                                   || (mode_next == CONVERT && !warm_next && count_next < 5'(3 + 3 * j));
                arst_pass[j] <= 1'b1;
                for (int k = 0; k < 3; k++)
                    if (active_next[k] && array_next[k] == 1'(j) && phase_next[k] == 4'd3)
                        arst_pass[j] <= 1'b0;
            end
        end

    // Open the H branch for the clock before each release of H, so that H meets
    // the mux's turn-on charge after its release exactly as an auxiliary array
    // does. The trim search then removes that charge with the offset.
    logic [2:0] reconnect;
    always_comb
        for (int k = 0; k < 3; k++)
            reconnect[k] = (mode == SEARCH && count == '0) || (active[k] && phase[k] == 4'd0);

    // Register the falling-edge switches from the present state
    always_ff @(negedge clk or negedge en)
        if (!en) begin
            apply        <= '0;
            half         <= '0;
            sh           <= '0;
            su           <= '0;
            sd           <= '0;
            hrst_on_fall <= '0;
            arst_on_fall <= '0;
        end else begin
            for (int k = 0; k < 3; k++) begin
                apply[k] <= (mode == SEARCH && count >= 5'd1 && count <= 5'd8)
                            || (active[k] && phase[k] >= 4'd1 && phase[k] <= 4'd7);
                half[k]  <= active[k] && phase[k] >= 4'd1 && phase[k] <= 4'd7;
                sh[k] <= (mode != IDLE || started) && !lsb_phase[k] && !reconnect[k];
                su[k] <= lsb_phase[k] && !array[k];
                sd[k] <= lsb_phase[k] && array[k];
                hrst_on_fall[k] <= active[k] && phase[k] >= 4'd3;
            end
            for (int j = 0; j < 2; j++) begin
                arst_on_fall[j] <= 1'b0;
                for (int k = 0; k < 3; k++)
                    if (active[k] && array[k] == 1'(j) && phase[k] == 4'd8)
                        arst_on_fall[j] <= 1'b1;
            end
        end

    // Join the halves. HRST rises at the falling edge of p3 and opens at the
    // rising edge of p1; ARST closes for half a clock from the falling edge of
    // p8. Each input of these gates changes only while the other holds the
    // output, so they cannot glitch. arst_pass holds the inverse of the block,
    // and its reset value is never seen, because arst_on_fall stays low until
    // conversion and arst_pass loads at every rising edge before that.
`ifdef SYNTHESIS
    // Build each join from inverters and a nand2 by hand. The or2 and a21o that
    // synthesis picks take 0.4 to 0.5 ns at the slow corner, which with the
    // clock tree and the register breaks the 2.1 ns output budget.
    logic [2:0] hrst_rise_low, hrst_fall_low;
    logic [1:0] arst_rise_low, arst_fall_low;

    for (genvar k = 0; k < 3; k++) begin : hrst_join
        sky130_fd_sc_hd__inv_2 rise_invert (.A(hrst_on_rise[k]), .Y(hrst_rise_low[k]));
        sky130_fd_sc_hd__inv_2 fall_invert (.A(hrst_on_fall[k]), .Y(hrst_fall_low[k]));
        sky130_fd_sc_hd__nand2_4 join_gate (.A(hrst_rise_low[k]), .B(hrst_fall_low[k]), .Y(hrst[k]));
    end

    for (genvar j = 0; j < 2; j++) begin : arst_join
        sky130_fd_sc_hd__inv_2 rise_invert (.A(arst_on_rise[j]), .Y(arst_rise_low[j]));
        sky130_fd_sc_hd__nand2_2 fall_gate (.A(arst_on_fall[j]), .B(arst_pass[j]), .Y(arst_fall_low[j]));
        sky130_fd_sc_hd__nand2_4 join_gate (.A(arst_rise_low[j]), .B(arst_fall_low[j]), .Y(arst[j]));
    end
`else
    assign hrst = hrst_on_rise | hrst_on_fall;
    assign arst = arst_on_rise | (arst_on_fall & arst_pass);
`endif

    // Decode the register strobes
    always_comb begin
        for (int k = 0; k < 3; k++) begin
            msb_first[k]  = active[k] && phase[k] == 4'd2;
            msb_second[k] = active[k] && phase[k] == 4'd3;
            msb_clear[k]  = active[k] && phase[k] == 4'd8;
        end

        for (int j = 0; j < 2; j++) begin
            lsb_decide[j] = 1'b0;
            lsb_last[j]   = 1'b0;
            lsb_index[j]  = '0;
            lsb_owner[j]  = '0;
            for (int k = 0; k < 3; k++)
                if (active[k] && array[k] == 1'(j) && phase[k] >= 4'd4) begin
                    lsb_decide[j] = phase[k] <= 4'd7;
                    lsb_last[j]   = phase[k] == 4'd8;
                    lsb_index[j]  = 2'(4'd7 - phase[k]);
                    lsb_owner[j]  = 2'(k);
                end
        end

        search_load   = mode == HOLD && count == HOLD_CLOCKS - 5'd1;
        search_count  = mode == SEARCH && count >= 5'd2 && count <= 5'd8;
        search_decide = mode == SEARCH && count == STEP_CLOCKS - 5'd1;
        search_bit    = 3'd4 - step;

        // a channel back at p0 with a sample behind it has finished that sample
        code_done    = 1'b0;
        code_channel = '0;
        code_array   = 1'b0;
        for (int k = 0; k < 3; k++)
            if (active[k] && phase[k] == 4'd0 && (warm || second_sample[k])) begin
                code_done    = 1'b1;
                code_channel = 2'(k);
                code_array   = !array[k];
            end
    end

endmodule
