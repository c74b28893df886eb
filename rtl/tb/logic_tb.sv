// Logic testbench
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD         = 10.0;
    localparam real VCM            = 0.5;
    localparam real LSB            = 1.0 / 128.0;
    localparam real FORCE_OFFSET   = 10e-3;
    localparam int  ENABLE_CLOCKS  = 79;
    localparam int  MAX_SAMPLES    = 1024;
    localparam int  SEARCH         = 2;
    localparam int  CONVERT        = 3;

    // clock, enable and input
    logic clock_source = 1'b0;
    logic en;
    real  vin = VCM;

    // model outputs
    logic [6:0] dout;
    logic       dvalid, ready;
    logic [1:0] dch;

    mocspan_model model (.clock(clock_source), .en, .vin, .dout, .dvalid, .dch, .ready);

    always #(PERIOD / 2) clock_source = !clock_source;

    // logic outputs inside the model
    logic            clk;
    logic [2:0]      track, tie, hrst, up1, dn1, up0, dn0, apply, half, sh, su, sd, cen;
    logic [2:0][4:0] trim;
    logic [1:0]      arst;
    logic [1:0][3:0] au, ad;

    assign clk   = model.clk;
    assign track = model.track;
    assign tie   = model.tie;
    assign hrst  = model.hrst;
    assign up1   = model.up1;
    assign dn1   = model.dn1;
    assign up0   = model.up0;
    assign dn0   = model.dn0;
    assign trim  = model.trim;
    assign apply = model.apply;
    assign half  = model.half;
    assign sh    = model.sh;
    assign su    = model.su;
    assign sd    = model.sd;
    assign cen   = model.cen;
    assign arst  = model.arst;
    assign au    = model.au;
    assign ad    = model.ad;

    // results
    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input bit condition, input string detail = "");
        if (condition) begin
            passed++;
            $display("  pass  %s %s", name, detail);
        end else begin
            failed++;
            $display("  FAIL  %s %s", name, detail);
        end
    endtask

    // offsets of this run, trip convention: a channel decides high once INP - INN exceeds it
    real offset[3];

    // stimulus and expected codes
    real levels[MAX_SAMPLES];
    int  level_count = 0;
    int  level_next  = 0;
    int  expected_code[MAX_SAMPLES];
    int  expected_channel[MAX_SAMPLES];
    bit  expected_beyond[MAX_SAMPLES];
    int  expected_head = 0;
    int  expected_tail = 0;

    // counters kept by the monitors
    int clocks_since_enable = 0;
    int first_code_clock    = -1;
    int first_channel       = -1;
    int ready_clock         = -1;
    int tie_rise_clock      = -1;
    int tie_fall_clock      = -1;
    int codes_checked       = 0;
    int code_errors         = 0;
    int beyond_checked      = 0;
    int beyond_errors       = 0;
    int select_errors       = 0;
    int edge_errors         = 0;
    int decision_errors     = 0;
    int array_errors        = 0;
    int unknown_outputs     = 0;
    int cadence_errors      = 0;
    int rotation_errors     = 0;
    int trial_errors        = 0;
    logic tracked           = 1'b0;
    int trial_steps         = 0;
    int search_moves        = 0;
    int ready_drops         = 0;
    int channel_start_clock[3];

    function automatic int clamp_code(input real codes);
        int code;
        code = $floor(codes);
        return code < 0 ? 0 : code > 127 ? 127 : code;
    endfunction

    function automatic real trim_shift(input int k, input int code);
        return model.trim_step[k] * (code - 15.5);
    endfunction

    // Take the residual offset that a channel's trim leaves in conversion, half step included
    function automatic real residual(input int k);
        return trim_shift(k, trim[k]) + model.half_step[k] * model.trim_step[k] - offset[k];
    endfunction

    // Search with an ideal comparator: keep a bit while INP stays at or below INN + offset
    function automatic int ideal_trim(input int k, input real channel_offset, input int first_bit = 4,
                                      input int start = 0);
        int code = start;
        for (int b = first_bit; b >= 0; b--)
            if (trim_shift(k, code | (1 << b)) - channel_offset <= 0.0)
                code |= 1 << b;
        return code;
    endfunction

    // Count clocks from EN
    always @(posedge clock_source)
        if (en)
            clocks_since_enable++;

    for (genvar k = 0; k < 3; k++) begin : channel

        // Drive the next level while the channel tracks
        always @(posedge track[k])
            if (en) begin
                real level;
                level = level_next < level_count ? levels[level_next] : VCM + 0.5 * LSB;
                vin   = level;
                level_next++;
                expected_code[expected_tail % MAX_SAMPLES]    = clamp_code(level / LSB + residual(k) / LSB);
                expected_channel[expected_tail % MAX_SAMPLES] = k;
                expected_beyond[expected_tail % MAX_SAMPLES]  = level < 0.0 || level > 1.0;
                expected_tail++;
            end

        // Mark the end of the search at the first TRACK
        always @(posedge track[k]) tracked = 1'b1;

        // Check the switches at each decision
        always @(posedge clk)
            if (cen[k]) begin
                case ({sh[k], su[k], sd[k]})
                    3'b100: if (hrst[k]) decision_errors++;
                    3'b010: if (arst[0]) decision_errors++;
                    3'b001: if (arst[1]) decision_errors++;
                    default: decision_errors++;
                endcase
                if (track[k] || tie[k] || !apply[k])
                    decision_errors++;
                // the half-step unit moves in conversion only, with APPLY
                if (half[k] != (apply[k] && tracked))
                    decision_errors++;
            end

        // Check each trial code as TIE opens for a search step
        always @(negedge tie[k])
            if (en) begin
                int b;
                b = 4 - trial_steps / 3;
                if ((trim[k] & ((1 << (b + 1)) - 1)) != (1 << b))
                    trial_errors++;
                trial_steps++;
            end

        // Check TRACK rotation: each channel starts three clocks after the one before
        always @(posedge track[k])
            if (en) begin
                if (channel_start_clock[(k + 2) % 3] > 0
                    && channel_start_clock[(k + 2) % 3] != clocks_since_enable - 3)
                    rotation_errors++;
                channel_start_clock[k] = clocks_since_enable;
            end
    end

    // Record the hold before the search
    always @(posedge tie[0])
        if (en && tie_rise_clock < 0) begin
            tie_rise_clock = clocks_since_enable;
            tie_fall_clock = -1;
        end
    always @(negedge tie[0])
        if (en && tie_fall_clock < 0)
            tie_fall_clock = clocks_since_enable;

    // Check every code against its level
    always @(posedge dvalid)
        if (en) begin
            if (first_code_clock < 0) begin
                first_code_clock = clocks_since_enable;
                first_channel    = dch;
            end
            if (expected_head == expected_tail) begin
                code_errors++;
            end else begin
                int want, channel;
                bit beyond;
                want    = expected_code[expected_head % MAX_SAMPLES];
                channel = expected_channel[expected_head % MAX_SAMPLES];
                beyond  = expected_beyond[expected_head % MAX_SAMPLES];
                if (dout != 7'(want) || dch != 2'(channel)) begin
                    if (code_errors < 5)
                        $display("  code %0d on channel %0d, expected %0d on channel %0d", dout, dch, want, channel);
                    code_errors++;
                    if (beyond)
                        beyond_errors++;
                end
                if (beyond)
                    beyond_checked++;
                expected_head++;
                codes_checked++;
            end
        end

    // Check DVALID cadence, channel order and READY at each rising edge
    int clocks_since_valid = 0;
    int last_channel       = -1;
    always @(posedge clk) begin
        clocks_since_valid++;
        if (dvalid) begin
            if (!ready || (last_channel >= 0 && (clocks_since_valid != 3 || dch != 2'((last_channel + 1) % 3))))
                cadence_errors++;
            clocks_since_valid = 0;
            last_channel       = dch;
        end else if (ready && clocks_since_valid > 3) begin
            cadence_errors++;
        end
    end
    always @(posedge ready)
        if (en)
            ready_clock = clocks_since_enable;
    always @(negedge ready)
        if (en)
            ready_drops++;

    // Check the selects and array resets in the middle of each half clock
    always @(clock_source)
        if (en) begin
            #(PERIOD / 4);
            if (en) begin
                for (int k = 0; k < 3; k++)
                    if (sh[k] + su[k] + sd[k] > 1 && model.core.sequencer.mode != 0)
                        select_errors++;
                if (su[0] + su[1] + su[2] > 1 || sd[0] + sd[1] + sd[2] > 1)
                    select_errors++;
                for (int j = 0; j < 2; j++)
                    if (arst[j] && (au[j] != 0 || ad[j] != 0))
                        array_errors++;
                // Reduce with XOR because $isunknown misreads this wide concatenation in Icarus 13
                if (^{track, tie, hrst, up1, dn1, up0, dn0, trim, apply, half, sh, su, sd, cen,
                      arst, au, ad, dout, dvalid, dch, ready} === 1'bx)
                    unknown_outputs++;
            end
        end

    // Check the edge at which each switch moves
    always @(up1 or dn1 or up0 or dn0 or trim or apply or half or sh or su or sd or cen or au or ad
             or dout or dvalid or dch or ready)
        if (en && clk !== 1'b0)
            edge_errors++;
    always @(track or tie)
        if (en && clk !== 1'b1)
            edge_errors++;
    always @(negedge hrst[0] or negedge hrst[1] or negedge hrst[2] or negedge arst[0] or negedge arst[1])
        if (en && clk !== 1'b1)
            edge_errors++;

    // Check that the search holds still once READY rises
    always @(model.core.channel[0].search.votes or model.core.channel[1].search.votes
             or model.core.channel[2].search.votes or trim)
        if (en && ready)
            search_moves++;

    // Clear the monitors for a new enable
    task automatic start_run(input real offset0, input real offset1, input real offset2, input real delay);
        offset[0] = offset0;
        offset[1] = offset1;
        offset[2] = offset2;
        for (int k = 0; k < 3; k++)
            model.offset[k] = offset[k];
        clocks_since_enable = 0;
        first_code_clock    = -1;
        first_channel       = -1;
        ready_clock         = -1;
        tie_rise_clock      = -1;
        tie_fall_clock      = -1;
        codes_checked       = 0;
        code_errors         = 0;
        beyond_checked      = 0;
        beyond_errors       = 0;
        select_errors       = 0;
        edge_errors         = 0;
        decision_errors     = 0;
        array_errors        = 0;
        unknown_outputs     = 0;
        cadence_errors      = 0;
        rotation_errors     = 0;
        trial_errors        = 0;
        tracked             = 1'b0;
        trial_steps         = 0;
        search_moves        = 0;
        ready_drops         = 0;
        clocks_since_valid  = 0;
        last_channel        = -1;
        level_next          = 0;
        expected_head       = 0;
        expected_tail       = 0;
        for (int k = 0; k < 3; k++)
            channel_start_clock[k] = 0;
        #(delay);
        en = 1'b1;
    endtask

    function automatic bit outputs_clear();
        return {track, tie, hrst, up1, dn1, up0, dn0, trim, apply, half, sh, su, sd, cen, arst, au, ad,
                dout, dvalid, dch, ready} == '0;
    endfunction

    // Drop EN between clock edges and check that every output clears at once
    task automatic drop_enable(input string name);
        en = 1'b0;
        #0.001;
        check({name, " outputs cleared at EN"}, outputs_clear());
        #(20 * PERIOD);
        check({name, " outputs held at 0"}, outputs_clear());
    endtask

    // Check the start-up and the trim codes of a run
    task automatic check_start(input string name, input bit forced = 1'b0, input logic [2:0] forced_kept = '0);
        check({name, " first code"}, first_code_clock == ENABLE_CLOCKS && ready_clock == first_code_clock,
              $sformatf("at clock %0d of %0d, READY at clock %0d", first_code_clock, ENABLE_CLOCKS, ready_clock));
        check({name, " first DCH"}, first_channel == 0, $sformatf("channel %0d", first_channel));
        check({name, " hold"}, tie_rise_clock == 4 && tie_fall_clock == 21,
              $sformatf("TIE clocks %0d to %0d", tie_rise_clock, tie_fall_clock));
        check({name, " trial codes"}, trial_errors == 0 && trial_steps == 15,
              $sformatf("%0d steps, %0d errors", trial_steps, trial_errors));
        for (int k = 0; k < 3; k++) begin
            // a forced first bit can leave more than a step
            automatic int  want = forced ? ideal_trim(k, offset[k], 3, forced_kept[k] ? 16 : 0)
                                  : ideal_trim(k, offset[k]);
            automatic real left = residual(k);
            automatic bit  settled = forced || want == 0 || want == 31
                                     || (left <= model.trim_step[k] && left >= -model.trim_step[k]);
            check($sformatf("%s trim of channel %0d", name, k), trim[k] == 5'(want) && settled,
                  $sformatf("code %0d (ideal search %0d) for %.1f mV, %.2f mV left", trim[k], want,
                            offset[k] * 1e3, left * 1e3));
        end
    endtask

    // Check what the monitors saw during a run
    task automatic check_monitors(input string name, input int codes_wanted);
        check({name, " codes"}, code_errors == 0 && codes_checked >= codes_wanted,
              $sformatf("%0d checked, %0d wrong", codes_checked, code_errors));
        check({name, " selects never overlap"}, select_errors == 0, $sformatf("%0d errors", select_errors));
        check({name, " switch edges"}, edge_errors == 0, $sformatf("%0d errors", edge_errors));
        check({name, " decision conditions"}, decision_errors == 0, $sformatf("%0d errors", decision_errors));
        check({name, " array resets"}, array_errors == 0, $sformatf("%0d errors", array_errors));
        check({name, " DVALID every third clock"}, cadence_errors == 0 && ready_drops == 0,
              $sformatf("%0d errors", cadence_errors + ready_drops));
        check({name, " TRACK rotation"}, rotation_errors == 0, $sformatf("%0d errors", rotation_errors));
        check({name, " search still after READY"}, search_moves == 0, $sformatf("%0d moves", search_moves));
        check({name, " no unknown outputs"}, unknown_outputs == 0, $sformatf("%0d samples", unknown_outputs));
    endtask

    // Wait for READY and then for every queued level to come out
    task automatic wait_codes(input int count);
        wait (ready);
        wait (codes_checked >= count);
    endtask

    // Force the eight decisions of the first search step through the offsets,
    // a pattern bit of 1 deciding INP above INN. Each offset is set a nanosecond
    // after the edge before its decision.
    task automatic force_first_step(input logic [2:0][7:0] pattern);
        logic [7:0] decisions;
        wait (model.core.sequencer.mode == SEARCH);
        @(posedge clk);
        for (int i = 0; i < 8; i++) begin
            #1;
            for (int k = 0; k < 3; k++) begin
                decisions       = pattern[k];
                model.offset[k] = decisions[i] ? -FORCE_OFFSET : FORCE_OFFSET;
            end
            @(posedge clk);
        end
        #1;
        for (int k = 0; k < 3; k++)
            model.offset[k] = offset[k];
    endtask

    // Drive one offset search alone through chosen decision patterns
    logic       vote_clk = 1'b1;
    logic       vote_en;
    logic       vote_decision = 1'b0;
    logic       vote_load = 1'b0, vote_count = 1'b0, vote_decide = 1'b0;
    logic [4:0] vote_trim;

    offset_search vote (
        .clk(vote_clk), .en(vote_en), .decision(vote_decision),
        .load(vote_load), .count(vote_count), .decide(vote_decide),
        .bit_index(3'd4), .trim(vote_trim)
    );

    task automatic vote_edge;
        #(PERIOD / 2) vote_clk = 1'b0;
        #(PERIOD / 2) vote_clk = 1'b1;
    endtask

    task automatic check_votes;
        int errors = 0;
        vote_en = 1'b1;
        for (int pattern = 0; pattern < 256; pattern++) begin
            automatic int ones = $countones(pattern);
            vote_load = 1'b1;
            vote_edge();
            vote_load = 1'b0;
            for (int i = 0; i < 8; i++) begin
                vote_decision = pattern[i];
                vote_count    = i < 7;
                vote_decide   = i == 7;
                vote_edge();
            end
            vote_count  = 1'b0;
            vote_decide = 1'b0;
            if (vote_trim != {ones <= 3, 4'b1000})
                errors++;
        end
        check("majority of eight", errors == 0, $sformatf("256 patterns, %0d wrong", errors));
    endtask

    initial begin
        int count;
        int quiet;

        $display("logic testbench");
        en      = 1'b0;
        vote_en = 1'b0;

        $display("vote of the offset search");
        check_votes();

        // Run 1: trim three offsets, then a ramp of code centres and quarter points and
        // inputs beyond both ends of the range
        $display("run 1: offsets -20, 0 and +13 mV, ramp of 384 levels and 6 beyond the range");
        count = 0;
        for (int code = 0; code < 128; code++) levels[count++] = (code + 0.5) * LSB;
        for (int code = 0; code < 128; code++) levels[count++] = (code + 0.25) * LSB;
        for (int code = 0; code < 128; code++) levels[count++] = (code + 0.75) * LSB;
        levels[count++] = -0.3;
        levels[count++] = 1.3;
        levels[count++] = -1.5 * LSB;
        levels[count++] = 1.0 + 1.5 * LSB;
        levels[count++] = -0.25 * LSB;
        levels[count++] = 1.0 + 0.25 * LSB;
        level_count = count;
        start_run(-20e-3, 0.0, 13e-3, 23.7);
        wait_codes(count);
        check_start("run 1");
        #(7 * PERIOD + 3.3);
        check_monitors("run 1", count);
        check("run 1 codes saturate at 0 and 127", beyond_checked == 6 && beyond_errors == 0,
              $sformatf("%0d checked, %0d wrong", beyond_checked, beyond_errors));
        drop_enable("run 1");

        // Run 2: drop EN in the middle of the search
        $display("run 2: EN falls during the search");
        start_run(5e-3, -9e-3, 21e-3, 41.2);
        wait (clocks_since_enable == 47);
        #2.1;
        check("run 2 search under way", !ready && model.core.sequencer.mode == SEARCH);
        drop_enable("run 2");

        // Run 3: a new enable after both drops, with pseudo-random levels
        $display("run 3: offsets +18, -7 and +3 mV, 200 pseudo-random levels");
        count = 0;
        for (int i = 0; i < 200; i++) levels[count++] = (((i * 37 + 11) % 128) + 0.5) * LSB;
        level_count = count;
        start_run(18e-3, -7e-3, 3e-3, 17.9);
        wait_codes(count);
        check_start("run 3");
        #(4 * PERIOD + 1.7);
        check_monitors("run 3", count);
        drop_enable("run 3");

        // Run 4: drop EN while a channel resolves its LSBs
        $display("run 4: EN falls mid-conversion");
        count = 0;
        for (int i = 0; i < 60; i++) levels[count++] = (((i * 53 + 7) % 128) + 0.5) * LSB;
        level_count = count;
        start_run(2e-3, -4e-3, 6e-3, 31.4);
        wait_codes(20);
        wait (model.core.sequencer.mode == CONVERT && (au != 0 || ad != 0) && clk);
        #2.3;
        check("run 4 conversion under way", ready && (su != 0 || sd != 0) && (au != 0 || ad != 0),
              $sformatf("su %b sd %b", su, sd));
        check_start("run 4");
        check_monitors("run 4", 20);
        drop_enable("run 4");

        // Run 5: a short EN pulse dies in the synchroniser
        $display("run 5: EN high for 1.5 clocks");
        start_run(0.0, 0.0, 0.0, 22.6);
        quiet = 1;
        repeat (30) begin
            #0.5;
            if (!outputs_clear())
                quiet = 0;
        end
        en = 1'b0;
        repeat (100) begin
            #0.5;
            if (!outputs_clear())
                quiet = 0;
        end
        check("run 5 every output stays low", quiet == 1);

        // Run 6: majority ties in the first step, 4-4 and 3-5 clear, 5-3 keeps
        $display("run 6: forced first-step decisions, 4-4, 5-3 and 3-5 low against high");
        count = 0;
        for (int code = 0; code < 128; code += 3) levels[count++] = (code + 0.5) * LSB;
        level_count = count;
        start_run(0.4e-3, -0.6e-3, 1.1e-3, 26.8);
        fork
            force_first_step({8'b11010110, 8'b00100101, 8'b01010101});
            begin
                wait (trial_steps == 6);
                #0.01;
                check("run 6 first bit of each channel", trim[0][4] == 1'b0 && trim[1][4] == 1'b1 && trim[2][4] == 1'b0,
                      $sformatf("bit 4 of the trims: %b %b %b", trim[0][4], trim[1][4], trim[2][4]));
            end
        join
        wait_codes(count);
        check_start("run 6", 1'b1, 3'b010);
        #(4 * PERIOD + 1.7);
        check_monitors("run 6", count);
        drop_enable("run 6");

        // Run 7: offsets beyond the trim range end the search at 0 and 31
        $display("run 7: offsets -30, +30 and -2 mV, trims at both ends, 128 code centres");
        count = 0;
        for (int code = 0; code < 128; code++) levels[count++] = (code + 0.5) * LSB;
        level_count = count;
        start_run(-30e-3, 30e-3, -2e-3, 19.3);
        wait_codes(count);
        check_start("run 7");
        check("run 7 trims end at 0 and 31", trim[0] == 5'd0 && trim[1] == 5'd31,
              $sformatf("codes %0d and %0d", trim[0], trim[1]));
        #(4 * PERIOD + 1.7);
        check_monitors("run 7", count);
        drop_enable("run 7");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "logic testbench failed");
        $finish(0);
    end

endmodule
