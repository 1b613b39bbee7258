// ramp_ctrl inside ngspice: one input and one output vector for d_cosim

`timescale 1ns / 1ps

module ctrl_cosim #(
    parameter int TARGET = 512,
    parameter int EXCURSIONS = 2
) (
    input  logic [11:0] pins_in,
    output logic [3:0]  pins_out
);

    logic       done;
    logic       limit_hit;
    logic [15:0] hits;

    // pins_in is clk, rst_n, code[9:0]; pins_out is RST, AZ, STEP, UP
    ramp_ctrl controller (
        .clk(pins_in[11]),
        .rst_n(pins_in[10]),
        .code(pins_in[9:0]),
        .target(10'(TARGET)),
        .excursions(8'(EXCURSIONS)),
        .refresh(1'b1),
        .ramp_rst(pins_out[3]),
        .ramp_az(pins_out[2]),
        .ramp_step(pins_out[1]),
        .ramp_up(pins_out[0]),
        .done(done),
        .limit_hit(limit_hit),
        .hits(hits)
    );

endmodule
