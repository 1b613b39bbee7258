// Tester side of the array controller: shifts the target list in and the frames out on its own clock.

`timescale 1ns / 1ps

module array_tester #(
    parameter int  COLUMNS = 16,
    parameter int  COUNT_BITS = 13,
    parameter real SHIFT_NS = 307.0,
    parameter      LIST = "file",
    parameter int  EXTRA_BITS = 0,
    parameter int  MAX_FRAMES = 80
) (
    input  logic running,
    input  logic rst_n,
    input  logic read_valid,
    input  logic read_data,
    output logic shift_clk,
    output logic list_load,
    output logic list_in
);

    localparam int WORD_BITS = 2 * COUNT_BITS + 1;
    localparam int FRAME_BITS = COLUMNS * WORD_BITS;

    int targets[$];

    // decoded frames, frame 0 from the calibration
    int frames;
    int frame_bits;
    int stuck [MAX_FRAMES * COLUMNS];
    int count_up [MAX_FRAMES * COLUMNS];
    int count_down [MAX_FRAMES * COLUMNS];
    logic [FRAME_BITS-1:0] word;
    bit shifted_in;

    initial begin
        shift_clk = 1'b0;
        forever begin
            wait (running);
            #(SHIFT_NS / 2.0) shift_clk = ~shift_clk;
        end
    end

    // codes from a string of decimal numbers, or from the +targets file
    task automatic parse(input string text);
        int value;
        bit in_number;
        value = 0;
        in_number = 0;
        for (int index = 0; index <= text.len(); index++) begin
            if (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                value = value * 10 + (text[index] - "0");
                in_number = 1;
            end else begin
                if (in_number) targets.push_back(value);
                value = 0;
                in_number = 0;
            end
        end
    endtask

    task automatic read_list(input string path);
        int    handle;
        string line;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "array_tester: cannot open %s", path);
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            if (line.len() == 0 || line.substr(0, 0) == "#") continue;
            for (int index = 0; index < line.len(); index++) begin
                if (line[index] != " " && line[index] != "\t" && line[index] != "\n" && line[index] != "\r"
                    && !(line[index] >= "0" && line[index] <= "9"))
                    $fatal(1, "array_tester: %s: unreadable line '%s'", path, line);
            end
            parse(line);
        end
        $fclose(handle);
        if (targets.size() == 0) $fatal(1, "array_tester: %s holds no code", path);
    endtask

    initial begin
        string path;
        if (LIST == "file") begin
            if (!$value$plusargs("targets=%s", path)) $fatal(1, "array_tester: no +targets file");
            read_list(path);
        end else begin
            parse(LIST);
        end
        if (targets.size() == 0 && EXTRA_BITS == 0) $fatal(1, "array_tester: an empty list can't be shifted in");
    end

    task automatic clear();
        frames = 0;
        frame_bits = 0;
        shifted_in = 0;
    endtask

    initial clear();
    always @(negedge rst_n) clear();

    // The list goes in a few shift cycles after the release, so that the controller's shift
    // domain is out of reset, with the bits changed at the fall and taken at the rise.
    initial begin
        list_load = 1'b0;
        list_in = 1'b0;
        forever begin
            @(posedge rst_n);
            repeat (4) @(negedge shift_clk);
            for (int index = 0; index < targets.size(); index++) begin
                logic [9:0] code;
                code = 10'(targets[index]);
                for (int bit_index = 9; bit_index >= 0; bit_index--) begin
                    if (!rst_n) break;
                    list_load = 1'b1;
                    list_in = code[bit_index];
                    @(negedge shift_clk);
                end
            end
            // a partial word, which the controller must refuse
            for (int bit_index = 0; bit_index < EXTRA_BITS && rst_n; bit_index++) begin
                list_load = 1'b1;
                list_in = 1'b1;
                @(negedge shift_clk);
            end
            list_load = 1'b0;
            list_in = 1'b0;
            shifted_in = rst_n;
        end
    end

    // frames, taken at the fall after the controller launched each bit
    always @(negedge shift_clk) begin
        if (rst_n && read_valid === 1'b1) begin
            word = {word[FRAME_BITS-2:0], read_data};
            frame_bits++;
            if (frame_bits == FRAME_BITS) begin
                if (frames < MAX_FRAMES) begin
                    for (int column = 0; column < COLUMNS; column++) begin
                        logic [WORD_BITS-1:0] field;
                        field = word[FRAME_BITS - 1 - column * WORD_BITS -: WORD_BITS];
                        stuck[frames * COLUMNS + column] = field[WORD_BITS-1];
                        count_up[frames * COLUMNS + column] = field[2*COUNT_BITS-1:COUNT_BITS];
                        count_down[frames * COLUMNS + column] = field[COUNT_BITS-1:0];
                    end
                end
                frames++;
                frame_bits = 0;
            end
        end else if (rst_n && read_valid !== 1'b0) begin
            $fatal(1, "array_tester: read_valid is %b", read_valid);
        end
    end

    task automatic write_readout(input string name, input int excursions, input int low, input int high,
                                 input int cycles);
        int handle;
        handle = $fopen({name, ".readout.txt"}, "w");
        if (handle == 0) $fatal(1, "array_tester: cannot write %s.readout.txt", name);
        $fdisplay(handle, "# written by bench/array_tb.sv from the frames read on the serial output");
        $fdisplay(handle, "case %s", name);
        $fdisplay(handle, "columns %0d", COLUMNS);
        $fdisplay(handle, "excursions %0d", excursions);
        $fdisplay(handle, "references %0d %0d", low, high);
        for (int column = 0; column < COLUMNS; column++) begin
            $fdisplay(handle, "calibration %0d %0d %0d %0d", column, count_up[column], count_down[column],
                      stuck[column]);
        end
        for (int index = 0; index < targets.size(); index++) begin
            for (int column = 0; column < COLUMNS; column++) begin
                int slot;
                slot = (index + 1) * COLUMNS + column;
                $fdisplay(handle, "target %0d %0d %0d %0d %0d", targets[index], column, count_up[slot],
                          count_down[slot], stuck[slot]);
            end
        end
        $fdisplay(handle, "cycles %0d", cycles);
        $fclose(handle);
    endtask

endmodule
