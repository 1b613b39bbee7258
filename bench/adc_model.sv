// Behavioural 10-bit ADC over 0.8 V with its transfer curve read from a file.

`timescale 1ns / 1ps

module adc_model #(
    parameter       CURVE = "adc_ideal.txt",
    parameter int    SEED = 1
) (
    input  logic       sample,
    input  real        vin,
    output logic [9:0] code
);

    localparam int CODES = 1024;

    // lower transition of each code and its flicker half-band
    real transition [1:CODES-1];
    real flicker    [1:CODES-1];
    int  random_state;
    int  flips;

    // whitespace-separated fields of a line, at most three kept
    string field_code, field_level, field_band;

    function automatic int split(input string line);
        int count;
        string token;
        count = 0;
        token = "";
        for (int index = 0; index <= line.len(); index++) begin
            if (index == line.len() || line[index] == " " || line[index] == "\t" || line[index] == "\n"
                || line[index] == "\r") begin
                if (token.len() > 0) begin
                    case (count)
                        0: field_code = token;
                        1: field_level = token;
                        2: field_band = token;
                        default: ;
                    endcase
                    count++;
                    token = "";
                end
            end else begin
                token = {token, line.substr(index, index)};
            end
        end
        return count;
    endfunction

    task automatic load(input string path);
        int    handle, fields, line_code, expected;
        real   level, band, previous;
        string line, rest;

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "adc_model: cannot open %s", path);

        expected = 1;
        previous = -1.0e9;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;

            band = 0.0;
            fields = split(line);
            if (fields < 2 || fields > 3 || $sscanf(field_code, "%d%s", line_code, rest) != 1
                || $sscanf(field_level, "%f%s", level, rest) != 1
                || (fields == 3 && $sscanf(field_band, "%f%s", band, rest) != 1))
                $fatal(1, "adc_model: %s: unreadable line '%s'", path, line);
            if (line_code != expected) $fatal(1, "adc_model: %s: code %0d where %0d was due", path, line_code, expected);
            if (level < previous) $fatal(1, "adc_model: %s: transition of code %0d falls", path, line_code);
            if (band < 0.0) $fatal(1, "adc_model: %s: negative flicker band at code %0d", path, line_code);

            transition[line_code] = level;
            flicker[line_code] = (fields == 3) ? band : 0.0;
            previous = level;
            expected++;
        end
        $fclose(handle);

        if (expected != CODES) $fatal(1, "adc_model: %s holds %0d of %0d transitions", path, expected - 1, CODES - 1);
    endtask

    // count of transitions at or below the input, by bisection
    function automatic int settled_code(input real value);
        int low, high, middle;
        low = 0;
        high = CODES - 1;
        while (low < high) begin
            middle = (low + high + 1) / 2;
            if (value >= transition[middle]) low = middle;
            else high = middle - 1;
        end
        return low;
    endfunction

    function automatic bit coin();
        return $random(random_state) & 1;
    endfunction

    initial begin
        string folder;
        if (!$value$plusargs("cases=%s", folder)) folder = "tests/cases";
        random_state = SEED;
        flips = 0;
        load({folder, "/", CURVE});
        code = '0;
    end

    // A level inside the flicker band of a transition reads either code, drawn afresh at each
    // sample from a fixed seed.
    always @(posedge sample) begin
        int result;
        result = settled_code(vin);
        if (result > 0 && flicker[result] > 0.0 && vin - transition[result] < flicker[result] && coin()) begin
            result = result - 1;
            flips++;
        end else if (result < CODES - 1 && flicker[result + 1] > 0.0
                     && transition[result + 1] - vin < flicker[result + 1] && coin()) begin
            result = result + 1;
            flips++;
        end
        code = 10'(result);
    end

endmodule
