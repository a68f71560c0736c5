// Model whose port list is cut short.
`timescale 1ns/1ps

module violet_chop_model (
    input  logic       chop_a, chop_b, steer_a, steer_b, dump,
    input  logic       range_64
