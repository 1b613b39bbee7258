// Behavioural binary-weighted SAR column ADC with seeded weight, offset and gain errors.

`timescale 1ns / 1ps

module array_adc #(
    parameter int  COLUMN = 0,
    parameter int  SEED = 1,
    parameter real NOISE_LSB = 0.15,
    parameter real EXTRA_OFFSET_LSB = 0.0,
    parameter int  STUCK_CODE = -1
) (
    input  logic       sample,
    input  logic       enable,
    input  real        vin,
    output logic [9:0] code
);

    localparam int  CODES = 1024;
    localparam real LSB = 0.8 / 1024;
    // The column samples OUTP and OUTN, so a reference error scales its input about mid-scale (0 V).
    localparam real MIDDLE = 512.0;

    real weight [0:9];
    real offset_lsb, gain;
    real transition [1:CODES-1];
    longint unsigned random_state, noise_state;
    int  missing;
    real dnl_low, dnl_high;

    // largest weight error of each bit in LSB
    function automatic real spread(input int bit_index);
        case (bit_index)
            0, 1: return 0.05;
            2: return 0.1;
            3: return 0.15;
            4: return 0.25;
            5: return 0.35;
            6: return 0.45;
            7: return 0.55;
            8: return 0.6;
            default: return 0.65;
        endcase
    endfunction

    // splitmix64 draws, the upper 32 bits kept
    function automatic longint unsigned mix(input longint unsigned state);
        longint unsigned value;
        value = state;
        value = (value ^ (value >> 30)) * 64'hbf58_476d_1ce4_e5b9;
        value = (value ^ (value >> 27)) * 64'h94d0_49bb_1331_11eb;
        return value ^ (value >> 31);
    endfunction

    function automatic real uniform();
        random_state += 64'h9e37_79b9_7f4a_7c15;
        return ((mix(random_state) >> 32) + 0.5) / 4294967296.0;
    endfunction

    function automatic real noise_uniform();
        noise_state += 64'h9e37_79b9_7f4a_7c15;
        return ((mix(noise_state) >> 32) + 0.5) / 4294967296.0;
    endfunction

    function automatic real normal();
        real radius;
        radius = $sqrt(-2.0 * $ln(noise_uniform()));
        return radius * $cos(6.283185307179586 * noise_uniform());
    endfunction

    // count of transitions at or below the input, walked from the last code since the ramp moves
    // by less than an LSB a sample
    int last_code;

    function automatic int settled_code(input real value);
        int result;
        result = last_code;
        while (result < CODES - 1 && value >= transition[result + 1]) result++;
        while (result > 0 && value < transition[result]) result--;
        last_code = result;
        return result;
    endfunction

    // A code reads at or above k when some code from k up has its bit sum at or below the input,
    // so the effective lower transition of k is the least bit sum from k up.
    initial begin
        real sum [0:CODES-1];
        real least;

        random_state = mix(64'(SEED) * 64'd1000003 + 64'(COLUMN));
        noise_state = mix(random_state + 64'd1);
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            weight[bit_index] = (1 << bit_index) + spread(bit_index) * (2.0 * uniform() - 1.0);
        end
        offset_lsb = 8.0 * uniform() - 4.0 + EXTRA_OFFSET_LSB;
        gain = 1.0 + 0.02 * uniform() - 0.01;

        for (int value = 0; value < CODES; value++) begin
            sum[value] = 0.0;
            for (int bit_index = 0; bit_index < 10; bit_index++) begin
                if (value[bit_index]) sum[value] += weight[bit_index];
            end
        end
        least = sum[CODES-1];
        for (int value = CODES - 1; value >= 1; value--) begin
            if (sum[value] < least) least = sum[value];
            transition[value] = (least - MIDDLE - offset_lsb) * LSB / gain;
        end

        missing = 0;
        dnl_low = 1.0e9;
        dnl_high = -1.0e9;
        for (int value = 1; value < CODES - 1; value++) begin
            real dnl;
            dnl = (transition[value + 1] - transition[value]) * gain / LSB - 1.0;
            if (dnl <= -1.0 + 1.0e-9) missing++;
            if (dnl < dnl_low) dnl_low = dnl;
            if (dnl > dnl_high) dnl_high = dnl;
        end
        last_code = 0;
        code = '0;
    end

    // transition noise drawn afresh at every sample
    always @(posedge sample) begin
        real noisy;
        if (enable && STUCK_CODE >= 0) begin
            code = 10'(STUCK_CODE);
        end else if (enable) begin
            noisy = vin;
            if (NOISE_LSB > 0.0) noisy += NOISE_LSB * LSB * normal();
            code = 10'(settled_code(noisy));
        end
    end

    task automatic write_truth(input int handle);
        for (int value = 1; value < CODES; value++) begin
            $fdisplay(handle, "transition %0d %0d %.9e", COLUMN, value, transition[value]);
        end
    endtask

endmodule
