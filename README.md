# violet-chop

violet-chop is a chopper-stabilized instrumentation amplifier for resistive bridges, such as the strain or pressure bridge of a wearable sensor patch, on IHP SG13G2. The bridge is excited from the analog supply, so it delivers a few millivolts at half-supply common mode behind about 2 kOhm. The amplifier has gains of 64 and 8, a 5-bit production trim in each range, and a residual input offset of at most 20 uV untrimmed. The analog part uses sg13_hv MOS, rppd resistors and MIM capacitors on a 3.0 to 3.6 V supply. The chop sequencer is SystemVerilog for sg13g2_stdcell on 1.2 V. The IP works from -20 to 85 C.

It is a differential-difference design. The bridge drives one PMOS pair and the feedback divider a second pair, and both sum into one folded cascode, so the bridge resistance carries no signal current and stays out of the gain. Both pairs' inputs are chopped by transmission gates. The output chopper is current steering inside the folded cascode, after Thomsen et al., "A DC Measurement IC with 130nVpp Noise in 10Hz", ISSCC 2000, Figure 20.1.3. Each folding node feeds a fixed cascode and then a steering device to each output and a dump device to the supply. The dump devices take the current while the input switches change state. The chop rate is 38.4 kHz from a 1.2288 MHz clock.

```
 inp, inn --> input chopper --> bridge pair --+
                                              +--> folding sinks --> fixed cascodes --> n steering, dump --+
 fbp, fbn --> fb chopper -----> fb pair ------+                                                            |
                                                                                                       o1, o2 --> second stage --> outp, outn
                          top sources --> p steering, dump ------------------------------------------------+      (Miller)             |
                               ^                                                                                                      |
                               +---- CMFB <-- cm <-- feedback divider: range, trim, common-mode sense <------------------------------+
                                                          |
                                                          +--> fbp, fbn
 clk --> chop_sequencer --> level shifters, swing drivers --> chopper gates, steering and dump gates
 bias: beta multiplier, wide-swing levels, steering rails --> every block
```

## Blocks

| Block | View | File |
|---|---|---|
| bias | xschem leaf | xschem/bias.sch |
| input_stage | xschem leaf, drawn in Magic by layout/input_stage.tcl | xschem/input_stage.sch, layout/input_stage.tcl |
| second_stage | xschem leaf | xschem/second_stage.sch |
| feedback_divider | xschem leaf, written by tools/gen_feedback_divider.py | xschem/feedback_divider.sch |
| level_shifter | xschem leaf | xschem/level_shifter.sch |
| swing_driver | xschem leaf | xschem/swing_driver.sch |
| switch_drivers | SPICE | spice/switch_drivers.spice |
| chop_amplifier, violet_chop | SPICE | spice/violet_chop.spice |
| chop_sequencer | SystemVerilog | rtl/chop_sequencer.sv |
| violet_chop_model | real-number SystemVerilog model of the whole amplifier | model/violet_chop_model.sv |

## Pins

| Pin | Direction | Level | Meaning |
|---|---|---|---|
| vdda, vssa | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.08 to 1.32 V | logic supply, low side of the level shifters |
| inp, inn | input | vdda/2, a few mV differential | bridge |
| outp, outn | output | vdda/2 common mode | at least 1.0 V differential each way at 3.0 V, 10 pF each |
| chop_a, chop_b | input | vddd | input chopper phases |
| steer_a, steer_b | input | vddd | steering phases (n1/p1 and n2/p2) |
| dump | input | vddd | crossover: cascode current to the supplies |
| range | input, static | vddd | 1 selects gain 64, 0 gain 8 |
| trim64_4 .. trim64_0, trim8_4 .. trim8_0 | input, static | vddd | gain trim of each range, about 0.05% a step, code 16 nominal, gain rises with the code |

The sequencer's inputs are clk (1.2288 MHz) and rst_n. While rst_n is low it holds chop_a and steer_a high, so the amplifier runs unchopped in phase A.

## The drawn core

The chopped input stage is drawn: `layout/input_stage.tcl`, a short Magic script on the kit's device generators, writes build/layout/input_stage.gds (`make layout`), which is never committed. Both PMOS pairs are built from unit devices interdigitated ABBA with dummies at each end, the tails and the folding sinks are unit arrays in common centroid, and the input and feedback choppers sit side by side above the pairs so that their wires carry the same load (96.6 to 97.3 fF on the four chopper outputs). Rows run from the choppers at the top edge through the tails, the two pairs, the sinks and the n-side cascodes and switches to the top sources at the bottom edge. The core covers 22,723 um2 (0.0227 mm2), and its extraction holds 1.74 pF of wiring capacitance.

![The drawn input stage](doc/input_stage_layout.png)

doc/input_stage_layout.png is written by `make picture` (tools/plot_layout.py, KLayout's Python module) from the generated layout.

Two configurations sign the design off. signoff/violet_chop.toml, of kind models, judges the whole amplifier with input_stage as its extracted layout and every other block as its schematic. signoff/violet_chop_core.toml, of kind analog, runs DRC, LVS and extraction on input_stage and its phase-margin row on loop_gain with the extracted core; the other leaf cells have no layout there, and the configuration says so. Its planted layout fault, pair_well_merged, draws the bridge pair's n-well up into the tails' n-well, a slip that ties the pair's body and common source to vdda and bypasses its tail; LVS catches it. `make core` runs that sign-off and then the offset and loop_gain benches of the whole amplifier at the five corners on the extracted core.

## The model

model/violet_chop_model.sv is a real-number model of the whole amplifier behind its pins: the sequencer's five phases, range and both trim codes in, the bridge's differential voltage in and the differential output out (Icarus 13, `-g2012`). Its header gives its equations. Seen from the bridge input the amplifier is one integrator: the input chopper (chop_a, chop_b) flips the bridge and feedback signals, the output chopper (steer_a, steer_b) flips the first stage's current into the Miller capacitors, and dump drops it. The loop closes through the divider ratio of the selected range at its trim code and the gm ratio of the feedback pair to the bridge pair. The first-stage offset and the input noise, white plus flicker and seeded, enter between the two choppers: chopping turns the offset into a ripple and moves the flicker noise up to the chop frequency. Between events the model steps its equation exactly. Every parameter defaults to the fit at tt, and a plusarg of its name overrides it.

The bench `model` (benches/run_model.py) fits the model at its corner to four block runs of the transistors:

| Block run | Deck | Parameters |
|---|---|---|
| the divider alone, DC, every code of both ranges, its select lines driven directly | benches/model_divider.sp | divider ratio at each code |
| the amplifier held in phase A at gain 64 and at gain 8, operating point and open-loop AC, as loop_gain | benches/model_open_loop.sp | open-loop gain and its pole, gm ratio of each range, first-stage offset |
| .noise held in phase A at gain 64, 0.1 Hz to 1 MHz | benches/model_noise.sp | white density, flicker corner and slope |

Then the bench runs the model in Icarus with the real sequencer and a 2 mV bridge step in both ranges (benches/model_bench.sv), and the transistors' chopped closed loop of the trim bench (benches/trim_chopped.sp) at the committed codes. It compares the gains from chop-period averages before and after the step. A 10 s seeded run of the model at gain 64 gives the 0.1 to 10 Hz noise, band-limited and referred to the input. That run replays one recorded period of the sequencer's phases rather than clocking the sequencer, because the clock took most of Icarus's time. `make model` runs the bench at the five corners. `make model-defaults` fits at tt and writes the fit into the model's defaults (tools/commit_model_fit.py).

Its planted circuit fault, trim64_bit2_inverted, swaps the true and complement outputs of the level shifter of gain-64 trim bit 2 in spice/switch_drivers.spice. The committed code 16 then selects tap 20, and gain 64 runs 0.2% high. The divider run drives the select lines itself, so the model's ratio table misses the slip, while the transistors' closed loop has it: model_gain_g64 reads -0.200% at tt against its bar of 0.1%. The open-loop run sees the slip too, as a divider ratio in place 0.2% below the divider run's (beta64_insitu_pct in the bench's log). The gain-error row, with its bar of 0.3%, lets it through.

## Results

All figures are from the schematic, with the kit's models, estimated wire loads and both trim codes at 16. They come from the CI run, `bash .ci/run` on a clean clone, whose `signoff run` ended SIGNOFF OPEN and wrote them to build/signoff/violet_chop/spec/values.csv and the benches' post.log files. `make corners` and `make mc` repeat the same runs.

| Corner | Process | vdda | vddd | Temperature | Passives |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.2 V | 27 C | typical |
| slow_cold | ss | 3.0 V | 1.08 V | -20 C | wcs |
| slow_hot | ss | 3.0 V | 1.08 V | 85 C | wcs |
| fast_cold | ff | 3.6 V | 1.32 V | -20 C | bcs |
| fast_hot | ff | 3.6 V | 1.32 V | 85 C | bcs |

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Bench |
|---|---|---|---|---|---|---|---|
| Closed-loop gain, gain 64 (V/V) | 63.36 to 64.64 at tt, 62.72 to 65.28 | 64.002 | 64.006 | 64.009 | 63.994 | 63.999 | closed_loop |
| Gain error at gain 64, codes 16 (%) | -0.3 to 0.3 | +0.004 | +0.009 | +0.014 | -0.009 | -0.002 | closed_loop |
| Gain error at gain 8, codes 16 (%) | -0.3 to 0.3 | +0.007 | +0.011 | +0.014 | -0.001 | +0.004 | closed_loop |
| Start-up after a 10 us ramp, gain 64, to 1% (us) | at most 150 | 32.5 | 32.5 | 32.5 | 29.3 | 29.3 | closed_loop |
| Supply current on vdda (uA) | at most 500 at tt | 217.6 | 169.9 | 219.6 | 257.1 | 286.4 | closed_loop |
| Residual input offset, gain 64 (uV) | -20 to 20 | 2.09 | 1.45 | 1.84 | 2.03 | 2.19 | offset |
| Residual input offset, 20 mismatch samples (uV) | -20 to 20 | 0.89 to 3.16 | | | | | offset |
| Chop ripple, 20 mismatch samples (mVpp), stretch | at most 100 | 2.1 to 218.8, 5 above | | | | | offset |
| Input noise at 38.4 kHz, gain 64, estimate (nV/rtHz) | at most 30 | 19.9 | 19.1 | 24.2 | 15.9 | 21.0 | noise |
| The same with the bridge's 2 kOhm (nV/rtHz) | | 20.7 | 19.8 | 25.0 | 16.7 | 21.9 | noise |
| Phase margin, gain 8, 10 pF (deg) | at least 55 | 72.4 | 74.6 | 74.6 | 69.0 | 69.5 | loop_gain |
| Unity loop gain, gain 8 (kHz) | | 690 | 584 | 535 | 1024 | 828 | loop_gain |
| Common-mode phase margin (deg) | at least 45 | 68.8 | 71.2 | 70.4 | 68.4 | 65.7 | loop_gain |
| Open-loop gain at 0.01 Hz (dB) | at least 94 (project row) | 128.4 | 129.3 | 127.8 | 122.5 | 123.6 | loop_gain |
| Smallest Vds - Vdsat of sources and cascodes, amplifier and bias (mV) | at least 100 (project row) | 154 | 123 | 134 | 150 | 114 | loop_gain |
| Bias start-up after a 10 us / 1 ms ramp, to 2% (us) | at most 20 | 0.07 / 0 | 0.15 / 0 | 0.07 / 0 | 0 / 0 | 0 / 0 | bias_startup |
| Recovery from both outputs at vdda (us) | at most 150 (project row) | 14.3 | 16.4 | 19.9 | 10.3 | 12.4 | lockup |
| Model against transistors, chopped gain at gain 64 (%) | -0.1 to 0.1 | -0.0002 | -0.0004 | +0.0000 | -0.0005 | -0.0000 | model |
| Model against transistors, chopped gain at gain 8 (%) | -0.1 to 0.1 | -0.0003 | -0.0003 | -0.0000 | -0.0005 | -0.0003 | model |
| 0.1 to 10 Hz input noise, gain 64, model, 10 s (uVpp), stretch | at most 0.7 | 0.40 | 0.38 | 0.48 | 0.33 | 0.42 | model |
| The same as rms (nV) | | 69.4 | 66.2 | 83.9 | 57.3 | 73.3 | model |

### Trim

The trim bench searches both codes at tt. One DC sweep of the two amplifiers held in phase A gives the gain at every code. It proposes codes, a chopped closed-loop run from the operating point (the sequencer in d_cosim, chop-period averages before and after the 2 mV step) measures them, and the search stops when the proposal is the pair just run. The picks therefore rest on the chopped run. `make trim` runs the bench through `signoff sim` and writes the codes into benches/fixture.inc, where closed_loop holds them at every corner. The figures below are from `make trim` with input_stage extracted, the run that picked the committed codes; they are not part of CI.

| Figure | Limit | tt | Bench |
|---|---|---|---|
| Codes picked, gain 64 / gain 8 | as committed (project row) | 16 / 16 | trim |
| Residual gain error at the picked codes, gain 64 / gain 8 (%) | -0.05 to 0.05 (project rows) | +0.0072 / +0.0099 | trim |
| Chopped gain error at code 16, gain 64 / gain 8 (%) | | +0.0072 / +0.0099 | trim |
| Held-phase gain error at code 16, gain 64 / gain 8 (%) | | +0.0074 / +0.0099 | trim |
| Gain change per code, mean of codes 0 to 31, gain 64 / gain 8 (%) | | 0.0500 / 0.0500 | trim |

`make mc-trim` trims each of the 20 fixed-seed mismatch samples at tt and holds its codes at the other four corners, outside CI. Its run, results and failures are in the record Trim under mismatch. In that run the codes ranged from 10 to 20 at gain 64 and from 9 to 26 at gain 8, so no sample needed code 0 or 31. Before trim, the held-phase error at code 16 spread from -0.20% to +0.32% at gain 64 and from -0.48% to +0.38% at gain 8. With the codes held, every result lies within 0.11%, and 10 of the 80 hold runs failed their operating point (six at slow_cold, three at fast_cold, one at fast_hot), so those have no figure.

| Worst gain error with the codes held, 20 samples (%) | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| gain 64 | -0.3 to 0.3 | +0.022 | +0.106 | +0.046 | -0.035 | -0.077 |
| gain 8 | -0.3 to 0.3 | -0.024 | +0.078 | +0.055 | -0.030 | +0.054 |

The model rows come from `make model`, run outside CI on this tree; CI's `signoff run` repeats the same bench. At every corner the fit finds a flicker slope of 1.13 to 1.14 and a corner of 8.5 to 9.9 kHz. The sequencer rows and the flow rows have no bench yet and stand in `signoff/pending` with the parts they wait for.

The noise figure is an estimate: ngspice has no periodic noise analysis, so it is .noise of the amplifier held in phase A, at 38.4 kHz, including flicker noise there. The ripple stretch row is unmet: there is no ripple-reduction loop, and sink mismatch sets the first-stage offset that the chopper turns into ripple.

## Set-up

Two commands, from a clone:

```
make typ     # the whole amplifier at typical in both ranges (closed_loop at tt)
make test    # the project's tests, then signoff run on each configuration in signoff/
```

Other targets:

| Target | What it does | In CI |
|---|---|---|
| `make netlist` | netlists of the leaf cells from xschem and the Icarus image of the sequencer | yes, through `make test` |
| `make layout` | draws input_stage in Magic into build/layout/input_stage.gds | yes, through `make test` |
| `make picture` | writes doc/input_stage_layout.png from the layout with KLayout's Python module | no |
| `make corners` | every bench of the whole amplifier at the five corners, without mismatch | no |
| `make mc` | the fixed-seed mismatch run of the offset bench at tt | no |
| `make core` | `signoff run` on the drawn core, then offset and loop_gain of the whole amplifier at the five corners on the extracted core | no |
| `make trim` | picks both trim codes at tt and writes them into benches/fixture.inc | no |
| `make mc-trim` | trims each of the 20 mismatch samples at tt, holds its codes at the other four corners and writes doc/mc_trim.rst | no |
| `make crossings` | every bench at the six crossings of process, passives, supply and temperature, and writes doc/crossings.rst | no |
| `make model` | the model bench at the five corners: fit, model against transistors, model noise | no (`signoff run` in CI runs the same bench) |
| `make model-defaults` | the model bench at tt, then writes its fit into the model's defaults | no |

`bash .ci/run` is CI: it checks the tools, installs make, Python and patch from Debian where they are missing, builds everything from source (netlists from xschem, the Icarus image of the sequencer, the layout from Magic) and runs `make test`, which runs `signoff run` whole on signoff/violet_chop.toml and signoff/violet_chop_core.toml.

The project needs, as installed on the machine: the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with OSDI and d_cosim, xschem, Icarus Verilog 13, Magic with the kit's technology files, Python 3 and `signoff`, the sign-off command; `make picture` also needs KLayout's Python module. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. Until every part of the specification is built it ends SIGNOFF OPEN, with the open items listed in `signoff/pending`.

## Run times

CPU time of each bench at tt on one core of this machine, from `signoff sim` runs of that bench alone, and the wall time of CI:

| Bench | What runs | CPU at tt |
|---|---|---|
| closed_loop | three whole amplifiers side by side for 170 us of transient (`make typ`) | 11.0 min |
| offset | one whole amplifier, 107 us of transient, for each of 21 runs at tt | 2.2 min a run |
| noise | two operating points and .noise | 1.0 min |
| loop_gain | an operating point and four AC sweeps | 1.1 min |
| lockup | an operating point and 160 us held in phase A | 0.9 min |
| bias_startup | the bias alone, for both ramps | 10 s |
| trim | an operating point and a DC sweep of two amplifiers over every code, then one chopped run of two amplifiers over 94 us for each pair of codes tried; one pair at tt | 6.7 min |
| model | the divider's DC sweep, two held operating points with three AC sweeps each, .noise, the model's step run in Icarus, one chopped run of two amplifiers over 94 us, and 10 s of the model in Icarus; from `make model` on five cores, 8.3 to 13.2 min at the other corners | 9.0 min |
| make mc-trim | pick step: 20 trim benches at tt (41 min wall); hold step: 80 chopped runs at four corners (107 min wall), both on 4 cores | 527 min in all |
| CI, `bash .ci/run` | netlists, tests and `signoff run`, wall time on 8 cores | 20 min (1203 s) |

## Documents

- doc/design_review.rst: the review of the plan, with the run that covers each finding.
- doc/design_notes.rst: each design failure met so far, with its cause and fix.
- doc/mc_trim.rst: the record of `make mc-trim`, written by tools/write_mc_trim_record.py.
- doc/crossings.rst: the record of `make crossings`, written by tools/crossings_record.py.
- doc/input_stage_layout.png: the drawn input stage, written by `make picture`.
