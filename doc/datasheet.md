<!-- Written by tools/write_datasheet.py (make datasheet). Rerun it, do not edit. -->

# violet-chop datasheet

violet-chop is a chopper-stabilized instrumentation amplifier for resistive bridges on IHP SG13G2, with gains of 64 and 8, a 5-bit gain trim in each range and a residual input offset of at most 20 uV untrimmed. The analog part runs on sg13_hv devices from 3.0 to 3.6 V, and its chop sequencer is sg13g2_stdcell logic on 1.2 V. The first stage is a chopped differential-difference folded cascode whose output chopper steers current inside the cascode, and a Miller second stage with resistive common-mode sense drives the outputs.

Every figure below comes from the CI run of commit 2da68e8, unless it names the gain-8 offset run of make datasheet on commit 2da68e8. In those runs the input stage is its extracted layout and every other block is its schematic with estimated wire loads; signoff labels such a netlist as a schematic. Model figures come from the real-number model, and the sequencer's from its RTL.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdda, vssa | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.08 to 1.32 V | logic supply, low side of the level shifters |
| inp, inn | input | vdda/2 common mode, a few mV differential | bridge, up to 2 kOhm a side |
| outp, outn | output | vdda/2 common mode | at least 1.0 V differential each way at 3.0 V, 10 pF each |
| chop_a, chop_b | input | vddd logic | input and feedback chopper phases |
| steer_a, steer_b | input | vddd logic | output steering phases |
| dump | input | vddd logic | crossover: the cascode current goes to the supplies |
| range | input, static | vddd logic | 1 selects gain 64, 0 gain 8 |
| trim64_4 .. trim64_0 | input, static | vddd logic | gain trim at gain 64, about 0.05% a step, gain rises with the code |
| trim8_4 .. trim8_0 | input, static | vddd logic | gain trim at gain 8, the same steps |

The sequencer's inputs are clk (1.2288 MHz, a chop rate of 38.4 kHz) and rst_n.

## Characteristics

| Figure | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| transistors: the 2 mV bridge step through 2 kOhm, gain-64 range, chop-period averages, trim codes as committed; within 1% of 64 | 63.36 to 64.64 V/V | 64.0046 V/V | tt | transistors, input stage extracted | met |
| transistors: the same run at every corner, within 2% of 64 | 62.72 to 65.28 V/V | 64.0113 V/V | slow_hot | transistors, input stage extracted | met |
| transistors: residual input offset before trim, gain 64, averaged over whole chop periods | -20 to 20 uV | 1.55456 uV | fast_hot | transistors, input stage extracted | met |
| transistors: residual input offset before trim over the fixed-seed mismatch run, every sample | -20 to 20 uV | 3.21577 uV | tt sample 17 | transistors, input stage extracted | met |
| estimate from .noise of the unchopped amplifier near 38.4 kHz, gain 64, input-referred; ngspice has no periodic noise analysis | at most 30 nV/rtHz | 24.2144 nV/rtHz | slow_hot | transistors, input stage extracted | met |
| transistors: gain error at gain 64, trim codes picked at typical 27 C and held at every corner | -0.3 to 0.3 % | 0.0176875 % | slow_hot | transistors, input stage extracted | met |
| transistors: gain error at gain 8, trim codes picked at typical 27 C and held at every corner | -0.3 to 0.3 % | 0.0176709 % | slow_hot | transistors, input stage extracted | met |
| transistors: differential loop at gain 8, 10 pF on each output, chopper held in a phase; schematic, and the extracted core once drawn | at least 55 deg | 69.1872 deg | fast_cold | transistors, input stage extracted | met |
| transistors: common-mode feedback loop, same load | at least 45 deg | 65.7928 deg | fast_hot | transistors, input stage extracted | met |
| transistors: after a 10 us supply ramp, the chop-period average of the gain-64 output is within 1% of final | at most 150 us | 32.5212 us | tt | transistors, input stage extracted | met |
| transistors: the self-biased reference is within 2% of its final current after the supply ramp ends, for a fast and a slow ramp | at most 20 us | 0.15 us | slow_cold ramp=10u | transistors, input stage extracted | met |
| transistors: 3.3 V supply, averaged over whole chop periods of a transient | at most 500 uA | 217.368 uA | tt | transistors, input stage extracted | met |
| model against transistors: closed-loop gain at gain 64 | -0.1 to 0.1 % | -0.000485375 % | fast_cold | model against transistors | met |
| model against transistors: closed-loop gain at gain 8 | -0.1 to 0.1 % | -0.00048327 % | fast_cold | model against transistors | met |
| transistors: chop ripple at the output, gain 64, over the mismatch run | at most 100 mVpp | 309.838 mVpp | tt sample 11 | transistors, input stage extracted | unmet (stretch) |
| model: 0.1 to 10 Hz input-referred noise | at most 0.7 uVpp | 0.483823 uVpp | slow_hot | model | met (stretch) |
| phase order and non-overlap around the model | at most 0 | 0 | tt | RTL in Icarus | met |
| outputs after reset that are unknown | at most 0 | 0 | tt | RTL in Icarus | met |
| the sequencer routed by the kit's stock OpenROAD flow | at most 0 | 0 | tt | routed sequencer | met |
| setup slack slow | at least 0 ns | 243.163 ns | tt | routed sequencer | met |
| hold slack slow | at least 0 ns | 0.4392 ns | tt | routed sequencer | met |
| setup slack fast | at least 0 ns | 243.731 ns | tt | routed sequencer | met |
| hold slack fast | at least 0 ns | 0.1855 ns | tt | routed sequencer | met |
| transistors: from both outputs at vdda with the first-stage outputs low, the outputs return within 1% (differential) and 20 mV (common mode) of the operating point; gain 64, held in phase A | at most 150 us | 20.2115 us | slow_hot | transistors, input stage extracted | met |
| transistors: smallest Vds - Vdsat of the current sources and conducting cascodes, held in phase A | at least 100 mV | 113.65 mV | fast_hot | transistors, input stage extracted | met |
| transistors: differential open-loop gain at 0.01 Hz, the gain budget's floor | at least 94 dB | 122.492 dB | fast_cold | transistors, input stage extracted | met |
| transistors: chopped gain error at gain 64 at the picked code; the best code leaves half a 0.05% step, and the bound of one step allows for unequal steps | -0.05 to 0.05 % | 0.0072862 % | tt | transistors, input stage extracted | met |
| transistors: chopped gain error at gain 8 at the picked code; the best code leaves half a 0.05% step, and the bound of one step allows for unequal steps | -0.05 to 0.05 % | 0.0100654 % | tt | transistors, input stage extracted | met |
| sum over both ranges of the distance between the codes that the trim search picks and those committed in the fixture, which make trim writes | at most 0 | 0 | tt | transistors, input stage extracted | met |

The noise figure is an estimate: ngspice has no periodic noise analysis, so it is .noise of the amplifier held in phase A at 38.4 kHz.

## Residual offset in both ranges

Input-referred, averaged over two whole chop periods with the inputs balanced. Gain 64 is from the CI run of commit 2da68e8, gain 8 from the gain-8 offset run of make datasheet on commit 2da68e8. Over the 20 fixed-seed mismatch samples at tt the gain-64 offset lies between 0.854 and 3.22 uV.

| Range | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gain 64 (uV) | 1.52 | 0.964 | 1.33 | 1.43 | 1.55 |
| gain 8 (uV) | 6.2 | 4.12 | 5.52 | 5.84 | 6.37 |

## Stability and load

At gain 8, the range with the most loop gain, with each output loaded to ground. The largest load keeps a 55 deg margin, interpolated between the loads run (10, 22, 47, 100, 220, 470 pF and 1 nF).

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| phase margin at 10 pF (deg) | 72.5 | 74.7 | 74.7 | 69.2 | 69.7 |
| unity loop gain at 10 pF (kHz) | 691 | 585 | 535 | 1.03e+03 | 829 |
| common-mode phase margin (deg) | 68.9 | 71.3 | 70.6 | 68.5 | 65.8 |
| largest load for 55 deg (pF) | 30 | 34.8 | 35.4 | 23.5 | 24.9 |

## Trim

Each range has one trimmed tap, a 32-unit interpolating string across a short segment of the feedback divider, so that a code step moves the gain by about 0.05% and code 16 is nominal. The codes are picked once, at tt and 27 C: a DC sweep of the amplifier held in phase A gives the gain at every code, and chopped closed-loop runs at the proposed codes confirm the pick. The codes are then held at every corner.

| Figure | Gain 64 | Gain 8 |
|---|---|---|
| code picked | 16 | 16 |
| residual gain error at that code (%) | 0.00729 | 0.0101 |
| gain change per code (%) | 0.05 | 0.05 |

## Curves

![Closed-loop output at gain 64 around the 2 mV step](datasheet_step.png)

![Loop gain at gain 8](datasheet_loop_gain.png)

![Input noise spectrum held in phase A](datasheet_noise.png)

![The drawn input stage](input_stage_layout.png)

## Unmet, stretch and open figures

- transistors: chop ripple at the output, gain 64, over the mismatch run: 309.8 mVpp at tt sample 11, against at most 100 mVpp (stretch row).
