// Reset test of the chop sequencer at points across the chop period.
`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam realtime HALF_CYCLE = 406.901ns;       // 1.2288 MHz clock
    localparam realtime CLOCK_PERIOD = 2 * HALF_CYCLE;
    localparam int STEPS = 64;
    localparam int CYCLES = STEPS / 2;
    localparam int POINTS = 14;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic chop_a, chop_b, steer_a, steer_b, dump, rrl_sample;

    chop_sequencer sequencer (
        .clk, .rst_n, .chop_a, .chop_b, .steer_a, .steer_b, .dump, .rrl_sample
    );

    always #(HALF_CYCLE) clk = ~clk;

    // RESET POINTS
    // Each point asserts rst_n at a half-cycle step of the period plus an
    // offset from that step's clock edge, and holds it for a time that may
    // contain no clock edge at all. Even steps start on a rising edge.
    string point_name[POINTS];
    int point_step[POINTS];
    realtime point_offset[POINTS];
    realtime point_hold[POINTS];
    int point_count = 0;

    task automatic add_point(string name, int step, realtime offset, realtime hold);
        point_name[point_count] = name;
        point_step[point_count] = step;
        point_offset[point_count] = offset;
        point_hold[point_count] = hold;
        point_count++;
    endtask

    initial begin
        add_point("steer_a, mid-phase", 10, HALF_CYCLE / 2, 3 * CLOCK_PERIOD);
        add_point("steer_b, mid-phase", 45, HALF_CYCLE / 2, 3 * CLOCK_PERIOD);
        add_point("dump alone", 32, HALF_CYCLE / 2, 2 * CLOCK_PERIOD);
        add_point("dump with chop_b", 63, HALF_CYCLE / 2, CLOCK_PERIOD);
        add_point("dump with chop_a", 1, HALF_CYCLE / 2, CLOCK_PERIOD);
        add_point("1 ns before rising edge", 32, -1ns, 2 * CLOCK_PERIOD);
        add_point("on rising edge", 32, 0ns, 2 * CLOCK_PERIOD);
        add_point("1 ps after rising edge", 32, 1ps, 2 * CLOCK_PERIOD);
        add_point("1 ns before falling edge", 33, -1ns, 2 * CLOCK_PERIOD);
        add_point("on falling edge", 33, 0ns, 2 * CLOCK_PERIOD);
        add_point("1 ps after falling edge", 31, 1ps, 2 * CLOCK_PERIOD);
        add_point("short pulse in steer_b", 50, 100ns, 100ns);
        add_point("release on rising edge", 20, HALF_CYCLE / 2, 3.5 * HALF_CYCLE);
        add_point("release on falling edge", 52, HALF_CYCLE / 2, 2.5 * HALF_CYCLE);
    end

    // UNKNOWN OUTPUTS
    // Sampled every eighth of a clock period and 1 ps after every edge of
    // clk or rst_n, from the first reset assertion to the end.
    int unknown_outputs = 0;
    int samples = 0;
    bit armed = 1'b0;

    task automatic sample_outputs();
        logic [5:0] phases;
        phases = {chop_a, chop_b, steer_a, steer_b, dump, rrl_sample};
        samples++;
        for (int i = 0; i < 6; i++)
            if (phases[i] !== 1'b0 && phases[i] !== 1'b1)
                unknown_outputs++;
        if ($isunknown(phases))
            $display("%t unknown output %b", $realtime, phases);
    endtask

    always #(CLOCK_PERIOD / 8) if (armed) sample_outputs();

    always @(clk or rst_n) begin
        #1ps;
        if (armed)
            sample_outputs();
    end

    // PERIOD GRID
    // A chop period starts at the rising edge where chop_b falls. If chop_b
    // never falls the grid falls back to the next rising edge, so that the
    // test still runs and counts what it sees.
    task automatic wait_period_start();
        fork
            begin
                @(negedge chop_b);
            end
            begin
                repeat (2 * CYCLES) @(posedge clk);
                $display("%t chop_b did not fall within two periods", $realtime);
            end
        join_any
        disable fork;
    endtask

    // STIMULUS
    initial begin
        logic [5:0] phases;

        // rst_n starts high and falls a moment later, because Icarus sees no
        // reset edge on a variable that is low from time zero.
        #(HALF_CYCLE / 4);
        rst_n = 1'b0;
        armed = 1'b1;
        repeat (4) @(posedge clk);
        #(HALF_CYCLE / 2);
        rst_n = 1'b1;

        for (int i = 0; i < point_count; i++) begin
            wait_period_start();
            #(point_step[i] * HALF_CYCLE + point_offset[i]);
            phases = {chop_a, chop_b, steer_a, steer_b, dump, rrl_sample};
            rst_n = 1'b0;
            #(point_hold[i]);
            rst_n = 1'b1;
            $display("reset %-26s at step %2d %+8.3f ns for %8.3f ns from phases %b", point_name[i],
                     point_step[i], point_offset[i], point_hold[i], phases);
        end

        repeat (2 * CYCLES) @(posedge clk);
        $display("check %-14s %6d failures in %6d", "unknown", unknown_outputs, samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
