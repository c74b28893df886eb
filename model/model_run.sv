// Model run from files
`timescale 1ns / 1ps

module model_run;

    localparam real PERIOD       = 10.0;
    localparam real ENABLE_AT    = 23.7;
    localparam real RESET_PULSE  = 0.5;
    localparam real RESTART_AT   = 1.0;
    localparam int  START_CLOCKS = 79;
    localparam int  SPARE_CLOCKS = 40;
    localparam int  RESET_CLOCKS = 4;

    logic       clock = 1'b0;
    logic       en;
    real        vin   = 0.5;
    logic [6:0] dout;
    logic       dvalid, ready;
    logic [1:0] dch;

    mocspan_model model (.clock, .en, .vin, .dout, .dvalid, .dch, .ready);

    always #(PERIOD / 2) clock = !clock;

    real inputs[$];
    int  sampled = 0;
    int  written = 0;
    int  clocks  = 0;
    int  count   = 0;
    int  codes_file;

    // parameters as read
    string names[$];
    real   values[$];

    // words of the line last split
    string words[$];

    // Split a line at spaces, tabs and line ends
    task automatic split(input string line);
        byte letter;
        int  start;
        words.delete();
        start = 0;
        for (int position = 0; position <= line.len(); position++) begin
            letter = position < line.len() ? line[position] : " ";
            if (letter == " " || letter == "\t" || letter == "\n" || letter == 8'd13) begin
                if (position > start)
                    words.push_back(line.substr(start, position - 1));
                start = position + 1;
            end
        end
    endtask

    // Step over a sign, or over a run of digits
    function automatic int skip_sign(input string word, input int position);
        return position < word.len() && (word[position] == "+" || word[position] == "-") ? position + 1 : position;
    endfunction

    function automatic int skip_digits(input string word, input int position);
        while (position < word.len() && word[position] >= "0" && word[position] <= "9")
            position++;
        return position;
    endfunction

    // Accept only a whole decimal number, because $sscanf stops quietly at the
    // first character it cannot take
    function automatic bit is_number(input string word);
        int position, after;
        bit digits;
        position = skip_sign(word, 0);
        after    = skip_digits(word, position);
        digits   = after > position;
        position = after;
        if (position < word.len() && word[position] == ".") begin
            after    = skip_digits(word, position + 1);
            digits   = digits || after > position + 1;
            position = after;
        end
        if (!digits)
            return 1'b0;
        if (position < word.len() && (word[position] == "e" || word[position] == "E")) begin
            position = skip_sign(word, position + 1);
            after    = skip_digits(word, position);
            if (after == position)
                return 1'b0;
            position = after;
        end
        return position == word.len();
    endfunction

    // Read name and value lines, then demand exactly the model's own names
    task automatic read_parameters(input string path);
        string line, wanted, name;
        real   value;
        int    file, line_number;
        bit    known, found;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_run: cannot open parameter file %s", path);
        names.delete();
        values.delete();
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            split(line);
            if (words.size() == 0)
                continue;
            name = words[0];
            if (name[0] == "#")
                continue;
            if (words.size() != 2 || !is_number(words[1]) || $sscanf(words[1], "%f", value) != 1)
                $fatal(1, "model_run: %s line %0d is not a name and a value: %s", path, line_number, line);
            foreach (names[i])
                if (names[i] == name)
                    $fatal(1, "model_run: parameter %s given twice", name);
            names.push_back(name);
            values.push_back(value);
        end
        $fclose(file);

        foreach (names[i]) begin
            model.set_parameter(names[i], values[i], known);
            if (!known)
                $fatal(1, "model_run: unknown parameter %s = %g", names[i], values[i]);
        end
        for (int index = 0; index < model.parameter_count(); index++) begin
            wanted = model.parameter_name(index);
            found  = 1'b0;
            foreach (names[i])
                if (names[i] == wanted)
                    found = 1'b1;
            if (!found)
                $fatal(1, "model_run: parameter %s is missing from %s", wanted, path);
        end
        $display("model_run: %0d parameters from %s", names.size(), path);
    endtask

    // Read one input voltage a line
    task automatic read_inputs(input string path);
        string line;
        real   value;
        int    file, line_number;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_run: cannot open input file %s", path);
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            split(line);
            if (words.size() == 0)
                continue;
            if (words.size() != 1 || !is_number(words[0]) || $sscanf(words[0], "%f", value) != 1)
                $fatal(1, "model_run: %s line %0d is not one voltage: %s", path, line_number, line);
            inputs.push_back(value);
        end
        $fclose(file);
        count = inputs.size();
        if (count == 0)
            $fatal(1, "model_run: no inputs in %s", path);
        $display("model_run: %0d inputs from %s", count, path);
    endtask

    // Move VIN to the next input once a channel has sampled
    always @(negedge model.track[0] or negedge model.track[1] or negedge model.track[2])
        if (en) begin
            sampled++;
            #1 vin = sampled < count ? inputs[sampled] : inputs[count - 1];
        end

    // Write each code while DVALID and READY are high
    always @(posedge model.clk)
        if (dvalid && ready && written < count) begin
            $fdisplay(codes_file, "%0d %0d", dch, dout);
            written++;
            if (written % 1024 == 0)
                $display("model_run: %0d codes", written);
        end

    // Stop a conversion whose codes do not all come out in time
    always @(posedge clock) begin
        if (en)
            clocks++;
        if (clocks > START_CLOCKS + 3 * count + SPARE_CLOCKS)
            $fatal(1, "model_run: %0d of %0d codes after %0d clocks", written, count, clocks);
    end

    // Convert every input with one parameter file, timed from a base at time 0
    // or at a falling clock edge, so that every conversion sees the same phase.
    // EN must be low by RESTART_AT.
    task convert(input realtime base, input string parameter_path, input string code_path);
        read_parameters(parameter_path);
        codes_file = $fopen(code_path, "w");
        if (codes_file == 0)
            $fatal(1, "model_run: cannot write %s", code_path);

        // Restart the nodes and counters once the reset has settled
        #(base + RESTART_AT - $realtime);
        model.start();
        sampled = 0;
        written = 0;
        clocks  = 0;
        vin     = inputs[0];

        // Enable between clock edges and wait for every code
        #(base + ENABLE_AT - $realtime) en = 1'b1;
        wait (ready);
        $display("model_run: READY at %.1f ns", $realtime - base);
        wait (written == count);
        en = 1'b0;
        $fclose(codes_file);
        $display("model_run: %0d codes written to %s", written, code_path);
    endtask

    initial begin
        string parameter_path, input_path, code_path, folder;
        int    draws, first;

        // Pulse EN while the clock is low, so that its fall resets the logic from
        // any start, including a random one that already holds EN low
        en = 1'b1;
        #(RESET_PULSE) en = 1'b0;
        if (!$value$plusargs("inputs=%s", input_path))
            $fatal(1, "model_run: give +inputs=FILE");
        read_inputs(input_path);

        // Run one file, or the draw folders numbered from first
        if (!$value$plusargs("draws=%d", draws)) begin
            if (!$value$plusargs("parameters=%s", parameter_path)
                || !$value$plusargs("codes=%s", code_path))
                $fatal(1, "model_run: give +parameters=FILE +inputs=FILE +codes=FILE");
            convert(0.0, parameter_path, code_path);
        end else begin
            if (!$value$plusargs("folder=%s", folder) || draws < 1)
                $fatal(1, "model_run: give +draws=N +folder=DIR +inputs=FILE, N at least 1");
            if (!$value$plusargs("first=%d", first))
                first = 0;
            for (int index = first; index < first + draws; index++) begin
                if (index > first)
                    repeat (RESET_CLOCKS) @(negedge clock);
                convert(index > first ? $realtime : 0.0, $sformatf("%s/draw%03d/parameters.txt", folder, index),
                        $sformatf("%s/draw%03d/codes.txt", folder, index));
                $display("model_run: draw %0d done", index);
            end
        end
        $finish(0);
    end

endmodule
