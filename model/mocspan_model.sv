// Mocspan real-number model
`timescale 1ns / 1ps

module mocspan_model (
    input  logic       clock,
    input  logic       en,
    input  real        vin,
    output logic [6:0] dout,
    output logic       dvalid,
    output logic [1:0] dch,
    output logic       ready
);

    // Decision and latch time of the comparator at the slow corners
    localparam real DECISION_DELAY = 2.8;

    // Level of the sampler bench's middle pedestal
    localparam real PEDESTAL_INPUT = 0.5;

    // Units moved on one side of an array by the calibration bench's low and high levels
    localparam real ARRAY_SIDE_UNITS = 15.0;

    localparam int TRIM_TOP = 31;

    localparam real PI = 3.14159265358979323846;

    // Span of the 53-bit uniforms taken from the noise generators, 2**53
    localparam real UNIFORM_SPAN = 9007199254740992.0;

    // sampling
    real pedestal_mid   = 0.0;  // V, sampler bench, pedestal_0v5_mv
    real pedestal_slope = 0.0;  // V/V, sampler bench, pedestal_1v_mv less pedestal_0v_mv over 1 V
    real vcm            = 0.5;  // V, reference bench, vcm_v

    // Steps in auxiliary LSB, each its ideal voltage plus the steps bench's error
    // figure, over aux_lsb. Channel 0 and array U are measured, so the other
    // channels and array D take the same values or a mismatch draw.
    real aux_lsb       = 1.0 / 128;             // V, steps bench, aux_lsb_mv
    real msb_a_up[3]   = '{32.0, 32.0, 32.0};   // steps bench, msb_a_up_error_lsb
    real msb_a_down[3] = '{32.0, 32.0, 32.0};   // steps bench, msb_a_down_error_lsb
    real msb_b_up[3]   = '{16.0, 16.0, 16.0};   // steps bench, msb_b_up_error_lsb
    real msb_b_down[3] = '{16.0, 16.0, 16.0};   // steps bench, msb_b_down_error_lsb
    real aux_8_up[2]   = '{8.0, 8.0};           // steps bench, aux_8_up_error_lsb
    real aux_4_up[2]   = '{4.0, 4.0};           // steps bench, aux_4_up_error_lsb
    real aux_2_up[2]   = '{2.0, 2.0};           // steps bench, aux_2_up_error_lsb
    real aux_1_up[2]   = '{1.0, 1.0};           // steps bench, aux_1_up_error_lsb
    real aux_8_down[2] = '{8.0, 8.0};           // steps bench, aux_8_down_error_lsb
    real aux_4_down[2] = '{4.0, 4.0};           // steps bench, aux_4_down_error_lsb
    real aux_2_down[2] = '{2.0, 2.0};           // steps bench, aux_2_down_error_lsb
    real aux_1_down[2] = '{1.0, 1.0};           // steps bench, aux_1_down_error_lsb

    // mux
    real share_fraction = 0.0;  // mux bench, share_fraction
    real inject_step    = 0.0;  // V, mux bench, inject_step_mv

    // Comparators. An offset is the INP - INN at which the channel trips, so a
    // positive one needs a higher code. The array points are the offsets with INN
    // on an array at VCM less, at and above VCM by 15 units, less that on H.
    real offset[3]            = '{0.0, 0.0, 0.0};              // V, calibration bench, untrimmed_mv_slice<k>
    real trim_step[3]         = '{1.55e-3, 1.55e-3, 1.55e-3};  // V a code, calibration bench, trim_step_mv_slice<k>
    real half_step[3]         = '{0.5, 0.5, 0.5};              // trim steps, calibration bench, half_step_in_steps_slice<k>
    real array_offset_low[3]  = '{0.0, 0.0, 0.0};              // V, calibration bench, trimmed_low less trimmed_h
    real array_offset_mid[3]  = '{0.0, 0.0, 0.0};              // V, calibration bench, trimmed_mid less trimmed_h
    real array_offset_high[3] = '{0.0, 0.0, 0.0};              // V, calibration bench, trimmed_high less trimmed_h
    real    noise = 0.0;  // V rms, comparator noise bench, noise_mv (a .noise estimate)
    integer seed  = 1;    // noise seed

    // Name every parameter once, so that a run can demand each of them
    function automatic int parameter_count();
        return 8 + 10 * 3 + 8 * 2;
    endfunction

    function automatic string parameter_name(input int index);
        string global_names[8] = '{"pedestal_mid", "pedestal_slope", "vcm", "aux_lsb",
                                   "share_fraction", "inject_step", "noise", "seed"};
        string channel_names[10] = '{"msb_a_up", "msb_a_down", "msb_b_up", "msb_b_down", "offset",
                                     "trim_step", "half_step", "array_offset_low", "array_offset_mid",
                                     "array_offset_high"};
        string array_names[8] = '{"aux_8_up", "aux_4_up", "aux_2_up", "aux_1_up",
                                  "aux_8_down", "aux_4_down", "aux_2_down", "aux_1_down"};
        if (index < 8)
            return global_names[index];
        index -= 8;
        if (index < 30)
            return $sformatf("%s_%0d", channel_names[index / 3], index % 3);
        index -= 30;
        return $sformatf("%s_%0d", array_names[index / 2], index % 2);
    endfunction

    // Set one parameter by name, a channel's or array's with its index as a suffix
    task automatic set_parameter(input string name, input real value, output bit known);
        string base;
        int    index;
        base  = name;
        index = -1;
        if (name.len() > 2 && name[name.len() - 2] == "_" && name[name.len() - 1] >= "0"
            && name[name.len() - 1] <= "2") begin
            base  = name.substr(0, name.len() - 3);
            index = int'(name[name.len() - 1]) - int'("0");
        end
        known = 1'b1;
        if (index < 0) begin
            if (base == "pedestal_mid") pedestal_mid = value;
            else if (base == "pedestal_slope") pedestal_slope = value;
            else if (base == "vcm") vcm = value;
            else if (base == "aux_lsb") aux_lsb = value;
            else if (base == "share_fraction") share_fraction = value;
            else if (base == "inject_step") inject_step = value;
            else if (base == "noise") noise = value;
            else if (base == "seed" && value == $floor(value)) seed = $rtoi(value);
            else known = 1'b0;
        end else if (base == "msb_a_up") msb_a_up[index] = value;
        else if (base == "msb_a_down") msb_a_down[index] = value;
        else if (base == "msb_b_up") msb_b_up[index] = value;
        else if (base == "msb_b_down") msb_b_down[index] = value;
        else if (base == "offset") offset[index] = value;
        else if (base == "trim_step") trim_step[index] = value;
        else if (base == "half_step") half_step[index] = value;
        else if (base == "array_offset_low") array_offset_low[index] = value;
        else if (base == "array_offset_mid") array_offset_mid[index] = value;
        else if (base == "array_offset_high") array_offset_high[index] = value;
        else if (index > 1) known = 1'b0;
        else if (base == "aux_8_up") aux_8_up[index] = value;
        else if (base == "aux_4_up") aux_4_up[index] = value;
        else if (base == "aux_2_up") aux_2_up[index] = value;
        else if (base == "aux_1_up") aux_1_up[index] = value;
        else if (base == "aux_8_down") aux_8_down[index] = value;
        else if (base == "aux_4_down") aux_4_down[index] = value;
        else if (base == "aux_2_down") aux_2_down[index] = value;
        else if (base == "aux_1_down") aux_1_down[index] = value;
        else known = 1'b0;
    endtask

    // Gate the clock as the input stage does, with a latch that follows EN while
    // the clock is low, so the first rising edge after EN passes whole
    logic gate_open = 1'b0;
    logic clk;
    always_latch
        if (!clock)
            gate_open = en;
    assign clk = clock & gate_open;

    // logic
    logic [2:0]      cmp = '0;
    logic [2:0]      track, tie, hrst, up1, dn1, up0, dn0, apply, half, sh, su, sd, cen;
    logic [2:0][4:0] trim;
    logic [1:0]      arst;
    logic [1:0][3:0] au, ad;

    mocspan_logic core (
        .clk, .en, .cmp,
        .track, .tie, .hrst, .up1, .dn1, .up0, .dn0, .trim, .apply, .half, .sh, .su, .sd, .cen,
        .arst, .au, .ad,
        .dout, .dvalid, .dch, .ready
    );

    // charge state of each node
    real top_sampled[3];
    real top_plates_sampled[3];
    real hold_released[3];
    real array_released[2];
    real array_plates_released[2];
    real gate_held[3];
    real gate_before[3];
    int  connected[3] = '{-1, -1, -1};

    // Take each plate's potential on TOP, in volts of TOP's swing
    function automatic real msb_plates(input int k);
        return aux_lsb * (msb_a_up[k] * up1[k] - msb_a_down[k] * dn1[k]
                          + msb_b_up[k] * up0[k] - msb_b_down[k] * dn0[k]);
    endfunction

    // The trim bank's groups sit at the opposite of their bits until APPLY, so
    // APPLY moves TOP by (2c - 31) half steps of a code.
    function automatic real bank_plates(input int k);
        real units;
        units = apply[k] ? real'(trim[k]) : real'(TRIM_TOP - int'(trim[k]));
        return trim_step[k] / 2.0 * units + (half[k] ? half_step[k] * trim_step[k] : 0.0);
    endfunction

    function automatic real top_plate(input int k);
        return top_sampled[k] + msb_plates(k) + bank_plates(k) - top_plates_sampled[k];
    endfunction

    function automatic real array_plates(input int j);
        logic [3:0] up, down;
        up   = au[j];
        down = ad[j];
        return aux_lsb * (aux_8_up[j] * up[3] + aux_4_up[j] * up[2] + aux_2_up[j] * up[1] + aux_1_up[j] * up[0]
                          - aux_8_down[j] * down[3] - aux_4_down[j] * down[2] - aux_2_down[j] * down[1]
                          - aux_1_down[j] * down[0]);
    endfunction

    function automatic real array_node(input int j);
        return arst[j] ? vcm : array_released[j] + array_plates(j) - array_plates_released[j];
    endfunction

    function automatic real hold_node(input int k);
        return hrst[k] ? vcm : hold_released[k];
    endfunction

    function automatic real pedestal(input real volts);
        return pedestal_mid + pedestal_slope * (volts - PEDESTAL_INPUT);
    endfunction

    // Node on INN: 0 for H, 1 for array U, 2 for array D, -1 with every branch open
    function automatic int branch(input logic h, input logic u, input logic d);
        return h ? 0 : u ? 1 : d ? 2 : -1;
    endfunction

    function automatic real branch_node(input int k, input int node);
        return node == 0 ? hold_node(k) : array_node(node - 1);
    endfunction

    // The trim leaves the offset on H. With INN on an array the offset moves by
    // the calibration's low, mid and high points, interpolated over INN.
    function automatic real threshold(input int k, input int node, input real inn);
        real position;
        if (node <= 0)
            return offset[k];
        position = (inn - vcm) / (ARRAY_SIDE_UNITS * aux_lsb);
        if (position < 0.0)
            return offset[k] + array_offset_mid[k] + position * (array_offset_mid[k] - array_offset_low[k]);
        return offset[k] + array_offset_mid[k] + position * (array_offset_high[k] - array_offset_mid[k]);
    endfunction

    // Draw the comparator noise from a splitmix64 generator of each channel's
    // own, seeded from the seed and the channel. Both simulators then give the
    // same codes, whatever order the channels decide in at one edge, which
    // $dist_normal on one shared seed does not promise.
    logic [63:0] noise_state[3];

    function automatic logic [63:0] next_random(input int k);
        logic [63:0] mixed;
        noise_state[k] += 64'h9E37_79B9_7F4A_7C15;
        mixed = noise_state[k];
        mixed = (mixed ^ (mixed >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D0_49BB_1331_11EB;
        return mixed ^ (mixed >> 31);
    endfunction

    // Take one unit Gaussian by Box-Muller, the first uniform kept off zero
    function automatic real gaussian(input int k);
        real radius, angle;
        radius = (real'(next_random(k) >> 11) + 1.0) / UNIFORM_SPAN;
        angle  = real'(next_random(k) >> 11) / UNIFORM_SPAN;
        return $sqrt(-2.0 * $ln(radius)) * $cos(2.0 * PI * angle);
    endfunction

    // Release each auxiliary array at VCM
    for (genvar j = 0; j < 2; j++) begin : array
        always @(negedge arst[j]) begin
            array_released[j]        = vcm;
            array_plates_released[j] = array_plates(j);
        end
    end

    for (genvar k = 0; k < 3; k++) begin : channel

        // Sample VIN, or VCM through the replica, with the sampler's pedestal
        always @(negedge track[k]) begin
            top_sampled[k]        = vin + pedestal(vin);
            top_plates_sampled[k] = msb_plates(k) + bank_plates(k);
        end
        always @(negedge tie[k]) begin
            top_sampled[k]        = vcm + pedestal(vcm);
            top_plates_sampled[k] = msb_plates(k) + bank_plates(k);
        end

        // Release H at VCM
        always @(negedge hrst[k])
            hold_released[k] = vcm;

        // Keep the gate's voltage from just before each falling edge, because H's
        // reset closes at the same edge as its branch opens.
        int passing;
        always @(negedge clk) begin
            passing        = branch(sh[k], su[k], sd[k]);
            gate_before[k] = passing < 0 ? gate_held[k] : branch_node(k, passing);
        end

        // Open the old branch before the new one closes, whatever order the
        // selects change in. The gate then shares its charge with the new node,
        // which also takes the switch's injection. A node in reset absorbs both.
        int selected;
        always @(sh[k] or su[k] or sd[k]) begin
            selected = branch(sh[k], su[k], sd[k]);
            if (selected != connected[k]) begin
                if (connected[k] >= 0)
                    gate_held[k] = gate_before[k];
                if (selected >= 0) begin
                    real step;
                    step = share_fraction * (gate_held[k] - branch_node(k, selected)) + inject_step;
                    if (selected == 0 && !hrst[k])
                        hold_released[k] += step;
                    else if (selected > 0 && !arst[selected - 1])
                        array_released[selected - 1] += step;
                end
                connected[k] = selected;
            end
        end

        // Decide while the clock is high, with the comparator's noise
        int  node;
        real inn, difference;
        always @(posedge clk)
            if (cen[k]) begin
                node       = branch(sh[k], su[k], sd[k]);
                inn        = node < 0 ? gate_held[k] : branch_node(k, node);
                difference = top_plate(k) - inn - threshold(k, node, inn)
                             + (noise == 0.0 ? 0.0 : noise * gaussian(k));
                cmp[k] <= #(DECISION_DELAY) difference > 0.0;
            end
    end

    // Start every node at 0.5 V, the comparators low and the noise at its seed.
    // A run calls this with EN low before each enable, so that a draw after
    // another starts exactly as the first does.
    task automatic start();
        cmp = '0;
        for (int k = 0; k < 3; k++) begin
            top_sampled[k]        = 0.5;
            top_plates_sampled[k] = 0.0;
            hold_released[k]      = 0.5;
            gate_held[k]          = 0.5;
            gate_before[k]        = 0.5;
            noise_state[k]        = {32'(seed), 32'(k)};
        end
        for (int j = 0; j < 2; j++) begin
            array_released[j]        = 0.5;
            array_plates_released[j] = 0.0;
        end
    endtask

    initial
        start();

endmodule
