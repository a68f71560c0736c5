# violet-chop

violet-chop is a chopper-stabilized instrumentation amplifier for resistive bridges, such as the strain or pressure bridge of a wearable sensor patch, on IHP SG13G2. The bridge is excited from the analog supply, so it delivers a few millivolts at half-supply common mode behind about 2 kOhm. The amplifier has gains of 64 and 8, a 5-bit production trim in each range, and a residual input offset of at most 20 uV untrimmed. The analog part uses sg13_hv MOS, rppd resistors and MIM capacitors on a 3.0 to 3.6 V supply. The chop sequencer is SystemVerilog for sg13g2_stdcell on 1.2 V. The IP works from -20 to 85 C.

It is a differential-difference design. The bridge drives one PMOS pair and the feedback divider a second pair, and both sum into one folded cascode, so the bridge resistance carries no signal current and stays out of the gain. Both pairs' inputs are chopped by transmission gates. The output chopper is current steering inside the folded cascode, after Thomsen et al., "A DC Measurement IC with 130nVpp Noise in 10Hz", ISSCC 2000, Figure 20.1.3. Each folding node feeds a fixed cascode and then a steering device to each output and a dump device to the supply. The dump devices take the current while the input switches change state. The chop rate is 38.4 kHz from a 1.2288 MHz clock.

The first stage's offset, mostly sink mismatch, is a DC current at the folding nodes that the output chopper turns into a square wave at the outputs, up to a few hundred millivolts peak to peak at gain 64 in the worst mismatch samples. A ripple-reduction loop after Wu, Makinwa and Huijsing, "A Chopper Current-Feedback Instrumentation Amplifier With a 1 mHz 1/f Noise Corner and an AC-Coupled Ripple Reduction Loop", JSSC 2009, removes it. Two sense capacitors on the outputs feed the A-to-B edge of every chop period into an integrator, a hold takes the integrator once a period in the dump that ends it, and a clamped transconductor injects the held correction into the folding nodes, ahead of the output chopper. The correction is constant over each whole chop period. Phase A's edge, which spans two corrections, is not counted, so the loop is first order in whole periods, and a bridge step that settles within phase A is not seen at all.

| Fraction q of the ripple removed at one sample, gain 64 | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| nominal, first sample of the offset run | 0.97 | 0.98 | 1.00 | 0.99 | 1.05 |
| five mismatch samples at tt, first sample | 0.88 to 0.92 | | | | |

These are the ripple amplitudes (phase-A level less phase-B level at the ends of the phases) of the first two chop periods of offset runs before CI (trial runs through `signoff sim`, rrl schematic and input stage extracted), (a0 - a1) / a0. The nominal a0 is 6 to 10 mV, so a floor of about 0.2 mV makes those figures read high. At gain 8 the loop is about eight times slower. A chop-period average carries the closed loop's time constant times the change of the ripple from the period before, so the chopped benches average only after two or three samples (design notes, Ripple-reduction loop).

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
| rrl | xschem leaf, the ripple-reduction loop | xschem/rrl.sch |
| input_stage | xschem leaf, drawn in Magic by layout/input_stage.tcl | xschem/input_stage.sch, layout/input_stage.tcl |
| second_stage | xschem leaf | xschem/second_stage.sch |
| feedback_divider | xschem leaf, written by tools/gen_feedback_divider.py | xschem/feedback_divider.sch |
| level_shifter | xschem leaf | xschem/level_shifter.sch |
| swing_driver | xschem leaf | xschem/swing_driver.sch |
| switch_drivers | SPICE | spice/switch_drivers.spice |
| chop_amplifier, violet_chop | SPICE | spice/violet_chop.spice |
| chop_sequencer | SystemVerilog, placed and routed by the kit's stock OpenROAD flow | rtl/chop_sequencer.sv, flow/ |
| violet_chop_model | real-number SystemVerilog model of the whole amplifier | model/violet_chop_model.sv |

## Pins

| Pin | Direction | Level | Meaning |
|---|---|---|---|
| vdda, vssa | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.08 to 1.32 V | logic supply, low side of the level shifters |
| inp, inn | input | vdda/2, a few mV differential | bridge |
| outp, outn | output | vdda/2 common mode | at least 1.0 V differential each way at 3.0 V, 10 pF each; the gain holds within 0.1% of its small-signal value to 1.0 V at gain 64 and to 0.3 V at gain 8 |
| chop_a, chop_b | input | vddd | input chopper phases |
| steer_a, steer_b | input | vddd | steering phases (n1/p1 and n2/p2) |
| dump | input | vddd | crossover: cascode current to the supplies |
| range | input, static | vddd | 1 selects gain 64, 0 gain 8 |
| trim64_4 .. trim64_0, trim8_4 .. trim8_0 | input, static | vddd | gain trim of each range, about 0.05% a step, code 16 nominal, gain rises with the code |
| rrl_sample | input | vddd | the ripple loop's hold: high for one half-cycle in the dump that ends each chop period |
| rrl | input, static | vddd | 1 turns the ripple-reduction loop on (every bench), 0 resets its integrator and nulls its transconductor's input, with its tail current still on |

The sequencer's inputs are clk (1.2288 MHz) and rst_n. While rst_n is low it holds chop_a, steer_a and rrl_sample high, so the amplifier runs unchopped in phase A and the loop's hold follows its integrator. The output settles from the release of rst_n, not from the end of the supply ramp: the amplifier starts chopping at the release, and the ripple loop takes the output's slewing after it for ripple. The start-up figures below hold with rst_n released at the end of the supply ramp; the start-up deck releases it 1.19 us after.

| Output | High during half-cycles (64 a chop period) |
|---|---|
| chop_a | 1 to 31 |
| chop_b | 33 to 63 |
| steer_a | 2 to 30 |
| steer_b | 34 to 62 |
| dump | 31 to 33 and 63 to 1 |
| rrl_sample | 0 |

## Results

The figures below come from the CI run of commit af2ea62 (`bash .ci/run` on a clean clone with an empty HOME and shared/ copied beside it), read from its run folders' post.log and command.log files. Its spec part ended FAIL, 33 of 40 items (the faults were still running when this README was written): offset_mc and ripple lack mismatch sample 7, whose run stopped on 'timestep too small', trim_codes_committed fails because the trim search picked code 17 at gain 64, model_ripple_mc misses at sample 2, the model bench's held_codes deck failed its operating point at slow_cold and fast_cold (no model figures there), and startup_ripple misses at every corner; signoff/pending lists them with their causes. In every run input_stage is its extracted layout (Magic, wiring capacitance included), and the other blocks, rrl among them, are their schematics with the kit's models, estimated wire loads and both trim codes at 16. signoff labels such a mixed netlist "schematic". `make corners` and `make mc` repeat the same runs.

| Corner | Process | vdda | vddd | Temperature | Passives |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.2 V | 27 C | typical |
| slow_cold | ss | 3.0 V | 1.08 V | -20 C | wcs |
| slow_hot | ss | 3.0 V | 1.08 V | 85 C | wcs |
| fast_cold | ff | 3.6 V | 1.32 V | -20 C | bcs |
| fast_hot | ff | 3.6 V | 1.32 V | 85 C | bcs |

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Bench |
|---|---|---|---|---|---|---|---|
| Closed-loop gain, gain 64 (V/V); the window before the step is the third chop period after the release, which still carries the ripple loop's settling (design notes, Ripple-reduction loop); with the step after the fifth, as the decks now have it, the CI run of commit 1d742ae (input_stage extracted, other blocks schematic) read 63.983 to 64.019 (63.995 at tt) | 63.36 to 64.64 at tt, 62.72 to 65.28 | 63.967 | 63.995 | 64.008 | 63.955 | 63.955 | closed_loop |
| Gain error at gain 64, codes 16 (%); the same window, with the same settling; with the later step the CI run of commit 1d742ae (input_stage extracted, other blocks schematic) read -0.027 to +0.029 (-0.008 at tt) | -0.3 to 0.3 | -0.052 | -0.008 | +0.013 | -0.071 | -0.070 | closed_loop |
| Gain error at gain 8, codes 16 (%) | -0.3 to 0.3 | +0.004 | +0.010 | +0.018 | -0.004 | +0.003 | closed_loop |
| Start-up after a 10 us ramp, rst_n released 1.19 us after its end, gain 64, to 1% (us) | at most 150 | 71.6 | 78.1 | 71.6 | 97.6 | 97.6 | closed_loop |
| Supply current on vdda (uA) | at most 500 at tt | 226.5 | 176.9 | 228.0 | 234.8 | 297.7 | closed_loop |
| Residual input offset, gain 64 (uV) | -20 to 20 | +0.68 | +0.89 | +0.63 | +0.59 | +0.11 | offset |
| Residual input offset, 19 mismatch samples (uV) | -20 to 20 | -1.38 to +2.29 | | | | | offset |
| Chop ripple, gain 64, ripple loop on (mVpp) | at most 10 (project row) | 1.40 | 1.36 | 1.40 | 1.45 | 1.52 | offset |
| Chop ripple, 19 mismatch samples, loop on (mVpp), stretch | at most 100 | 1.09 to 3.80, 0 above | | | | | offset |
| Gain error at gain 64, ripple loop off (%) | -0.3 to 0.3 (project row) | +0.007 | +0.013 | +0.018 | -0.008 | +0.001 | loop_off |
| Chop ripple, gain 64, ripple loop off (mVpp) |  | 1.31 | 1.26 | 1.31 | 1.33 | 1.40 | loop_off |
| Start-up ripple, last period within 100 us of the ramp, against settled (%) | -10 to 10 (project row) | +216 | +260 | +71 | +344 | +218 | closed_loop |
| Input noise at 38.4 kHz, gain 64, estimate (nV/rtHz) | at most 30 | 20.2 | 19.4 | 24.6 | 16.7 | 21.3 | noise |
| The same with the bridge's 2 kOhm (nV/rtHz) |  | 21.0 | 20.1 | 25.4 | 17.6 | 22.2 | noise |
| The same without the bridge, ripple loop off (nV/rtHz) |  | 20.2 | 19.3 | 24.5 | 16.7 | 21.2 | noise |
| Phase margin, gain 8, 10 pF (deg) | at least 55 | 71.9 | 74.1 | 74.1 | 68.9 | 69.1 | loop_gain |
| Unity loop gain, gain 8 (kHz) |  | 689 | 583 | 534 | 909 | 826 | loop_gain |
| Common-mode phase margin (deg) | at least 45 | 68.6 | 71.1 | 70.3 | 66.6 | 65.5 | loop_gain |
| Open-loop gain at 0.01 Hz (dB) | at least 94 (project row) | 128.3 | 129.2 | 127.6 | 118.9 | 123.6 | loop_gain |
| Smallest Vds - Vdsat of sources and cascodes, amplifier and bias (mV) | at least 100 (project row) | 154 | 123 | 182 | 138 | 114 | loop_gain |
| Bias start-up after a 10 us / 1 ms ramp, to 2% (us) | at most 20 | 0.07 / 0 | 0.15 / 0 | 0.07 / 0 | 0.07 / 0 | 0 / 0 | bias_startup |
| Bias start-up leg in operation, share of the reference (%) | at most 1 (project row) | 1.6e-07 | 4.9e-10 | 3.8e-06 | 8.1e-09 | 2.4e-05 | bias_startup |
| Bias reference current / beta-multiplier law (uA) | | 7.49 / 7.47 | 5.83 / 5.79 | 7.61 / 8.06 | 7.69 / 7.12 | 9.89 / 9.87 | bias_startup |
| Recovery from both outputs at vdda (us) | at most 150 (project row) | 14.3 | 16.3 | 20.1 | 11.0 | 12.4 | lockup |
| Largest load per output for 55 deg at gain 8 (pF) |  | 29.4 | 34.2 | 34.8 | 23.9 | 24.4 | loop_gain |
| Duty distortion at the steering gates (ns) | -2 to 2 (project row) | +0.08 | +0.29 | -0.16 | +0.13 | -0.11 | level_shift |
| Duty distortion / phase B less phase A, 10 mismatch samples (ns) | -2 to 2 (project rows) | -0.08 to +0.16 / -0.07 to +0.05 | | | | | level_shift |
| Large-signal against small-signal gain, gain 64, to 1.0 V out (%) | -0.1 to 0.1 (project row) | +0.0018 | -0.0057 | +0.0045 | +0.0049 | -0.0028 | full_scale |
| The same at gain 8, to 0.3 V out (%) | -0.1 to 0.1 (project row) | +0.0023 | +0.0051 | +0.0016 | -0.0037 | -0.0025 | full_scale |
| The same, 20 mismatch samples, gain 64 / gain 8 (%) | -0.1 to 0.1 (project rows) | -0.0094 to +0.0115 / -0.0162 to +0.0435 | | | | | full_scale |
| Model against transistors, chopped gain at gain 64 (%) | -0.1 to 0.1 | +0.0602 | no figure | +0.0438 | no figure | +0.0684 | model |
| Model against transistors, chopped gain at gain 8 (%) | -0.1 to 0.1 | +0.0084 | no figure | +0.0041 | no figure | +0.0054 | model |
| Model against transistors, held gain at codes 0, 16 and 31, both ranges, largest (%) | | 0.00460 | no figure | 0.00831 | no figure | 0.00608 | model |
| Model against transistors, 0.1% settling after the step, gain 64 (us) | -2 to 2 (project row) | -0.00 | no figure | -0.01 | no figure | -0.01 | model |
| Model against transistors, ripple of mismatch samples 1 and 2, gain 64 (%) | -5 to 5 (project row) | -2.19, -9.47 | | | | | model_ripple |
| 0.1 to 10 Hz input noise, gain 64, model, seed 1, 10 s (uVpp), stretch | at most 0.7 | 0.45 | no figure | 0.55 | no figure | 0.48 | model |

The model rows compare the model, fitted at each corner, with the transistors at that corner: chopped closed loops at the committed codes, and the held amplifier at codes 0, 16 and 31. The ripple row fits the model's first-stage offset to each mismatch sample's own held runs, at tt. The logic rows have no corners:

| Figure | Limit | Value | Bench |
|---|---|---|---|
| Sequencer testbench failures over 64 chop periods | 0 | 0 | sequencer |
| Unknown outputs after reset at 14 points of the period | 0 | 0 | sequencer |
| Detailed-route violations of the routed sequencer | 0 | 0 | flow |
| Setup / hold slack at the slow corner (1.08 V, 125 C), 5% derate (ns) | at least 0 | 243.16 / 0.439 | flow |
| Setup / hold slack at the fast corner (1.32 V, -40 C), 5% derate (ns) | at least 0 | 243.73 / 0.186 | flow |

The mismatch samples of runs on different netlists are different draws. ngspice draws each device's mismatch in the order in which it expands the deck, so the layout's split fingers and dummies, or a level shifter with more devices, shift every draw after them, and sample N of one run can't be compared with sample N of another. The 20 samples above are therefore not those of earlier records (the ripple's largest sample was 310 mVpp there, on another draw). The design notes (Layout) compare the schematic and the extraction paired, with mismatch drawn by device name.

The drawn core's own configuration, violet_chop_core, with the f1 and f2 ports and the wider sinks, passed DRC, LVS, extraction, its layout fault and its one row, core_offset, in a `signoff run` of that configuration before CI (SIGNOFF PASS); the table gives that run's figures. core_offset is the residual offset of the extracted input stage alone: chopped on the sequencer's half-cycle grid with 3 ns edges at the swing drivers' rails, its first-stage outputs held at the second stage's gate level, its inputs and fb taps at vdda/2 behind 1 kOhm and the divider's resistance, and the outputs' differential current averaged over two whole chop periods and referred to the input by the bridge pair's transconductance (benches/core_offset.sp).

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Bench |
|---|---|---|---|---|---|---|---|
| Residual offset of the extracted input stage alone (uV) | -20 to 20 | -0.045 | -0.047 | -0.094 | -0.039 | -0.078 | core_offset |
| Its transconductance, held in phase A (uS) | | 324 | 370 | 271 | 381 | 278 | core_offset |

The whole loop's offset and phase margin with the core extracted are the offset, offset_mc and phase_margin rows above. The core alone reads a tenth of a microvolt, far less than the loop, because most of the loop's residual comes from the feedback divider, whose trimmed tap and fixed tap respond differently to the chop edges (design notes, Circuit).

### Trim

The trim bench searches both codes at tt. One DC sweep of the two amplifiers held in phase A gives the gain at every code. It proposes codes, a chopped closed-loop run from the operating point (the sequencer in d_cosim, chop-period averages before and after the 2 mV step) measures them, and the search stops when the proposal is the pair just run. The picks therefore rest on the chopped run. `make trim` runs the bench through `signoff sim` and writes the codes into benches/fixture.inc, where closed_loop holds them at every corner. The committed codes, 16 and 16, are those that `make trim` printed on commit 7ab5621 with input_stage extracted (residual +0.0073% and +0.0101%). The trim bench also runs in CI, and the figures below are from the CI run of commit fea9f78, which picked the same codes.

| Figure | Limit | tt | Bench |
|---|---|---|---|
| Codes picked, gain 64 / gain 8 | as committed (project row) | 16 / 16 | trim |
| Residual gain error at the picked codes, gain 64 / gain 8 (%) | -0.05 to 0.05 (project rows) | +0.0072 / +0.0093 | trim |
| Chopped gain error at code 16, gain 64 / gain 8 (%) | | +0.0072 / +0.0093 | trim |
| Held-phase gain error at code 16, gain 64 / gain 8 (%) | | +0.0074 / +0.0099 | trim |
| Gain change per code, mean of codes 0 to 31, gain 64 / gain 8 (%) | | 0.0500 / 0.0500 | trim |

`make mc-trim` trims each of the 20 fixed-seed mismatch samples at tt and holds its codes at the other four corners, outside CI. Its run, results and failures are in the record Trim under mismatch. That run predates the ripple-reduction loop, the chopped decks' present windows, the drawn core, the present solver options and phase-line loads, and the mended level shifter, bias start-up and clock tracks, so its figures are from an earlier circuit with the schematic input stage; the rerun stands in signoff/pending. In that run the codes ranged from 10 to 20 at gain 64 and from 9 to 26 at gain 8, so no sample needed code 0 or 31. Before trim, the held-phase error at code 16 spread from -0.20% to +0.32% at gain 64 and from -0.48% to +0.38% at gain 8. With the codes held, every result lies within 0.11%, and 10 of the 80 hold runs failed their operating point (six at slow_cold, three at fast_cold, one at fast_hot), so those have no figure.

| Worst gain error with the codes held, 20 samples (%) | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| gain 64 | -0.3 to 0.3 | +0.022 | +0.106 | +0.046 | -0.035 | -0.077 |
| gain 8 | -0.3 to 0.3 | -0.024 | +0.078 | +0.055 | -0.030 | +0.054 |

The noise figure is an estimate: ngspice has no periodic noise analysis, so it is .noise of the amplifier held in phase A, at 38.4 kHz, including flicker noise there. With the ripple-reduction loop on, the ripple of every mismatch sample lies near the loop's floor, which its integrator's offset, its demodulator's switch charge and its leak set; the rows and their figures are in the tables above and in the datasheet's section on the loop.

## The drawn core

The chopped input stage is drawn: `layout/input_stage.tcl`, a short Magic script on the kit's device generators, writes build/layout/input_stage.gds (`make layout`), which is never committed. Both PMOS pairs are built from unit devices interdigitated ABBA with dummies at each end, the tails and the folding sinks are unit arrays in common centroid, and the input and feedback choppers sit side by side above the pairs so that their wires carry the same load (103.6 to 103.7 fF on the four chopper outputs). Every chopper clock track (ca, ca_b, cb, cb_b) runs across both chopper groups between grounded shields, and the signal nets run in pairs in walled lanes beside the groups, so that each clock couples to both nets of every pair within 0.004 fF in the extraction (tools/clock_coupling.py). tools/named_mismatch.py gives a schematic and its extraction the same mismatch draws, seeded by device name, for paired comparisons outside CI (design notes, Layout). Rows run from the choppers at the top edge through the tails, the two pairs, the sinks and the n-side cascodes and switches to the top sources at the bottom edge. The core covers 22,926 um2 (0.0229 mm2), and its extraction holds 1.82 pF of wiring capacitance. The folding nodes f1 and f2 are ports, labelled on their Metal3 tracks, where the ripple loop injects its correction.

![The drawn input stage](doc/input_stage_layout.png)

doc/input_stage_layout.png is written by `make picture` (tools/plot_layout.py, KLayout's Python module) from the generated layout.

Two configurations sign the design off. signoff/violet_chop.toml, of kind models, judges the whole amplifier with input_stage as its extracted layout and every other block as its schematic. signoff/violet_chop_core.toml, of kind analog, runs DRC, LVS and extraction on input_stage, and its one row, core_offset, on a bench of input_stage alone (benches/core_offset.sp). The other leaf cells have no layout there, and the configuration says so. Its planted layout fault, pair_well_merged, draws the bridge pair's n-well up into the tails' n-well, a slip that ties the pair's body and common source to vdda and bypasses its tail; LVS catches it. `make core` runs that sign-off and then the offset and loop_gain benches of the whole amplifier at the five corners on the extracted core.

## The model

model/violet_chop_model.sv is a real-number model of the whole amplifier behind its pins: the sequencer's five phases, range and both trim codes in, the bridge's differential voltage in and the differential output out (Icarus 13, `-g2012`). Seen from the bridge input the amplifier is one integrator. The input chopper (chop_a, chop_b) flips the bridge and feedback signals, the output chopper (steer_a, steer_b) flips the first stage's current into the Miller capacitors, and dump drops it. The loop closes through the divider ratio of the selected range at its trim code and the gm ratio of the feedback pair to the bridge pair. The first-stage offset and the input noise (white plus flicker, seeded) enter between the two choppers, so chopping turns the offset into a settled square wave of ripple and moves the flicker noise up to the chop frequency. The offset that chopping leaves (the chop-period average) enters after the output chopper, and each steering edge kicks the output by a fitted step, which is most of the nominal ripple. At gain 64 the amplifier's higher poles raise its closed-loop bandwidth about 5% above that of one pole with the same crossing, so the model scales its pole and gain-bandwidth there by SPEED64 and keeps its DC gain. At gain 8 the closed loop is second order, and the model keeps the crossing. The model also carries the ripple-reduction loop as it is built: each chop period its integrator adds RRL_K times the output's A-to-B edge, the hold takes the integrator while rrl_sample is high, and the held value leaves Gm3's clamp as a current that subtracts I / GM1 from the first-stage offset, so one sample removes q = -2 x gain x RRL_K / GM1 of the ripple (RRL_K is negative) and a step in phase B disturbs the following periods as the transistors' loop does. RRL_K, the clamp, the leak and the switches' charge come from a block run of rrl alone at each corner (benches/model_rrl.sp), the hold's pedestal and droop from the chopped gain-64 run, and GM1 from a probe current in the held runs; `+rrl=0` takes the loop out. Between events the model steps its equation exactly. Every parameter defaults to the fit at tt, and a plusarg of its name overrides it.

The bench `model` (benches/run_model.py) fits the model at its corner to runs of the transistors:

| Run | Deck | Parameters |
|---|---|---|
| the divider alone, DC, every code of both ranges, its select lines driven directly, at reltol 1e-9 | benches/model_divider.sp | divider ratio at each code; a table whose steps stray by more than 1% from their median fails |
| the amplifier held in phase A at gain 64 and at gain 8, operating point, open-loop and closed-loop AC | benches/model_open_loop.sp | open-loop gain and its pole, gm ratio of each range, and the closed-loop bandwidth at gain 64 over the single pole's (SPEED64) |
| the amplifier held in phase A and in phase B at gain 64, without signal | benches/model_held.sp | first-stage offset, half the difference of the two outputs |
| .noise held in phase A at gain 64, 0.1 Hz to 1 MHz | benches/model_noise.sp | white density, flicker corner and slope |
| the chopped closed loop of each range at the committed codes, one deck a range, the period before the 2 mV step | benches/model_chopped.sp | chop-period offset and the steering kicks of each range |

The fit runs beside the two chopped decks (command_bench.side_by_side). Then the model runs in Icarus with the real sequencer and the 2 mV bridge step in both ranges (benches/model_bench.sv) and is compared with the transistors on:

- the chopped gain at the committed codes, from chop-period averages before and after the step (the locked rows model_gain_g64 and model_gain_g8);
- the gain held in phase A at codes 0, 16 and 31 of both ranges, against the trim bench's held sweep (benches/trim_held.sp), which reaches the divider table at both ends of each range;
- the time from the step to the last point outside 0.1% of it, with the ripple of the period before taken off (project row model_settle_g64, within one closed-loop time constant at gain 64). The fit does not use the step's settling.

The bench `model_ripple` (`run_model.py --ripple`) compares the gain-64 ripple of mismatch samples 1 and 2 at tt, with the model's first-stage offset fitted to that sample's own held runs and its other parameters the fit at tt (project row model_ripple_mc, within 5%, the share that the whole steering glitch of 1.53 mVpp would have been of sample 1's 42 mVpp when the row was written). The transistors' nominal ripple is that glitch, a kick of about 0.36 mV at the start of each dump. In the CI run of commit fea9f78 the model gave 1.26 mVpp against the transistors' 1.28 mVpp at gain 64 at tt, and 0.78 against 1.07 mVpp at gain 8, because the transistors ring after each kick and the model has no term for that.

A 10 s run of the model at gain 64 with seed 1 gives the 0.1 to 10 Hz noise, band-limited and referred to the input, a model estimate from one record. That run replays one recorded period of the sequencer's phases rather than clocking the sequencer, because the clock took most of Icarus's time, and skips the phase edges that leave the steering off. `make model-defaults` fits at tt and writes the fit into the model's defaults (tools/commit_model_fit.py).

Its planted circuit fault, trim64_bit2_inverted, swaps the true and complement outputs of the level shifter of gain-64 trim bit 2 in spice/switch_drivers.spice. The committed code 16 then selects tap 20, and gain 64 runs 0.2% high. The divider run drives the select lines itself, so the model's ratio table misses the slip, while the transistors' closed loop has it. In the CI run of commit fea9f78 model_gain_g64 read -0.1998% at tt, -0.1996% at slow_cold, -0.198% at slow_hot, -0.203% at fast_cold and -0.201% at fast_hot, so signoff counts the fault as caught. The gain-error row, with its bar of 0.3%, lets the slip through.

## The sequencer

rtl/chop_sequencer.sv derives the five phases and rrl_sample from the 1.2288 MHz clock on a grid of 64 half-cycles per chop period. Each output is the AND of a flop on the rising edge and a flop on the falling edge, so it is free of glitches.

The testbench benches/sequencer_tb.sv drives the model from the sequencer at gain 64 with 2 mV on the bridge and checks 64 chop periods after reset: every phase against the timing table on the half-cycle grid, that chop_a and chop_b never overlap, that dump is high for at least a half-cycle on both sides of every chop change, that steer_a and steer_b lie inside their chop phases and outside dump, the 32-cycle period, rrl_sample high in half-cycle 0 alone, once a period and inside dump, and the model's chop-period average within 1% of 64 times the input. benches/sequencer_reset_tb.sv asserts rst_n at 14 points of the period, mid-phase and around both clock edges, and counts every unknown output. benches/run_sequencer.py runs both in Icarus as the bench `sequencer`. Its planted logic fault, steer_a_into_dump, lets steer_a's falling-edge flop decode cycle 15 instead of 14, so steer_a runs into the dump window at the end of every phase A.

flow/ puts the sequencer through the kit's stock OpenROAD flow (flow/config.mk, flow/constraint.sdc) with the slow and fast Liberty corners, and flow/slack.tcl times the routed block in OpenSTA with one corner loaded at a time and a 5% derate. benches/run_flow.py runs both as the bench `flow`. The block has 40 cells (1029 um2 in synthesis) in a 100 by 100 um die, whose size the power grid's straps set.

![The routed sequencer](doc/chop_sequencer_layout.png)

## Set-up

Two commands, from a clone:

```
make typ     # the whole amplifier at typical in both ranges (closed_loop at tt, about 3.5 min)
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
| `make model` | the model bench at the five corners: fit, model against transistors, model noise | through `signoff run` |
| `make model-defaults` | fits the model at tt and writes the fit into its parameter defaults | no |
| `make logic` | the sequencer's testbench around the model and its reset test in Icarus | through `signoff run` |
| `make flow` | the sequencer through the stock OpenROAD flow, timed at the slow and fast corners | through `signoff run` |
| `make sequencer-picture` | writes doc/chop_sequencer_layout.png from the last `make flow` | no |
| `make datasheet` | runs the offset bench at gain 8 and with the ripple loop off, and writes doc/datasheet.md and its plots from the sign-off run that `make test` left in build/signoff (RUN names that run) | no |
| `make datasheet-restate` | until `make datasheet` runs on the circuit with the ripple loop: restates the committed doc/datasheet.md in place, with a sentence at its top that its figures are of the circuit before the loop, the writer's pins section, and the start-up row of the CI run of commit af2ea62 | no |

`bash .ci/run` is CI: it checks the tools, installs make, Python and patch from Debian where they are missing, builds everything from source (netlists from xschem, the Icarus image of the sequencer, the layout from Magic) and runs `make test`, which runs `signoff run` whole on signoff/violet_chop.toml and signoff/violet_chop_core.toml.

The project needs, as installed on the machine: the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with OSDI and d_cosim, xschem, Icarus Verilog 13, Magic with the kit's technology files, the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow) with Yosys, OpenROAD and OpenSTA, Python 3.11 and `signoff`, the sign-off command. `make picture` and `make sequencer-picture` also need KLayout's Python module, and `make datasheet` installs matplotlib 3.9.2 from the Python package index into build/venv. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. Until every part of the specification is built it ends SIGNOFF OPEN, with the open items listed in `signoff/pending`.

## Run times

The CI run of commit fea9f78 (`bash .ci/run` on a clean clone with an empty HOME, an otherwise idle machine with 8 cores) took 1738 s (29.0 min) of wall time, under the 30-minute aim. Netlists, layout and the 185 unit tests took under a minute, the spec of violet_chop 1272 s, its faults 420 s and the drawn core's configuration about a minute (DRC 20 s, LVS 7 s, extraction 6 s, core_offset at five corners 26 s, its layout fault 9 s). The CI run of commit bc9a718, before the full_scale, level_shift and core_offset benches and the shorter step of the start-up deck, took 1251 s.

Minutes of each bench in that run, written by tools/run_times.py from build/signoff/violet_chop and from the run folders of its faults. A command bench prints its own CPU time. For a deck bench the table gives the wall time of each run, which counts the time that the run waited for a shared core.

| Bench | What runs | Runs | Minutes, all runs | Longest run (min) | Time |
|---|---|---|---|---|---|
| closed_loop | three decks side by side, each one amplifier with its own sequencer: gain 64 and gain 8 from the operating point over 3.6 chop periods (94 us), start-up over the 10 us ramp and 160 us at a 25 ns largest step | 5 | 38.6 | 8.0 | CPU |
| offset | one amplifier from the operating point over 4.1 chop periods (107 us) | 25 | 43.0 | 3.8 | wall |
| noise | one operating point and two .noise sweeps | 5 | 2.7 | 0.6 | wall |
| loop_gain | the operating point alone, then the deck from its nodesets: one operating point and sixteen AC sweeps | 5 | 4.8 | 1.0 | CPU |
| full_scale | four DC sweeps side by side, both ranges held in each phase, each from its own operating point | 25 | 27.8 | 1.2 | CPU |
| bias_startup | the bias alone, two ramps and the default | 15 | 0.7 | 0.1 | wall |
| lockup | an operating point and 160 us held in phase A | 5 | 5.8 | 2.6 | wall |
| level_shift | the five phase paths into the bias and the input stage over one shortened chop period | 15 | 7.3 | 1.0 | wall |
| trim | a DC sweep of two amplifiers over every code, then one chopped run of two amplifiers over 94 us (one pair of codes at tt) | 1 | 4.1 | 4.1 | CPU |
| model | divider, held runs and .noise beside one chopped deck a range, then the model in Icarus and 10 s of model noise | 5 | 30.7 | 6.3 | CPU |
| model_ripple | held and chopped gain-64 runs of one mismatch sample, then the model | 2 | 3.3 | 1.7 | CPU |
| sequencer | the testbench and the reset test in Icarus | 1 | 0.1 | 0.1 | wall |
| flow | the stock OpenROAD flow on 2 threads and OpenSTA at both corners | 1 | 1.5 | 1.5 | CPU |
| faults: trim64_bit2_inverted | the model bench again at five corners | 5 | 34.6 | 10.0 | CPU |
| faults: bias_startup_sense | bias_startup again at five corners | 10 | 0.6 | 0.1 | wall |

`make typ` runs closed_loop at tt alone: 211 s of wall time and 6.0 min of CPU on an idle machine. Records outside CI, from earlier commits with slower deck settings: `make mc-trim` took 527 min of CPU (pick step 41 min and hold step 107 min of wall time on 4 cores), and `make crossings` about 45 min of wall time on 8 cores.

## Documents

- doc/design_review.rst: the reviews of the plan and of the landed amplifier, with the run that covers each finding.
- doc/design_notes.rst: each design failure met so far, with its cause and fix.
- doc/mc_trim.rst: the record of `make mc-trim`, written by tools/write_mc_trim_record.py. It predates the ripple-reduction loop (signoff/pending).
- doc/crossings.rst: the record of `make crossings`, written by tools/crossings_record.py. It predates the ripple-reduction loop and the mended level shifter, bias start-up and clock tracks (signoff/pending).
- doc/level_shift.rst: the level shifter's design and the record of its bench at the five corners and six crossings, with closed_loop at the crossing of slow MOS, -20 C and 3.6 V.
- doc/input_stage_layout.png: the drawn input stage, written by `make picture`.
- doc/chop_sequencer_layout.png: the routed sequencer, written by `make sequencer-picture`.
- doc/datasheet.md and its plots doc/datasheet_*.png: written by `make datasheet` (tools/write_datasheet.py) from the CI run of commit fea9f78, before the ripple-reduction loop, and restated by `make datasheet-restate` (signoff/pending).
