Design review
=============

The plan was reviewed before design by reviewers who saw only the requirements and the plan, a second review of the plan added three cases, a review of the first cut added one more, and a review of the landed amplifier added seven, on the model and the datasheet (14 and 15) and on the bias start-up, the level shifters, the drawn core's clock tracks, the full-scale range and the drawn core's own row (16 to 20), and a review of the ripple-reduction plan added five (21 to 25). Each finding below has the failing case, its severity, what we did, and the run that covers it. "Now" means the run exists, in ``signoff run`` or in the make target named; "later" means it waits for a part listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The steering devices' own Vgs mismatch moves the folding node between phases, which is demodulated to 10 to 30 uV of offset.
     - serious
     - A fixed, always-on NMOS cascode (MCA, MCB) sits between each folding node and its steering and dump devices.
     - Now: offset row at every corner, offset_mc over 20 samples.
   * - 2
     - At gain 8 with 10 pF, the fb-node pole and a weak second pole leave 47 to 54 deg of margin.
     - serious
     - Cc is 8 pF a side with an 8 kOhm nulling resistor, the string is 128 kOhm and the gain-8 tap sees about 32 kOhm. The margin is 69 to 75 deg at the five corners.
     - Now: phase_margin row at every corner, and make crossings (record Crossings), which gives 69.2 deg at the crossing of slow MOS, 85 C and bcs passives and 69.0 to 75.5 deg at all six crossings.
   * - 3
     - The gain is the divider ratio times the tail-current ratio, and small tails spread it past the trim reach; the gain sum was 0.345%.
     - serious
     - Each tail is four 250 um2 units (1000 um2) in one mirror with the bias unit, and each main divider section is a 276 um2 unit. Open-loop gain at 0.01 Hz is 122 to 129 dB over the five corners.
     - Now: gain_error rows and the project row open_loop_gain at every corner, and make mc-trim (record Trim under mismatch): before trim the 20 samples spread from -0.20% to +0.32% at gain 64 and from -0.48% to +0.38% at gain 8, all within reach (codes 9 to 26), and with the codes held every result is within 0.11%. Ten of the 80 hold runs failed their operating point.
   * - 4
     - The fb chopper loads each tap like 1/(4 f C), which raises the gain at gain 8 by about 0.25% per pF.
     - serious
     - Kept in the gain budget. At code 16 the closed-loop gain is within 0.01% of nominal in both ranges at tt, so code 16 needs no shift yet.
     - Now: gain_error_g8 at every corner, and the trim bench at tt, which prints the chopped and the held-phase error at code 16. At tt they are +0.0099% and +0.0099% at gain 8 and +0.0072% and +0.0074% at gain 64, so the chopper's load moves the gain by far less than a code step in this design.
   * - 5
     - With small sinks and no flicker term, noise at slow_hot reaches 28 to 31 nV/rtHz.
     - serious
     - Sinks are four 26.17/8 um units (837 um2) a side, each pair device is two 200/0.6 um units. The first cut with 4 um sinks and 120/0.5 um pair units gave 29.6 nV/rtHz at slow_hot, now 24.2.
     - Now: noise row at every corner.
   * - 6
     - Sink Vdsat grows 1.6 times to slow_hot, and the sinks reach triode where the held-code rows are judged.
     - serious
     - Wide-swing replica bias tracks Vdsat (the replica folding node runs from 0.33 V at slow_cold to 0.45 V at fast_hot), and the second stage has PMOS inputs.
     - Now: the project row headroom (at least 100 mV) at every corner.
   * - 7
     - Every phase changes on both clock edges, and the kit has rising-edge flip-flops only.
     - minor
     - Each output is the AND of one flip-flop on clk and one on the inverted clock, which never change on the same edge, and reset gives phase A.
     - Now: the sequencer bench (no failure over 64 chop periods, including the dump window around every chop change), its reset test (no unknown output at 14 reset points, both clock edges among them) and the flow (hold slack 0.45 ns slow and 0.19 ns fast with the 5% derate). The planted logic fault steer_a_into_dump is caught.
   * - 8
     - One long whole-circuit transient per corner costs about 300 core-minutes.
     - minor
     - closed_loop runs each of its three amplifiers (gain 64, gain 8, start-up) in a deck of its own with its own sequencer, side by side, and the model bench runs its fit beside one chopped deck a range. The clock stays digital, the level shifters have single output inverters, and the chopped decks run at ngspice's analog trtol with a 200 ns largest step. Per-bench CPU times are in the README.
     - Now: the CI wall time in the README: 29 min (1738 s) on commit fea9f78 with the full-scale, level-shift and core-offset benches, 21 min (1251 s) on commit bc9a718 before them, after 34 min before the model, about 74 min with the model bench and its fault, and 86 min once the model's held runs started from a power-up.
   * - 9
     - Sink mismatch gives 2 to 3 mV of first-stage offset and 0.3 to 1 Vpp of chop ripple.
     - minor
     - No ripple-reduction loop in this design. The ripple stretch row is printed.
     - Now: the ripple stretch row over the mismatch run.
   * - 10
     - Both outputs at vdda turn the fb pair off, and a CMFB that can only double the top-source current holds that state.
     - serious
     - The CMFB pair is unbalanced 1:3, so at balance the sense side carries a quarter of the tail, and with both outputs at vdda it carries all of it. Each top source then reaches 40 uA against the 25 uA needed.
     - Now: the project row lockup_recovery, a transient that starts with both outputs at vdda, at every corner (10 to 20 us).
   * - 11
     - First-stage offset lowers the fb pair's gm as x squared in both phases, and its drift with temperature moves a trimmed gain by more than 0.3%.
     - minor
     - None needed. Held-phase DC gain of ten mismatch samples at tt, slow_cold and slow_hot moves by at most 0.026% from tt with the code held. The first-stage offset is at most 1.9 mV, below the 2 to 3 mV sigma assumed, because the sinks are 800 um2 (837 um2 since the ripple loop).
     - Now: make mc-trim on the chopped transient (record Trim under mismatch). With the codes from tt held, the worst gain error is +0.106% at gain 64 and +0.078% at gain 8, both at slow_cold. Ten of the 80 hold runs failed their operating point and have no figure.
   * - 12
     - The start-up run is too short to supply its own final value, and an output stuck at a wrong level counts as settled.
     - serious
     - closed_loop judges the start-up amplifier against the settled output of the gain-64 amplifier that started from its operating point, with the same 2 mV, at the same corner.
     - Now: startup row at every corner, and the measurement tests (a stuck output never settles).
   * - 13
     - A review of the first cut ran loop_gain at the crossing of slow MOS with bcs passives, 85 C and 3.0 V, and found 80 mV above Vdsat on the CMFB tail (at least 100). The beta-multiplier current rises with low rppd, so the tail's Vdsat and the sense devices' Vgs both grow, and the shared tail also carried the 0.35 V drop of the degeneration.
     - serious
     - The tail is split into a sense unit and three reference units at the sinks' density, with the 187 kOhm degeneration between the two source nodes, so no DC current flows in it at balance. The tails keep 0.48 V there, and the common-mode margin and lock-up recovery are unchanged.
     - Now: the headroom row at every corner, and make crossings (record Crossings) at the six crossings.
   * - 14
     - The model's gain-8 divider table is 0.5% off the even step at code 0, because each ratio is the difference of two DC points 2 mV apart at reltol 1e-3. The model's ripple is about 28 times smaller than the transistors', its chop-period offset is zero by construction, and nothing compares either.
     - serious
     - The divider sweep runs at reltol 1e-9 and vntol 1e-12, and the fit fails on a table whose steps stray by more than 1% from their median. The model's first-stage offset comes from the two held phases, and its chop-period offset and steering kicks from the chopped runs of each range. Model and transistors are compared held at codes 0, 16 and 31 of both ranges, and on two figures that the fit does not use: the settling after the step, and the ripple of mismatch samples 1 and 2 with the model's offset fitted to each sample's own held runs.
     - Now: the model bench at every corner (project row model_settle_g64 and the printed held-code differences), and the project row model_ripple_mc on the bench model_ripple.
   * - 15
     - The datasheet's View column is fixed text, also on the bias-alone bench, the flow's slack rows are placed at tt, the 0.1 to 10 Hz noise is not labelled as a model estimate from one seeded record, and there is no production trim procedure.
     - moderate
     - The view of each figure comes from its runs' netlist column and the cells of its bench, and the datasheet stops when either is missing. Slack rows name the Liberty corners, the noise row its seed and record, and the datasheet gives the trim procedure with its reach and the codes that the mismatch run needed.
     - Now: make datasheet, and the datasheet writer's tests, one of them on a schematic-only row.
   * - 16
     - In the running state the bias start-up leg stayed on at fast_cold: MS1 (4/1 um, gate on n1) sinks only about a fifth of the reference, less than the always-on pull-up MS3 sources at a fast part at -20 C on 3.6 V, so MS2 added current to vbp and the reference read 8.8 uA against about 7 uA. bias_startup could not see it, because its final value is the operating point of the same circuit.
     - serious
     - MS1 is 40/1 um and sinks up to twice the reference, about 11 times what MS3 sources at fast_cold. The leg now carries at most 2.4e-5% of the reference at the five corners, against 7.4% at fast_cold before. The reference at each corner beside the beta multiplier's law is in the design notes (Circuit).
     - Now: the project row bias_startup_leg (under 1%, read at the end of the transient after the supply ramp) at every corner. The planted fault bias_startup_sense is still caught.
   * - 17
     - At slow MOS, -20 C, 3.6 V and vddd 1.08 V closed_loop stopped at the same phase edge three chop periods apart. The shifters' thick-oxide input inverter switched late from a 1.08 V drive, each pull-down kicked back into a phase line, and the rise and fall delays differed by 2.1 to 2.5 ns against the 2 ns of driver skew in the offset budget.
     - serious
     - The shifter's input is two thin-oxide inverters on vddd, the latch has self-limiting pull-ups beside its keepers, and both outputs follow the latch's fast edge. The duty distortion at the steering gates is -0.15 to +0.28 ns at the five corners (CI run of commit fea9f78) and -0.32 to +0.60 ns at the six crossings (record Level shifter, before 5 fF went on two inner nodes), against -1.0 to -2.7 ns before.
     - Now: the project rows duty_distortion (five corners), duty_distortion_mc and phase_skew_mc (ten mismatch samples at tt) on the bench level_shift, and its record (Level shifter) at the crossings. closed_loop at the ss_cold_3v6 crossing now runs to its end (same record).
   * - 18
     - In the drawn core each clock track crossed a different set of signal trunks, so a clock coupled up to twice as much to one net of a pair as to the other (ca to inp 0.68 fF, to inn 0.35 fF), and the residual offset was positive in every run.
     - moderate
     - Every clock track spans both chopper groups, with grounded shields and walled signal lanes. Each clock's coupling to the two nets of every pair now differs by at most 0.004 fF. The positive residual came from the feedback divider's unequal taps, not from the tracks (design notes, Circuit).
     - Now: LVS, DRC and extraction of the core, and a paired comparison of the schematic and the extraction at tt with mismatch drawn by device name (design notes, Layout).
   * - 19
     - At gain 8 a full 1.0 V differential out puts about 125 mV across each weak-inversion pair, and the tail-ratio error grows with the signal: a chopped run at 120 mV in over four mismatch samples moved the gain by up to 0.44% from its small-signal value, which the trim can't remove.
     - serious
     - Measured held in both phases: at 1.0 V the mean of the phases strays by up to 0.78% over the 20 samples at tt, while gain 64 stays within 0.008%. Pairs in strong inversion held 0.015% but raised the noise to 36.3 nV/rtHz at slow_hot (design notes, Circuit), so the pin table states the range within which the gain holds 0.1%: 1.0 V differential each way at gain 64 and 0.3 V at gain 8.
     - Now: the project rows full_scale_g64 and full_scale_g8 at every corner, and full_scale_g64_mc and full_scale_g8_mc over 20 mismatch samples at tt, on the bench full_scale.
   * - 20
     - The drawn core's own row was on loop_gain, which holds five undrawn cells, so signoff could judge it only on the schematic, and fast_hot had no vddd in that configuration.
     - serious
     - The row is core_offset on a bench of input_stage alone: chopped on the sequencer's half-cycle grid with 3 ns edges, the swing drivers' rails from devices of the bias cell's own sizes, the outputs held at the second stage's gate level, the common mode servoed, the inputs and fb taps at vdda/2 behind the bridge's and the divider's resistance. The extraction reads -0.04 to -0.09 uV at the five corners, and -0.98 to +0.16 uV over four mismatch samples at tt.
     - Now: core_offset at every corner in violet_chop_core, on the extraction.
   * - 21
     - A correction that moves at every steering edge gives phases A and B of one period different corrections, so chop-period averages are biased while it settles, about 570 uV at the input in the first period of the worst sample.
     - serious
     - Gm3's input is a 1 pF hold sampled once a period by rrl_sample, inside the dump that ends the period. The correction is then constant over each period, but a period's average still carries the closed loop's time constant times the change of the ripple amplitude from the period before (about 0.07 of it at gain 64; design notes, Ripple-reduction loop). The chopped decks take their windows from one rrl_sample to the next after two or three samples, and the demodulator counts only the A-to-B edge, so the loop is first order and removes about 0.9 of the ripple at each sample at tt.
     - Now: offset and offset_mc from zero correction at the operating point (five periods, the last two averaged), and the gain rows at every corner. In a trial over six samples at tt the third period's average lay up to 6 uV off and the fourth and fifth within 2.7 uV. The gain at the worst mismatch sample was not run as its own closed_loop run.
   * - 22
     - The sense capacitors take a signal step for ripple, and the following averages are biased by 5.5, 1.5 and 0.4%.
     - serious
     - Phase A's edge is not counted, so a step whose output settles within phase A is not seen at all, and the gain decks put the bridge step at the start of a period. A step that lands in phase B is counted as ripple, and the periods after it carry the time-constant term of finding 21.
     - Now: the gain rows at every corner (the step at the start of a period), and a trial run at tt with the step moved to the start of phase B, whose next three period averages gave gains 4.5% high, 4.6% low and 0.24% high (design notes, Ripple-reduction loop).
   * - 23
     - The integrator has no DC path with rrl = 1, so from the operating point or the supply ramp it sits at a rail and Gm3 gives its whole reach.
     - serious
     - A reset switch across each integrator capacitor closes while rrl is 0 and while the bias's power-on signal is high; a leak of an NMOS and a PMOS in series gives the operating point its midpoint; Gm3's reach is clamped at its tail, Iref/4 (1.9 uA at tt, about twice the four-sigma offset current). rrl_sample resets high, so the hold follows the integrator while the sequencer is in reset.
     - Now: the startup row at every corner and the project row startup_ripple (ripple within 10% of its settled value in the last period that ends within 100 us of the ramp's end). startup_ripple is unmet and stands in signoff/pending: the loop takes the amplifier's own start-up for ripple in the first two periods.
   * - 24
     - Gm3's tail lands on the folding nodes and would move the folding-node pole and the Vds margins, and switching it off with rrl would step the CMFB.
     - serious
     - Gm3's tail stays on in both modes and only its input is nulled; the pair's tail is Iref/4 and two fixed Iref/8 sources make up Iref/4 into each folding node, and the sinks are 26.17/8 um so the folding branch keeps its current (within 0.2% at every corner).
     - Now: loop_gain with the loop on at every corner (phase margin, common-mode margin, headroom with rrl's sources), the bench loop_off (rrl low) at every corner, and the noise bench's figure with rrl low. Trial loop_gain runs with rrl low at slow_cold and fast_cold, beside the same decks with it high, moved the phase margin by 0.005 and 0.007 deg, the common-mode margin by 0.002 and 0.003 deg and the open-loop gain by under 0.001 dB, and left the smallest headroom (the sinks, 123 and 138 mV) unchanged.
   * - 25
     - The loop nulls at its integrator's own offset, a floor of about 2 Vos_int, and a chopped integrator would leave 76.8 kHz ripple uncorrected.
     - serious
     - The integrator is not chopped; its input pair is 20/4 um a side (0.5 mV sigma). The floor is set by the integrator's offset, the demodulator's charge and the leak.
     - Now: the locked ripple row over the 20 mismatch samples, whose draws include the integrator's devices, and ripple_nominal at every corner.

