// Self-checking testbench of the chop sequencer driving the amplifier model.
`timescale 1ns/1ps

module sequencer_tb;

    localparam realtime HALF_CYCLE = 406.901ns;       // 1.2288 MHz clock
    localparam realtime CLOCK_PERIOD = 2 * HALF_CYCLE;
    localparam realtime TOLERANCE = 0.01ns;
    localparam int STEPS = 64;                          // half-cycles a chop period
    localparam int CYCLES = STEPS / 2;
    localparam int RESET_CYCLES = 10;
    localparam int PERIODS = 64;                        // checked after reset release
    localparam int SETTLE_PERIODS = 16;                 // model start-up, not averaged
    localparam real VIN = 2e-3;
    localparam real IDEAL_GAIN = 64.0;
    localparam real GAIN_TOLERANCE = 0.01;
    localparam logic [4:0] RESET_PHASES = 5'b10100;    // {chop_a, chop_b, steer_a, steer_b, dump}

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic chop_a, chop_b, steer_a, steer_b, dump, rrl_sample;
    real vin = VIN;
    real vout;

    // DESIGN AND MODEL
    chop_sequencer sequencer (
        .clk, .rst_n, .chop_a, .chop_b, .steer_a, .steer_b, .dump, .rrl_sample
    );

    violet_chop_model model (
        .chop_a, .chop_b, .steer_a, .steer_b, .dump, .rrl_sample,
        .range_64(1'b1),
        .trim64(5'd16),
        .trim8(5'd16),
        .vin,
        .vout
    );

    always #(HALF_CYCLE) clk = ~clk;

    // CHECK COUNTERS
    int order_failures = 0, order_checks = 0;
    int overlap_failures = 0, overlap_checks = 0;
    int dump_failures = 0, dump_checks = 0;
    int steer_failures = 0, steer_checks = 0;
    int period_failures = 0, period_checks = 0;
    int gain_failures = 0, gain_checks = 0;
    int hold_failures = 0, hold_checks = 0;

    bit in_reset = 1'b0;
    bit released = 1'b0;
    bit finished = 1'b0;
    realtime release_time = -1;

    // Expected phases at each half-cycle step. Step 0 is the high half of
    // the clock cycle that starts the chop period.
    function automatic logic [4:0] expected_phases(int step);
        return {
            1'(step >= 1 && step <= 31),
            1'(step >= 33),
            1'(step >= 2 && step <= 30),
            1'(step >= 34 && step <= 62),
            1'(step <= 1 || (step >= 31 && step <= 33) || step == 63)
        };
    endfunction

    // HALF-CYCLE SAMPLES
    // Taken in the middle of every half-cycle from reset assertion on. The
    // step of each is only known once the first chop_b rise after release
    // gives the grid, so the phase order is checked at the end.
    logic [4:0] samples[$];
    logic hold_samples[$];
    bit hold_running[$];
    bit sample_in_reset[$];
    bit sample_high_half[$];

    // rrl_sample keeps its reset value, high, until the first clock edge
    // after release, so a sample whose edge came before release expects it.
    always @(clk) begin
        bit high_half, running;
        high_half = clk;
        running = released;
        #(HALF_CYCLE / 2);
        if ((in_reset || released) && !finished) begin
            samples.push_back({chop_a, chop_b, steer_a, steer_b, dump});
            hold_samples.push_back(rrl_sample);
            hold_running.push_back(running);
            sample_in_reset.push_back(in_reset);
            sample_high_half.push_back(high_half);

            overlap_checks++;
            if (chop_a !== 1'b0 && chop_b !== 1'b0) begin
                overlap_failures++;
                $display("%t chop_a and chop_b both high", $realtime);
            end

            steer_checks++;
            if ((steer_a !== 1'b0 && chop_a !== 1'b1) || (steer_b !== 1'b0 && chop_b !== 1'b1)
                    || ((steer_a !== 1'b0 || steer_b !== 1'b0) && dump !== 1'b0)) begin
                steer_failures++;
                $display("%t steering outside its chop phase: %b", $realtime,
                         {chop_a, chop_b, steer_a, steer_b, dump});
            end

            hold_checks++;
            if (running && rrl_sample !== 1'b0 && dump !== 1'b1) begin
                hold_failures++;
                $display("%t rrl_sample high outside dump", $realtime);
            end
        end
    end

    // EDGE TIMES
    realtime chop_a_rise = -1, chop_a_fall = -1, chop_b_rise = -1, chop_b_fall = -1;
    realtime dump_rise = -1, last_chop_change = -1;
    int clock_count = 0;
    int chop_a_rise_count = -1, chop_b_rise_count = -1;
    int chop_a_rises = 0;
    realtime measured_period = 0;

    always @(posedge clk) clock_count++;

    // NON-OVERLAP
    // Either chop phase may rise only after the other has been low for a
    // whole half-cycle.
    always @(posedge chop_a) if (released && !finished) begin
        overlap_checks++;
        if (chop_b !== 1'b0 || chop_b_fall < 0 || $realtime - chop_b_fall < HALF_CYCLE - TOLERANCE) begin
            overlap_failures++;
            $display("%t chop_a rose less than a half-cycle after chop_b fell", $realtime);
        end
    end

    always @(posedge chop_b) if (released && !finished) begin
        overlap_checks++;
        if (chop_a !== 1'b0 || chop_a_fall < 0 || $realtime - chop_a_fall < HALF_CYCLE - TOLERANCE) begin
            overlap_failures++;
            $display("%t chop_b rose less than a half-cycle after chop_a fell", $realtime);
        end
    end

    // DUMP WINDOW
    // dump must be high for at least a half-cycle before every change of
    // chop_a or chop_b, and stay high for at least a half-cycle after it.
    always @(posedge dump) dump_rise = $realtime;

    always @(negedge dump) begin
        if (released && !finished && last_chop_change >= 0) begin
            dump_checks++;
            if ($realtime - last_chop_change < HALF_CYCLE - TOLERANCE) begin
                dump_failures++;
                $display("%t dump fell less than a half-cycle after a chop change", $realtime);
            end
        end
    end

    task automatic check_chop_change(string name);
        last_chop_change = $realtime;
        if (released && !finished) begin
            dump_checks++;
            if (dump !== 1'b1 || dump_rise < 0 || $realtime - dump_rise < HALF_CYCLE - TOLERANCE) begin
                dump_failures++;
                $display("%t %s changed without dump high for the half-cycle before", $realtime, name);
            end
        end
    endtask

    always @(chop_a) check_chop_change("chop_a");
    always @(chop_b) check_chop_change("chop_b");

    // CHOP PERIOD
    // Both phases repeat every 32 clock cycles and are high for 31
    // half-cycles each, so phase A and phase B have equal lengths.
    task automatic check_period(string name, inout realtime rise_time, inout int rise_count);
        if (released && !finished && rise_count >= 0) begin
            period_checks++;
            if (clock_count - rise_count != CYCLES
                    || $realtime - rise_time > CYCLES * CLOCK_PERIOD + TOLERANCE
                    || $realtime - rise_time < CYCLES * CLOCK_PERIOD - TOLERANCE) begin
                period_failures++;
                $display("%t %s period of %0d cycles (%.3f us)", $realtime, name,
                         clock_count - rise_count, ($realtime - rise_time) / 1us);
            end
            measured_period = $realtime - rise_time;
        end
        rise_time = $realtime;
        rise_count = clock_count;
    endtask

    task automatic check_length(string name, realtime rise_time);
        if (released && !finished && rise_time >= 0) begin
            period_checks++;
            if ($realtime - rise_time > 31 * HALF_CYCLE + TOLERANCE
                    || $realtime - rise_time < 31 * HALF_CYCLE - TOLERANCE) begin
                period_failures++;
                $display("%t %s high for %.3f us", $realtime, name, ($realtime - rise_time) / 1us);
            end
        end
    endtask

    always @(posedge chop_a) begin
        check_period("chop_a", chop_a_rise, chop_a_rise_count);
        if (released && !finished)
            chop_a_rises++;
    end

    always @(posedge chop_b) check_period("chop_b", chop_b_rise, chop_b_rise_count);

    always @(negedge chop_a) begin
        check_length("chop_a", chop_a_rise);
        chop_a_fall = $realtime;
    end

    always @(negedge chop_b) begin
        check_length("chop_b", chop_b_rise);
        chop_b_fall = $realtime;
    end

    // HOLD SAMPLE
    // rrl_sample rises once every 32 clock cycles and falls one half-cycle
    // later, so a glitch between the half-cycle samples fails too.
    realtime hold_rise = -1;
    int hold_rise_count = -1;
    int hold_rises = 0;

    always @(posedge rrl_sample) if (released && !finished) begin
        if (hold_rise_count >= 0) begin
            hold_checks++;
            if (clock_count - hold_rise_count != CYCLES
                    || $realtime - hold_rise > CYCLES * CLOCK_PERIOD + TOLERANCE
                    || $realtime - hold_rise < CYCLES * CLOCK_PERIOD - TOLERANCE) begin
                hold_failures++;
                $display("%t rrl_sample period of %0d cycles (%.3f us)", $realtime,
                         clock_count - hold_rise_count, ($realtime - hold_rise) / 1us);
            end
        end
        hold_rise = $realtime;
        hold_rise_count = clock_count;
        hold_rises++;
    end

    // The first fall after release ends the reset value within a half-cycle.
    always @(negedge rrl_sample) if (released && !finished) begin
        hold_checks++;
        if (hold_rise < 0) begin
            if ($realtime - release_time > HALF_CYCLE + TOLERANCE) begin
                hold_failures++;
                $display("%t rrl_sample held its reset value for %.3f ns after release", $realtime,
                         ($realtime - release_time) / 1ns);
            end
        end else if ($realtime - hold_rise > HALF_CYCLE + TOLERANCE
                || $realtime - hold_rise < HALF_CYCLE - TOLERANCE) begin
            hold_failures++;
            $display("%t rrl_sample high for %.3f ns", $realtime,
                     hold_rise < 0 ? -1.0 : ($realtime - hold_rise) / 1ns);
        end
    end

    // MODEL GAIN
    // vout is integrated exactly between its changes, and each chop period
    // from one chop_a rise to the next gives one average. The bound is
    // written so that an average of NaN fails.
    real area = 0.0, held_vout = 0.0, average;
    realtime last_vout_change = 0, period_start = -1;
    int averaged_periods = 0;
    real worst_gain = IDEAL_GAIN;

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    always @(vout) begin
        area += held_vout * ($realtime - last_vout_change);
        held_vout = vout;
        last_vout_change = $realtime;
    end

    always @(posedge chop_a) if (released && !finished) begin
        area += held_vout * ($realtime - last_vout_change);
        last_vout_change = $realtime;
        if (period_start >= 0) begin
            average = area / ($realtime - period_start);
            averaged_periods++;
            if (averaged_periods > SETTLE_PERIODS) begin
                gain_checks++;
                if (magnitude(average / VIN - IDEAL_GAIN) > magnitude(worst_gain - IDEAL_GAIN))
                    worst_gain = average / VIN;
                if (!(magnitude(average / VIN - IDEAL_GAIN) <= GAIN_TOLERANCE * IDEAL_GAIN)) begin
                    gain_failures++;
                    $display("%t chop-period average gain %.4f", $realtime, average / VIN);
                end
            end
        end
        area = 0.0;
        period_start = $realtime;
    end

    // PHASE ORDER
    // Every sample in reset must hold the reset phases. After release, the
    // first chop_b rise marks step 33 and every sample must match the table.
    // rrl_sample is held to the same grid and counted under its own check.
    task automatic check_phase_order();
        int anchor;
        int step;
        logic [4:0] previous, current;

        anchor = -1;
        for (int i = 1; i < samples.size(); i++) begin
            previous = samples[i - 1];
            current = samples[i];
            if (!sample_in_reset[i] && current[3] === 1'b1 && previous[3] === 1'b0) begin
                anchor = i;
                break;
            end
        end

        for (int i = 0; i < samples.size(); i++) begin
            order_checks++;
            hold_checks++;
            if (sample_in_reset[i]) begin
                if (samples[i] !== RESET_PHASES) begin
                    order_failures++;
                    $display("sample %0d in reset: %b", i, samples[i]);
                end
                if (hold_samples[i] !== 1'b1) begin
                    hold_failures++;
                    $display("sample %0d in reset: rrl_sample %b", i, hold_samples[i]);
                end
            end else if (anchor < 0) begin
                order_failures++;
                hold_failures++;
            end else begin
                step = ((33 + i - anchor) % STEPS + STEPS) % STEPS;
                if (samples[i] !== expected_phases(step) || sample_high_half[i] != (step % 2 == 0)) begin
                    order_failures++;
                    $display("sample %0d at step %0d: %b, expected %b", i, step, samples[i],
                             expected_phases(step));
                end
                if (hold_samples[i] !== 1'(step == 0 || !hold_running[i])) begin
                    hold_failures++;
                    $display("sample %0d at step %0d: rrl_sample %b", i, step, hold_samples[i]);
                end
            end
        end
        if (anchor < 0)
            $display("no chop_b rise after reset release");
    endtask

    task automatic report(string name, int failures, int checks);
        $display("check %-14s %6d failures in %6d", name, failures, checks);
    endtask

    // STIMULUS
    initial begin
        int total;

        // rst_n starts high and falls a moment later, because Icarus sees no
        // reset edge on a variable that is low from time zero.
        #(HALF_CYCLE / 4);
        rst_n = 1'b0;
        in_reset = 1'b1;
        repeat (RESET_CYCLES) @(posedge clk);
        #(HALF_CYCLE / 2);
        rst_n = 1'b1;
        in_reset = 1'b0;
        released = 1'b1;
        release_time = $realtime;
        chop_a_rise = -1;
        chop_a_rise_count = -1;
        chop_b_rise = -1;
        chop_b_rise_count = -1;

        repeat (PERIODS * CYCLES) @(posedge clk);
        #(HALF_CYCLE / 4);
        finished = 1'b1;

        check_phase_order();

        if (chop_a_rises < PERIODS - 1) begin
            period_failures += PERIODS - 1 - chop_a_rises;
            $display("%0d chop_a rises in %0d periods", chop_a_rises, PERIODS);
        end
        if (hold_rises < PERIODS - 1) begin
            hold_failures += PERIODS - 1 - hold_rises;
            $display("%0d rrl_sample rises in %0d periods", hold_rises, PERIODS);
        end
        if (gain_checks < PERIODS - SETTLE_PERIODS - 2) begin
            gain_failures += PERIODS - SETTLE_PERIODS - 2 - gain_checks;
            $display("%0d chop periods averaged after settling", gain_checks);
        end
        if (measured_period > 0)
            $display("last chop period %.4f us, %.4f kHz", measured_period / 1us,
                     1e3 / (measured_period / 1us));
        $display("worst chop-period average gain %.4f at %.1f mV in", worst_gain, VIN * 1e3);

        report("phase_order", order_failures, order_checks);
        report("chop_overlap", overlap_failures, overlap_checks);
        report("dump_window", dump_failures, dump_checks);
        report("steering", steer_failures, steer_checks);
        report("chop_period", period_failures, period_checks);
        report("model_gain", gain_failures, gain_checks);
        report("rrl_sample", hold_failures, hold_checks);

        total = order_failures + overlap_failures + dump_failures + steer_failures
              + period_failures + gain_failures + hold_failures;
        $display("failures = %0d", total);
        $finish;
    end

endmodule
