[library]
cells = ["bias", "input_stage", "second_stage", "feedback_divider", "level_shifter", "swing_driver"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "input_stage"
layout = "build/layout/input_stage.gds"

[[bench]]
name = "closed_loop"
cell = ["bias", "input_stage", "second_stage", "feedback_divider", "level_shifter", "swing_driver", "sg13g2_buf_1"]
command = "python3 benches/run_closed_loop.py"

[[bench]]
name = "loop_gain"
cell = ["bias", "input_stage", "second_stage", "feedback_divider", "level_shifter", "swing_driver"]
command = "python3 benches/run_loop_gain.py"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"
post = "python3 benches/post/offset.py"

[[bench]]
name = "loop_off"
deck = "benches/loop_off.sp"
post = "python3 benches/post/loop_off.py"

[[bench]]
name = "bias_startup"
deck = "benches/bias_startup.sp"
post = "python3 benches/post/bias_startup.py"

[[bench]]
name = "trim"
cell = ["bias", "input_stage", "second_stage", "feedback_divider", "level_shifter", "swing_driver", "sg13g2_buf_1"]
command = "python3 benches/run_trim.py"

[[bench]]
name = "model"
cell = ["bias", "input_stage", "second_stage", "feedback_divider", "level_shifter", "swing_driver", "sg13g2_buf_1"]
command = "python3 benches/run_model.py"

[[bench]]
name = "flow"
command = "python3 benches/run_flow.py"
no_corners = "the stock flow times its own slow and fast Liberty corners, and the SPICE corners do not reach it"

[[bench]]
name = "sequencer"
command = "python3 benches/run_sequencer.py"
no_corners = "logic in Icarus: the RTL and the real-number model take no process, supply or temperature"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = -20

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 3.0
temp = 85

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 3.6
temp = -20

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 85

[[spec]]
name = "function_typ"
figure = "closed_loop.gain64"
min = 63.36
max = 64.64
unit = "V/V"
corners = ["tt"]
reason = "the make typ run: the whole amplifier at typical"
about = "transistors: the 2 mV bridge step through 2 kOhm, gain-64 range, chop-period averages, trim codes as committed; within 1% of 64"

[[spec]]
name = "function"
figure = "closed_loop.gain64"
min = 62.72
max = 65.28
unit = "V/V"
about = "transistors: the same run at every corner, within 2% of 64"

[[spec]]
name = "gain_error_g64"
figure = "closed_loop.gain64_error_pct"
min = -0.3
max = 0.3
unit = "%"
about = "transistors: gain error at gain 64, trim codes picked at typical 27 C and held at every corner"

[[spec]]
name = "offset"
figure = "offset.vos_uv"
min = -20
max = 20
unit = "uV"
about = "transistors: residual input offset before trim, gain 64, averaged over whole chop periods"

[[spec]]
name = "offset_mc"
figure = "offset.vos_uv"
min = -20
max = 20
unit = "uV"
samples = 3
about = "transistors: residual input offset before trim over the fixed-seed mismatch run, every sample"

[[spec]]
name = "ripple"
figure = "offset.ripple_mvpp"
max = 100
unit = "mVpp"
samples = 3
stretch = true
about = "transistors: chop ripple at the output, gain 64, over the mismatch run"

[[spec]]
name = "ripple_nominal"
figure = "offset.ripple_mvpp"
max = 10
unit = "mVpp"
about = "transistors: chop ripple at gain 64 with the ripple loop on"

[[spec]]
name = "startup_ripple"
figure = "closed_loop.startup_ripple_pct"
min = -10
max = 10
unit = "%"
about = "transistors: start-up ripple against that of the run's last period"

[[spec]]
name = "loop_off_gain_error"
figure = "loop_off.gain64_error_pct"
min = -0.3
max = 0.3
unit = "%"
about = "transistors: gain error at gain 64 with rrl low"

[[spec]]
name = "noise"
figure = "noise.en_nv"
max = 30
unit = "nV/rtHz"
about = "estimate from .noise of the unchopped amplifier near 38.4 kHz, gain 64, input-referred; ngspice has no periodic noise analysis"

[[spec]]
name = "supply_current"
figure = "closed_loop.idd_ua"
max = 500
unit = "uA"
corners = ["tt"]
reason = "the specification gives supply current at typical only"
about = "transistors: 3.3 V supply, averaged over whole chop periods of a transient"

[[spec]]
name = "bias_startup"
figure = "bias_startup.settle_us"
max = 20
unit = "us"
at = {ramp = ["10u", "1m"]}
about = "transistors: the self-biased reference is within 2% of its final current after the supply ramp ends, for a fast and a slow ramp"

[[spec]]
name = "phase_margin"
figure = "loop_gain.pm_deg"
min = 55
unit = "deg"
about = "transistors: differential loop at gain 8, 10 pF on each output, chopper held in a phase; schematic, and the extracted core once drawn"

[[spec]]
name = "model_gain_g64"
figure = "model.gain64_diff_pct"
min = -0.1
max = 0.1
unit = "%"
about = "model against transistors: closed-loop gain at gain 64"

[[spec]]
name = "model_gain_g8"
figure = "model.gain8_diff_pct"
min = -0.1
max = 0.1
unit = "%"
about = "model against transistors: closed-loop gain at gain 8"

[[spec]]
name = "lf_noise"
figure = "model.lf_noise_uvpp"
max = 0.7
unit = "uVpp"
stretch = true
about = "model: 0.1 to 10 Hz input-referred noise"

[[spec]]
name = "trim_residual_g64"
figure = "trim.residual64_pct"
min = -0.05
max = 0.05
unit = "%"
corners = ["tt"]
reason = "the codes are picked once, at typical 27 C, and then held"
about = "transistors: chopped gain error at gain 64 at the picked code; the best code leaves half a 0.05% step, and the bound of one step allows for unequal steps"

[[spec]]
name = "sequencer_bench"
figure = "sequencer.failures"
max = 0
corners = ["tt"]
reason = "logic: its self-checking bench runs once"
about = "phase order and non-overlap around the model"

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
reason = "logic: the stock flow runs once and times its own slow and fast corners"
about = "the sequencer routed by the kit's stock OpenROAD flow"

[[spec]]
name = "setup_slack_slow"
figure = "flow.setup_slow_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "logic: the flow's slow corner, 5% derate"

[[spec]]
name = "hold_slack_fast"
figure = "flow.hold_fast_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "logic: the flow's fast corner, 5% derate"
