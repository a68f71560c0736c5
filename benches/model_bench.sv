// The model bench's runs of the real-number model with the real sequencer.
// Three tops; pick one with iverilog -s:
//
//   model_step   both ranges side by side and a 2 mV bridge step, with the
//                timing of benches/model_chopped.sp; writes chopped.txt
//                (time out64 out8, every 64th of a clock period) and
//                settings.txt
//   model_held   both ranges held in phase A at trim codes 0, 16 and 31,
//                without and with a 2 mV bridge step; writes held.txt
//                (code gain64 gain8)
//   model_noise  gain 64 with noise and no signal for +seconds=S (default 10);
//                the sequencer's phases of one chop period replayed; writes
//                the output averaged over windows of 40 chop periods to
//                noise.txt, and the window to settings.txt
//
// Both take the committed codes as +code64=N +code8=N, and the model's
// parameters as plusargs (see model/violet_chop_model.sv).
`timescale 1ns/1ps

// CLOCK AND RESET
// Rising clock edges at a quarter period and every period after, as in
// benches/sequencer_drive.inc. Reset falls at 0.1 ns, so that its edge is
// seen, and rises at trelease.
module model_clock #(parameter real TRELEASE = 0.0) (output logic clk, rst_n, output real tclk);
    bit stop = 0;                         // set from above to end the clock
    initial tclk = 1.0e9 / 1.2288e6;      // ns
    initial begin
        clk = 0;
        #(tclk / 4);
        while (!stop) begin
            clk = 1;
            #(tclk / 2) clk = 0;
            #(tclk / 2);
        end
    end
    initial begin
        rst_n = 1;
        #(0.1) rst_n = 0;
        #(TRELEASE - 0.1) rst_n = 1;
    end
endmodule

module model_step;
    localparam real TCLK = 1.0e9 / 1.2288e6;
    localparam real TEDGE = TCLK / 4;
    localparam real TCHOP = 32 * TCLK;
    localparam real TRELEASE = TEDGE + 2.5 * TCLK;
    localparam real TSTEP = TEDGE + 5 * TCHOP + TCLK / 2;  // as benches/closed_loop_gain.sp
    localparam real TEND = TSTEP + 2 * TCHOP;
    localparam real BRIDGE_STEP = 2e-3;
    localparam real SAMPLE = TCLK / 64;

    logic clk, rst_n;
    real tclk;
    logic chop_a, chop_b, steer_a, steer_b, dump, rrl_sample;
    logic [4:0] trim64 = 16, trim8 = 16;
    real vin = 0.0;
    real out64, out8;
    integer code, handle, k, n;

    model_clock #(.TRELEASE(TRELEASE)) clock (.clk, .rst_n, .tclk);
    chop_sequencer sequencer (.clk, .rst_n, .chop_a, .chop_b, .steer_a, .steer_b, .dump, .rrl_sample);
    violet_chop_model gain64 (.chop_a, .chop_b, .steer_a, .steer_b, .dump, .rrl_sample, .range_64(1'b1),
                              .trim64, .trim8, .vin, .vout(out64));
    violet_chop_model gain8  (.chop_a, .chop_b, .steer_a, .steer_b, .dump, .rrl_sample, .range_64(1'b0),
                              .trim64, .trim8, .vin, .vout(out8));

    initial begin
        if ($value$plusargs("code64=%d", code)) trim64 = code;
        if ($value$plusargs("code8=%d", code)) trim8 = code;
        handle = $fopen("chopped.txt", "w");
        $fdisplay(handle, "time out64 out8");
        fork
            begin
                // the transistor deck's 100 ns ramp, in steps of 10 ns
                #(TSTEP);
                for (k = 1; k <= 10; k++) begin
                    vin = BRIDGE_STEP * k / 10.0;
                    #10;
                end
            end
            begin
                // 2048 samples a chop period, each midway between two
                // points of the phases' grid, so that a sample one period
                // later lies at the same place on the ripple
                $fdisplay(handle, "%.10e %.12e %.12e", 0.0, out64, out8);
                for (n = 0; n * SAMPLE + SAMPLE / 2 <= TEND + 1000.0; n++) begin
                    #(n * SAMPLE + SAMPLE / 2 - $realtime);
                    $fdisplay(handle, "%.10e %.12e %.12e", $realtime * 1e-9, out64, out8);
                end
            end
        join
        $fclose(handle);
        handle = $fopen("settings.txt", "w");
        $fdisplay(handle, "step_time = %.11e", TSTEP * 1e-9);
        $fdisplay(handle, "end_time = %.11e", TEND * 1e-9);
        $fdisplay(handle, "period = %.11e", TCHOP * 1e-9);
        $fclose(handle);
        $finish;
    end
endmodule

module model_held;
    localparam real SETTLE = 100e3;           // ns, over 50 closed-loop time constants at gain 64
    localparam real BRIDGE_STEP = 2e-3;

    logic [4:0] trim64 = 16, trim8 = 16;
    real vin = 0.0;
    real out64, out8, zero64, zero8;
    integer handle, k;
    integer codes [0:2] = '{0, 16, 31};

    // rrl_sample high, as in the transistors' held runs: the hold follows the integrator
    violet_chop_model gain64 (.chop_a(1'b1), .chop_b(1'b0), .steer_a(1'b1), .steer_b(1'b0), .dump(1'b0),
                              .rrl_sample(1'b1), .range_64(1'b1), .trim64, .trim8, .vin, .vout(out64));
    violet_chop_model gain8  (.chop_a(1'b1), .chop_b(1'b0), .steer_a(1'b1), .steer_b(1'b0), .dump(1'b0),
                              .rrl_sample(1'b1), .range_64(1'b0), .trim64, .trim8, .vin, .vout(out8));

    initial begin
        handle = $fopen("held.txt", "w");
        $fdisplay(handle, "code gain64 gain8");
        for (k = 0; k < 3; k++) begin
            trim64 = codes[k];
            trim8 = codes[k];
            vin = 0.0;
            #(SETTLE);
            zero64 = out64;
            zero8 = out8;
            vin = BRIDGE_STEP;
            #(SETTLE);
            $fdisplay(handle, "%0d %.12e %.12e", codes[k], (out64 - zero64) / BRIDGE_STEP, (out8 - zero8) / BRIDGE_STEP);
        end
        $fclose(handle);
        $finish;
    end
endmodule

module model_noise;
    localparam real TCLK = 1.0e9 / 1.2288e6;
    localparam real TCHOP = 32 * TCLK;
    localparam integer WINDOW_PERIODS = 40;
    localparam integer EDGES = 64;

    logic clk, rst_n;
    real tclk;
    logic [5:0] sequenced;                      // {chop_a, chop_b, steer_a, steer_b, dump, rrl_sample}
    logic [5:0] phases;
    logic [4:0] trim64 = 16, trim8 = 16;
    real vin = 0.0;
    real out64;
    integer code, handle, windows, k, edges, e;
    real seconds;
    realtime start;
    real edge_time [0:EDGES-1];
    logic [5:0] edge_value [0:EDGES-1];
    real kept_wait [0:EDGES-1];           // from the edge before, ns
    logic [5:0] kept_value [0:EDGES-1];
    integer kept;
    real last_edge;
    bit replay = 0;

    model_clock #(.TRELEASE(TCLK / 4 + 2.5 * TCLK)) clock (.clk, .rst_n, .tclk);
    chop_sequencer sequencer (.clk, .rst_n, .chop_a(sequenced[5]), .chop_b(sequenced[4]),
                              .steer_a(sequenced[3]), .steer_b(sequenced[2]), .dump(sequenced[1]),
                              .rrl_sample(sequenced[0]));
    violet_chop_model gain64 (.chop_a(phases[5]), .chop_b(phases[4]), .steer_a(phases[3]), .steer_b(phases[2]),
                              .dump(phases[1]), .rrl_sample(phases[0]), .range_64(1'b1), .trim64, .trim8, .vin,
                              .vout(out64));

    // PHASES
    // The real sequencer runs for two chop periods after reset, and the
    // second one is recorded. From then on its clock stops, and the phases
    // replay that period edge for edge: the model sees the same phases
    // without the clock's two events a cycle, which took most of the time.
    // An edge that comes while steering is off and leaves it off is skipped,
    // which halves the model's events. With no current steered the output only
    // decays through the open-loop pole, whatever the choppers do, and the
    // edge that turns steering on again carries their state. Edges of
    // rrl_sample are kept, because the loop's hold moves on them.
    always @(sequenced) begin
        if (!replay) begin
            phases = sequenced;
            if (edges >= 0 && edges < EDGES) begin
                edge_time[edges] = $realtime - start;
                edge_value[edges] = sequenced;
                edges = edges + 1;
            end
        end
    end

    function automatic bit steering_off(input logic [5:0] value);
        return value[3] !== 1'b1 && value[2] !== 1'b1;
    endfunction

    // The output steps only at the model's events, so its integral is exact
    // between them.
    real area = 0.0, last_value = 0.0;
    realtime last_time = 0, window_start = 0;
    always @(out64) begin
        area = area + last_value * ($realtime - last_time);
        last_value = out64;
        last_time = $realtime;
    end

    initial begin
        edges = -1;
        if ($value$plusargs("code64=%d", code)) trim64 = code;
        if ($value$plusargs("code8=%d", code)) trim8 = code;
        if (!$value$plusargs("seconds=%f", seconds)) seconds = 10.0;
        windows = $rtoi(seconds * 1e9 / (WINDOW_PERIODS * TCHOP) + 0.5);

        // RECORD
        @(posedge rst_n);
        repeat (32) @(posedge clk);
        start = $realtime;
        edges = 0;
        repeat (32) @(posedge clk);
        if ($realtime - start > TCHOP + 0.01 || $realtime - start < TCHOP - 0.01)
            $fatal(1, "model_noise: the recorded period lasts %f ns, not %f ns", $realtime - start, TCHOP);
        replay = 1;
        clock.stop = 1;
        if (edges == 0 || edges == EDGES)
            $fatal(1, "model_noise: %0d phase changes in one chop period", edges);
        kept = 0;
        last_edge = 0.0;
        for (e = 0; e < edges; e++) begin
            if (steering_off(edge_value[e]) && steering_off(edge_value[e == 0 ? edges - 1 : e - 1])
                && edge_value[e][0] === edge_value[e == 0 ? edges - 1 : e - 1][0])
                continue;
            kept_wait[kept] = edge_time[e] - last_edge;
            kept_value[kept] = edge_value[e];
            last_edge = edge_time[e];
            kept = kept + 1;
        end

        // REPLAY
        handle = $fopen("noise.txt", "w");
        $fdisplay(handle, "window out");
        area = 0.0;
        last_time = $realtime;
        window_start = $realtime;
        for (k = 0; k < windows; k++) begin
            repeat (WINDOW_PERIODS) begin
                start = $realtime;
                for (e = 0; e < kept; e++) begin
                    #(kept_wait[e]);
                    phases = kept_value[e];
                end
                #(TCHOP - ($realtime - start));
            end
            area = area + last_value * ($realtime - last_time);
            last_time = $realtime;
            $fdisplay(handle, "%0d %.12e", k, area / ($realtime - window_start));
            area = 0.0;
            window_start = $realtime;
        end
        $fclose(handle);
        handle = $fopen("settings.txt", "w");
        $fdisplay(handle, "window = %.11e", WINDOW_PERIODS * TCHOP * 1e-9);
        $fdisplay(handle, "phase_changes = %0d", edges);
        $fdisplay(handle, "replayed_changes = %0d", kept);
        $fclose(handle);
        $finish;
    end
endmodule
