<!-- Written by tools/write_datasheet.py (make datasheet), then restated by tools/write_datasheet.py restate (make datasheet-restate). Rerun make datasheet, do not edit. -->

# violet-chop datasheet

violet-chop is a chopper-stabilized instrumentation amplifier for resistive bridges on IHP SG13G2, with gains of 64 and 8, a 5-bit gain trim in each range and a residual input offset of at most 20 uV untrimmed. The analog part runs on sg13_hv devices from 3.0 to 3.6 V, and its chop sequencer is sg13g2_stdcell logic on 1.2 V. The first stage is a chopped differential-difference folded cascode whose output chopper steers current inside the cascode, and a Miller second stage with resistive common-mode sense drives the outputs.

Every figure below comes from the CI run of commit fea9f78, unless it names the gain-8 offset run of make datasheet or a record. The View column and the caption of each curve give what that run simulated for the figure, as the run recorded it. signoff labels a netlist with some blocks extracted and the others schematic as a schematic, and the schematic blocks carry estimated wire loads.

The CI run of commit fea9f78 was of the circuit before the ripple-reduction loop, so the figures and curves below are of that circuit, except the start-up row, which names its run; the pins section and the README's Results give the circuit as it is.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdda, vssa | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.08 to 1.32 V | logic supply, low side of the level shifters |
| inp, inn | input | vdda/2 common mode, a few mV differential | bridge, up to 2 kOhm a side |
| outp, outn | output | vdda/2 common mode | at least 1.0 V differential each way at 3.0 V, 10 pF each; gain within 0.1% of its small-signal value to 1.0 V at gain 64 and 0.3 V at gain 8 |
| chop_a, chop_b | input | vddd logic | input and feedback chopper phases |
| steer_a, steer_b | input | vddd logic | output steering phases |
| dump | input | vddd logic | crossover: the cascode current goes to the supplies |
| rrl_sample | input | vddd logic | ripple loop hold, high for one half-cycle in the dump that ends each chop period |
| range | input, static | vddd logic | 1 selects gain 64, 0 gain 8 |
| rrl | input, static | vddd logic | 1 turns the ripple-reduction loop on (every bench), 0 resets its integrator and nulls its transconductor's input, tail current still on |
| trim64_4 .. trim64_0 | input, static | vddd logic | gain trim at gain 64, about 0.05% a step, gain rises with the code |
| trim8_4 .. trim8_0 | input, static | vddd logic | gain trim at gain 8, the same steps |

The sequencer's inputs are clk (1.2288 MHz, a chop rate of 38.4 kHz) and rst_n. While rst_n is low it holds chop_a, steer_a and rrl_sample high, so the amplifier runs unchopped in phase A and the ripple loop's hold follows its integrator. The output settles from the release of rst_n, not from the end of the supply ramp: the amplifier starts chopping at the release, and the ripple loop takes the output's slewing after it for ripple. The start-up figures hold with rst_n released at the end of the supply ramp; the start-up run releases it 1.19 us after.

## Characteristics

Typ is the figure at tt, 3.3 V and 27 C. Min and max span the corners and mismatch samples that the conditions name, and a row run at one point has only its typ. The logic rows give their one figure on the side that their limit bounds. The footnotes give each sign-off row's own wording.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | View |
|---|---|---|---|---|---|---|---|
| Closed-loop gain, gain 64[^1][^2] | 2 mV bridge step through 2 kOhm, committed trim codes, over 5 corners | 63.9948 | 64.0045 | 64.0115 | V/V | 63.36 to 64.64 at tt, 62.72 to 65.28 | transistors, input_stage extracted, other blocks schematic |
| Gain error, gain 64[^3] | trim codes picked at tt and held, over 5 corners | -0.008147 | 0.007001 | 0.01797 | % | -0.3 to 0.3 | transistors, input_stage extracted, other blocks schematic |
| Gain error, gain 8[^4] | trim codes picked at tt and held, over 5 corners | 0.001492 | 0.008572 | 0.01763 | % | -0.3 to 0.3 | transistors, input_stage extracted, other blocks schematic |
| Residual input offset, gain 64[^5][^6] | untrimmed, inputs balanced, over 5 corners and 20 mismatch samples at tt | -1.038 | -0.1061 | 1.171 | uV | -20 to 20 | transistors, input_stage extracted, other blocks schematic |
| Chop ripple at the output, gain 64[^7] | inputs balanced, over 20 mismatch samples at tt | 6.093 |  | 178.8 | mVpp | at most 100, stretch | transistors, input_stage extracted, other blocks schematic |
| Large-signal gain against small-signal, gain 64[^8][^9] | DC, held phases averaged, to 1.0 V differential out each way, over 5 corners and 20 mismatch samples at tt | -0.006707 | 0.0001573 | 0.006483 | % | -0.1 to 0.1 | transistors, input_stage extracted, other blocks schematic |
| Large-signal gain against small-signal, gain 8[^10][^11] | DC, held phases averaged, to 0.3 V differential out each way, over 5 corners and 20 mismatch samples at tt | -0.03921 | 0.001583 | 0.03914 | % | -0.1 to 0.1 | transistors, input_stage extracted, other blocks schematic |
| Input noise density, gain 64[^12] | estimate, .noise held in phase A at 38.4 kHz, over 5 corners | 16.48 | 19.92 | 24.21 | nV/rtHz | at most 30 | transistors, input_stage extracted, other blocks schematic |
| Input noise, 0.1 to 10 Hz, gain 64[^13] | peak to peak, model estimate from one 10 s record, seed 1, over 5 corners | 0.3369 | 0.4007 | 0.4838 | uVpp | at most 0.7, stretch | model alone |
| Supply current[^14] | vdda 3.3 V, whole chop periods, tt only |  | 217.4 |  | uA | at most 500 | transistors, input_stage extracted, other blocks schematic |
| Start-up time, gain 64[^15] | 10 us supply ramp, rst_n released 1.19 us after it, output to 1% of final, over 5 corners, CI run of commit af2ea62, with the ripple loop | 71.6 | 71.6 | 97.6 | us | at most 150 | transistors, input_stage extracted, other blocks schematic |
| Bias start-up time[^16] | reference current to 2% of final, after a 10 us supply ramp, over 5 corners | 0 | 0.07 | 0.15 | us | at most 20 | transistors, bias schematic alone |
| Bias start-up time[^16] | reference current to 2% of final, after a 1 ms supply ramp, over 5 corners | 0 | 0 | 0 | us | at most 20 | transistors, bias schematic alone |
| Bias start-up leg in operation[^17] | share of the reference, end of the run after a 10 us supply ramp, over 5 corners | 4.936e-10 | 1.617e-07 | 0.00002358 | % | at most 1 | transistors, bias schematic alone |
| Phase margin[^18] | gain 8, 10 pF on each output, over 5 corners | 69.49 | 72.52 | 74.72 | deg | at least 55 | transistors, input_stage extracted, other blocks schematic |
| Common-mode phase margin[^19] | gain 8, 10 pF on each output, over 5 corners | 65.81 | 68.92 | 71.35 | deg | at least 45 | transistors, input_stage extracted, other blocks schematic |
| Open-loop gain[^20] | differential, 0.01 Hz, over 5 corners | 119 | 128.4 | 129.3 | dB | at least 94 | transistors, input_stage extracted, other blocks schematic |
| Headroom of current sources and cascodes[^21] | smallest Vds - Vdsat, held in phase A, over 5 corners | 113.7 | 153.7 | 181.7 | mV | at least 100 | transistors, input_stage extracted, other blocks schematic |
| Recovery from both outputs at vdda[^22] | gain 64, to 1% and 20 mV, over 5 corners | 11.08 | 14.37 | 20.21 | us | at most 150 | transistors, input_stage extracted, other blocks schematic |
| Duty distortion at the steering gates[^23][^24] | rise less fall delay from the logic's edge, worst of both steering phases, over 5 corners and 10 mismatch samples at tt | -0.1536 | 0.07524 | 0.2848 | ns | -2 to 2 | transistors, input_stage extracted, other blocks schematic |
| Steering time, phase B less phase A[^25] | each phase with its own shifter and drivers, over 10 mismatch samples at tt | -0.07455 |  | 0.1084 | ns | -2 to 2 | transistors, input_stage extracted, other blocks schematic |
| Trim residual, gain 64[^26] | chopped, at the code picked, tt only |  | 0.007181 |  | % | -0.05 to 0.05 | transistors, input_stage extracted, other blocks schematic |
| Trim residual, gain 8[^27] | chopped, at the code picked, tt only |  | 0.009303 |  | % | -0.05 to 0.05 | transistors, input_stage extracted, other blocks schematic |
| Codes picked off the committed pair[^28] | sum over both ranges, tt only |  | 0 |  |  | at most 0 | transistors, input_stage extracted, other blocks schematic |
| Model against transistors, gain 64[^29] | chopped closed-loop gain, model fitted at each corner, over 5 corners | -0.00113 | 0.0001215 | 0.0001215 | % | -0.1 to 0.1 | model against transistors (input_stage extracted, other blocks schematic) |
| Model against transistors, gain 8[^30] | chopped closed-loop gain, model fitted at each corner, over 5 corners | -0.0001325 | 0.001213 | 0.001213 | % | -0.1 to 0.1 | model against transistors (input_stage extracted, other blocks schematic) |
| Model against transistors, settling[^31] | gain 64, 2 mV step to 0.1%, the ripple of the period before taken off, over 5 corners | 0.1289 | 0.1289 | 1.59 | us | -2 to 2 | model against transistors (input_stage extracted, other blocks schematic) |
| Model against transistors, ripple[^32] | gain 64, the model's offset from each mismatch sample's own held runs, over 2 mismatch samples at tt | -0.138 |  | 0.003864 | % | -5 to 5 | model against transistors (input_stage extracted, other blocks schematic) |
| Sequencer testbench failures[^33] | 64 chop periods around the model |  |  | 0 |  | at most 0 | RTL in Icarus |
| Unknown sequencer outputs after reset[^34] | reset at 14 points of the period |  |  | 0 |  | at most 0 | RTL in Icarus |
| Detailed-route violations[^35] | stock OpenROAD flow |  |  | 0 |  | at most 0 | routed sequencer |
| Setup slack[^36] | worst path, slow Liberty corner (1.08 V, 125 C), 5% derate | 243.2 |  |  | ns | at least 0 | routed sequencer |
| Hold slack[^37] | worst path, slow Liberty corner (1.08 V, 125 C), 5% derate | 0.4392 |  |  | ns | at least 0 | routed sequencer |
| Setup slack[^38] | worst path, fast Liberty corner (1.32 V, -40 C), 5% derate | 243.7 |  |  | ns | at least 0 | routed sequencer |
| Hold slack[^39] | worst path, fast Liberty corner (1.32 V, -40 C), 5% derate | 0.1855 |  |  | ns | at least 0 | routed sequencer |

[^1]: Row function_typ reads "transistors: the 2 mV bridge step through 2 kOhm, gain-64 range, chop-period averages, trim codes as committed; within 1% of 64".
[^2]: Row function reads "transistors: the same run at every corner, within 2% of 64".
[^3]: Row gain_error_g64 reads "transistors: gain error at gain 64, trim codes picked at typical 27 C and held at every corner".
[^4]: Row gain_error_g8 reads "transistors: gain error at gain 8, trim codes picked at typical 27 C and held at every corner".
[^5]: Row offset reads "transistors: residual input offset before trim, gain 64, averaged over whole chop periods".
[^6]: Row offset_mc reads "transistors: residual input offset before trim over the fixed-seed mismatch run, every sample".
[^7]: Row ripple reads "transistors: chop ripple at the output, gain 64, over the mismatch run".
[^8]: Row full_scale_g64 reads "transistors: largest deviation of the large-signal gain from the small-signal gain, DC sweep to 1.0 V differential out each way, gain 64, mean of phases A and B held".
[^9]: Row full_scale_g64_mc reads "transistors: the gain-64 deviation over the fixed-seed mismatch run, every sample".
[^10]: Row full_scale_g8 reads "transistors: the same at gain 8 to 0.3 V differential out each way, the range within which the mismatch run stays inside 0.1%".
[^11]: Row full_scale_g8_mc reads "transistors: the gain-8 deviation over the fixed-seed mismatch run, every sample; the pairs' tail mismatch sets it, and it grows with the signal".
[^12]: Row noise reads "estimate from .noise of the unchopped amplifier near 38.4 kHz, gain 64, input-referred; ngspice has no periodic noise analysis".
[^13]: Row lf_noise reads "model: 0.1 to 10 Hz input-referred noise".
[^14]: Row supply_current reads "transistors: 3.3 V supply, averaged over whole chop periods of a transient".
[^15]: Row startup reads "transistors: after a 10 us supply ramp, the chop-period average of the gain-64 output is within 1% of final".
[^16]: Row bias_startup reads "transistors: the self-biased reference is within 2% of its final current after the supply ramp ends, for a fast and a slow ramp".
[^17]: Row bias_startup_leg reads "transistors, bias alone: largest current of the start-up leg's pull-down over the last 10 us of the transient after the supply ramp, against the reference; a leg that stays on adds to the reference and an operating point of the same circuit can't show it".
[^18]: Row phase_margin reads "transistors: differential loop at gain 8, 10 pF on each output, chopper held in a phase; schematic, and the extracted core once drawn".
[^19]: Row cm_phase_margin reads "transistors: common-mode feedback loop, same load".
[^20]: Row open_loop_gain reads "transistors: differential open-loop gain at 0.01 Hz, the gain budget's floor".
[^21]: Row headroom reads "transistors: smallest Vds - Vdsat of the current sources and conducting cascodes, held in phase A".
[^22]: Row lockup_recovery reads "transistors: from both outputs at vdda with the first-stage outputs low, the outputs return within 1% (differential) and 20 mV (common mode) of the operating point; gain 64, held in phase A".
[^23]: Row duty_distortion reads "transistors: a steering phase through its kit buffer, level shifter and swing driver to the steering gates of the input stage, rising delay less falling delay from the logic's edge to the middle of the gate's swing, the worse of steer_a and steer_b at the NMOS and the PMOS gates".
[^24]: Row duty_distortion_mc reads "the same over the fixed-seed mismatch run at tt, every sample".
[^25]: Row phase_skew_mc reads "phase B's steering time less phase A's at the same gate, each phase with its own buffer, shifter and drivers, over the fixed-seed mismatch run at tt, every sample".
[^26]: Row trim_residual_g64 reads "transistors: chopped gain error at gain 64 at the picked code; the best code leaves half a 0.05% step, and the bound of one step allows for unequal steps".
[^27]: Row trim_residual_g8 reads "transistors: chopped gain error at gain 8 at the picked code; the best code leaves half a 0.05% step, and the bound of one step allows for unequal steps".
[^28]: Row trim_codes_committed reads "sum over both ranges of the distance between the codes that the trim search picks and those committed in the fixture, which make trim writes".
[^29]: Row model_gain_g64 reads "model against transistors: closed-loop gain at gain 64".
[^30]: Row model_gain_g8 reads "model against transistors: closed-loop gain at gain 8".
[^31]: Row model_settle_g64 reads "model against transistors: time from the 2 mV bridge step to the last point outside 0.1% of the step, gain 64, the ripple of the period before taken off; bound: one closed-loop time constant at gain 64 (1.75 us at tt), the shift that the transistors' higher poles can give a single-pole model".
[^32]: Row model_ripple_mc reads "model against transistors: chop ripple at gain 64, peak to peak over the chop period before the step, mismatch samples 1 and 2 at tt, the model's first-stage offset from each sample's own runs held in phase A and in phase B and its other parameters the fit at tt; bound: the model would miss at most the whole of the transistors' switching glitch, 1.53 mVpp at tt, which is 3.6% of the 42.1 mVpp of sample 1".
[^33]: Row sequencer_bench reads "phase order and non-overlap around the model".
[^34]: Row sequencer_reset reads "outputs after reset that are unknown".
[^35]: Row flow_violations reads "the sequencer routed by the kit's stock OpenROAD flow".
[^36]: Row setup_slack_slow reads "logic: the flow's slow corner, 5% derate".
[^37]: Row hold_slack_slow reads "logic: the flow's slow corner, 5% derate".
[^38]: Row setup_slack_fast reads "logic: the flow's fast corner, 5% derate".
[^39]: Row hold_slack_fast reads "logic: the flow's fast corner, 5% derate".

The noise density is an estimate: ngspice has no periodic noise analysis, so it is .noise of the amplifier held in phase A at 38.4 kHz.

## Residual offset in both ranges

Input-referred, averaged over two whole chop periods with the inputs balanced. Gain 64 is from the CI run of commit fea9f78, gain 8 from the gain-8 offset run of make datasheet. Over the 20 fixed-seed mismatch samples at tt the gain-64 offset lies between -1.04 and 1.17 uV.

| Range | tt | slow_cold | slow_hot | fast_cold | fast_hot | View |
|---|---|---|---|---|---|---|
| gain 64 (uV) | -0.106 | -0.175 | -0.582 | -0.0328 | -0.576 | transistors, input_stage extracted, other blocks schematic |
| gain 8 (uV) | 0.0505 | -0.192 | -1.65 | 0.282 | -1.72 | transistors, input_stage extracted, other blocks schematic |

## Stability and load

At gain 8, the range with the most loop gain, with each output loaded to ground. The largest load keeps a 55 deg margin, interpolated between the loads run (10, 22, 47, 100, 220, 470 pF and 1 nF). View of the loop_gain runs: transistors, input_stage extracted, other blocks schematic.

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| phase margin at 10 pF (deg) | 72.5 | 74.7 | 74.7 | 69.5 | 69.7 |
| unity loop gain at 10 pF (kHz) | 690.7 | 584.6 | 535.4 | 911.7 | 828.5 |
| common-mode phase margin (deg) | 68.9 | 71.3 | 70.6 | 66.9 | 65.8 |
| largest load for 55 deg (pF) | 30 | 34.8 | 35.4 | 24.4 | 24.9 |

## Trim

Each range has one trimmed tap, a 32-unit interpolating string across a short segment of the feedback divider, and code 16 is nominal. The trim bench picks the codes at tt and 27 C: a DC sweep of the amplifier held in phase A gives the gain at every code, and chopped closed-loop runs at the proposed codes confirm the pick. View of the trim run at tt: transistors, input_stage extracted, other blocks schematic.

| Figure | Gain 64 | Gain 8 |
|---|---|---|
| code picked | 16 | 16 |
| residual gain error at that code (%) | 0.00718 | 0.0093 |
| gain change per code (%) | 0.05 | 0.05 |

### Production trim

Each part is trimmed once, at 3.3 V and 27 C with the sequencer clocked, and its codes are then held over supply and temperature. The two ranges are trimmed one after the other, each starting from code 16.

1. Select the range, set its code to 16 and let the amplifier start up.
2. With the bridge input steady, average outp - outn over one whole chop period (26.04 us, 32 clock cycles) that ends at the step.
3. Step the bridge input by 2 mV. Wait one period and average outp - outn over the next whole chop period, which ends 2 periods after the step.
4. The gain is the change of the two averages over 2 mV, and its error is taken against the nominal 64 or 8.
5. A code step moves the gain by about 0.05% in both ranges, and the gain rises with the code. Move the code by the error over the step, rounded, down for a gain that reads high and up for one that reads low.
6. Measure again at the new code, and repeat from step 2 until step 5 leaves the code where it is. The trim bench's search ends the same way, within 5 chopped runs.

About code 16, codes 0 to 31 reach -0.80% to +0.75% in both ranges, so the trim covers about plus or minus 0.8% of gain error. A part whose error at code 16 lies outside that reach can't be trimmed. In the record Trim under mismatch, sections Gain 64 and Gain 8, the 20 fixed-seed mismatch samples at tt, simulated from the schematic, needed codes 10 to 20 at gain 64 and 9 to 26 at gain 8, so 9 to 26 in all, and none needed code 0 or 31.

## Curves

![Closed-loop output at gain 64 around the 2 mV step](datasheet_step.png)

The gain-64 run of closed_loop at tt. View: transistors, input_stage extracted, other blocks schematic. The shaded chop periods are the averages that give the gain.

![Loop gain at gain 8](datasheet_loop_gain.png)

The loop_gain run at tt. View: transistors, input_stage extracted, other blocks schematic.

![Input noise spectrum held in phase A](datasheet_noise.png)

The noise run at tt. View: transistors, input_stage extracted, other blocks schematic.

![The drawn input stage](input_stage_layout.png)

## Unmet, stretch and open figures

- Chop ripple at the output, gain 64 (ripple): 178.8 mVpp at tt sample 3, against at most 100 mVpp (stretch row).
