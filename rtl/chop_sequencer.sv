// Chop phase sequencer on a half-cycle grid of 64 steps per chop period.
`timescale 1ns/1ps

module chop_sequencer (
    input  logic clk,
    input  logic rst_n,
    output logic chop_a,
    output logic chop_b,
    output logic steer_a,
    output logic steer_b,
    output logic dump,
    output logic rrl_sample
);

    // Reset restarts the count in cycle 2 of phase A, where the reset
    // values of the phase flops below are already the running values. Only
    // rrl_sample differs: it resets high, so the ripple loop's hold follows
    // its integrator while the amplifier is held in phase A, and it falls at
    // the first clock edge after release.
    localparam logic [4:0] RESTART_CYCLE = 5'd2;

    localparam logic [5:0] RESET_PHASES = 6'b101001;  // {chop_a, chop_b, steer_a, steer_b, dump, rrl_sample}

    logic [4:0] cycle;              // clock cycle within the chop period
    logic [4:0] next_cycle;
    logic [5:0] rise_phases;        // flops on the rising clock edge
    logic [5:0] fall_phases;        // flops on the falling clock edge

    assign next_cycle = cycle + 5'd1;

    // CYCLE COUNTER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycle <= RESTART_CYCLE;
        else
            cycle <= next_cycle;
    end

    // RISING EDGE FLOPS
    // Decoded from next_cycle, so a bit set for cycle k holds from the rising
    // edge that starts k to the one that ends it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rise_phases <= RESET_PHASES;
        else
            rise_phases <= {
                next_cycle <= 5'd15,
                next_cycle >= 5'd16,
                next_cycle >= 5'd1 && next_cycle <= 5'd15,
                next_cycle >= 5'd17,
                next_cycle == 5'd15 || next_cycle == 5'd16 || next_cycle == 5'd31 || next_cycle == 5'd0,
                next_cycle == 5'd0
            };
    end

    // FALLING EDGE FLOPS
    // A bit set for cycle k holds from the falling edge inside k to the one
    // inside k + 1.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            fall_phases <= RESET_PHASES;
        else
            fall_phases <= {
                cycle <= 5'd15,
                cycle >= 5'd16,
                cycle <= 5'd14,
                cycle >= 5'd16 && cycle <= 5'd30,
                cycle == 5'd15 || cycle == 5'd16 || cycle == 5'd31 || cycle == 5'd0,
                cycle == 5'd31
            };
    end

    // OUTPUTS
    // A rising and a falling edge flop never change on the same edge, so
    // the AND of the pair is free of glitches.
    assign {chop_a, chop_b, steer_a, steer_b, dump, rrl_sample} = rise_phases & fall_phases;

endmodule
