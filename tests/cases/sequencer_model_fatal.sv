// Model that stops the simulation at its first phase change.
`timescale 1ns/1ps

module violet_chop_model (
    input  logic       chop_a, chop_b, steer_a, steer_b, dump, rrl_sample,
    input  logic       range_64,
    input  logic [4:0] trim64, trim8,
    input  real        vin,
    output real        vout
);
    initial vout = 0.0;

    always @(chop_a) $fatal(1, "model stopped");
endmodule
