Design notes
============

Each failure we met while building the amplifier, with its cause and the fix.

Netlisting
----------

- xschem returned 10 on the input and second stages while writing a netlist. Our symbols gave their supply pins the direction ``io``, which xschem does not know. They are ``inout`` now, and the Makefile fails on any non-zero exit.
- The leaf netlists had their ``.subckt`` and ``.ends`` lines commented out, so the SPICE levels above could not include them. ``xschem/xschemrc`` sets ``top_is_subckt``.

Simulation
----------

- The whole-circuit operating point failed through gmin and source stepping. The unselected branches of the trim trees leave nodes between two off switches with nothing but leakage to set them. ``rshunt=1e12`` fixes it; a teraohm to ground costs the first-stage outputs less than 2 pA.
- With two amplifiers in one deck the operating point failed again. ``itl1=1000 itl6=1000 gminfactor=3`` converges at every corner.
- A second transient after ``reset`` saw no events from the sequencer, and a second d_cosim instance in one run refused to start: Icarus can't restart its simulation. closed_loop therefore runs its three amplifiers side by side under one sequencer.
- The analog clock's edges made four times the timepoints of the phase edges, because each edge is a breakpoint and only one edge in eight changes a phase. The clock reaching the sequencer model is now digital (d_osc); the phases still reach the amplifier through kit buffers with real edges. The level shifters lost their second output inverters (14 to 10 devices). The gain-64 run alone took 12 min of CPU at first; the three-amplifier deck now takes 11 min at tt.
- ngspice's ``meas`` windows end on the next timepoint, up to 100 ns late, and ``$&`` prints six digits, so a run stopped 0.3 ns short of its last window. The figures now come from Python over tables that ngspice writes, with interpolated window edges, and each run stops 1 us after its last window.
- The first CI run lost closed_loop at fast_cold: at 62.46 us a step of up to 100 ns that ended on a clock edge was rejected after the sequencer had already run to that edge, Icarus reported a time reversal, and the transient stopped on 'timestep too small' at the phase buffers. Icarus can't step back, so any rejected step across a sequencer event is a hazard. The transient decks now limit the step to 50 ns; the failing run then passed, for 3% more CPU time. Breakpoints 1 ns before every clock edge also fixed it, for 45% more.
- In ngspice's control language ``>`` in a ``let`` is an output redirect. The decks use ``gt`` and ``lt``.
- The bias start-up bench took its final current from an operating point at time zero of the supply ramp, where the supply is 0 V, and got -1.76 mA. The supply source now has a DC value for the operating point.
- At the crossing of slow MOS at -20 C and 3.6 V the noise bench's operating point failed through gmin stepping, source stepping and the transient operating point, with every node at nan. It held two amplifiers, one with a noiseless bridge and one with the 2 kOhm. It now holds one, and the bridge resistors are made noisy with ``alter`` between the two analyses, which share one operating point.
- With the core extracted the same failure came back at slow MOS, bcs passives and -20 C, and ``optran`` from zero failed too. The ``gminfactor=3 itl6=1000`` options of the first cut were the cause there. With ngspice's own gmin and source stepping and ``itl1=1000`` every operating point of noise, loop_gain, lockup and offset converged at the five corners and the six crossings.
- The lock-up bench then gave 160 us at slow_cold, the whole run. Its reference is the operating point, and at reltol=1e-3 the differential output landed 4 mV (3%) from the settled 128 mV, outside the 1% band. The operating point is now solved at reltol=1e-6 and the transient at 1e-3.
- closed_loop then failed at two crossings of slow MOS at -20 C. With KLU, at bcs passives and 3.0 V, the operating point met a singular matrix at a node of the start-up amplifier, whose supplies are still at 0 V there, and failed through every stepping method. The deck now uses ngspice's own sparse solver, which solves the operating point at the five corners and at both crossings, for about twice the CPU time. The start-up amplifier's phases are also scaled to its ramping logic supply, as its sequencer's gates would be.
- At both crossings (bcs passives at 3.0 V, and wcs passives at 3.6 V) the start-up run still stops on 'timestep too small' in a phase buffer of the start-up amplifier, 6.0 to 6.5 us into the supply ramp, where the logic supply passes 0.65 V. In a 16 us trial at the first crossing, reltol=1e-4 carried the run past that point, at a CPU cost that CI can't carry at every corner. At that moment the bias is starting up, the level shifters' latches resolve, and they pull through their input gates on the buffers' outputs, which the buffers hold only weakly at 0.65 V in the slow cold corner and which had no wire capacitance in the deck. The phase lines now carry their wire loads, 10 fF each for about 100 um of route from the logic to the level shifters, in all decks that use the phase buffers. The whole closed_loop deck then ran to its end at both crossings: gain 64.002 and 64.006, settling 29.3 and 32.5 us (trial runs of the crossing decks, outside signoff; the record Crossings has the figures of make crossings).
- In make crossings the closed_loop runs at four crossings passed signoff's 30-minute limit while other runs shared the machine (24 min at fast_cold in CI with every core busy). The bench may now run 60 min, and make crossings runs closed_loop beside the short benches with its own log. In the rerun three of them passed, but ss_cold_3v6 stopped on a time reversal of Icarus in d_cosim at 36.4 us, the hazard of a rejected step across a sequencer event that the 50 ns step limit only makes rare. It is not mended, and the crossing stays in signoff/pending.
- Two more attempts at the ss_cold_3v6 crossing, each a closed_loop run through ``signoff sim benches/crossings.toml`` on a trial copy, after the 50 ns step limit above. First, d_cosim's output delay at 60 ns, longer than the largest step, so that d_cosim never cuts a step back to hand over an output: the run stopped at 6.41 us on 'timestep too small' in the start-up amplifier's chop_a buffer, the weak point of the ramping logic supply described above, which the later phase edge now met. Second, breakpoints on every clock edge and 1 ns before it, from a triangle source: the reversal came at the same instant as before, 36.4176 to 36.4118 us, and the run then stopped on 'timestep too small' at steer_b_raw at 36.4187 us, just after the phase edge that follows that clock edge by d_cosim's 1 ns delay. The saved timepoints jump from 5.9 ns before the clock edge to 1 ns after it, with none on the two breakpoints between, which suggests that the step that failed is the one across the phase edge and that the reversal is a trace of that failure rather than its cause. A run with the same source but its breakpoints moved past the end stopped at the same point, although the record's run, without that source, went on past 36.4 us. Neither change is kept. The crossing stays open: the phase-line drive at slow MOS, -20 C and 3.6 V does not converge at that edge with these models and options.
- The cause was the level shifter (see Circuit). With the old cell, closed_loop at ss_cold_3v6 stopped on 'timestep too small' at 6.418 us on chop_a's buffer, and with the mended cell the same run went to its end in one attempt (record Level shifter). Its figures are in that record.
- On the merged circuit (the mended shifter with 5 fF on x1 and x2, the bias start-up leg mended, the symmetric clock tracks) the start-up deck at ss_cold_3v6 stopped again on 'timestep too small' at 4.86 us, at chop_a's kit buffer on the ramping logic supply. With a largest step of 25 ns, or with trtol 1, it ran to its end. The deck's largest step is now 25 ns, and closed_loop at slow_cold gave the same gains and start-up time with it.
- The offset run at fast_cold with the mended shifter stopped on 'timestep too small' at a phase line (14.4 us, node inp in one run and chop_a or chop_b in runs with other variants). The old shifter ran there, and neither the old layout nor the old bias mended it, nor a longer thin-oxide inverter, nor a 100 ns largest step, nor the deck without KLU. The nodes x1 and x2 between each latch pull-up and its diode float once the diode cuts off, with 1 fF on them. With 5 fF there the run went through (-0.03 uV), and the duty distortion moved by under 0.04 ns.
- The full_scale sweep at reltol 1e-3 drifted by 5.5 uV at 1 V out at tt, because each point starts from its neighbour and Newton stops early the same way every time. The sweep runs at reltol 1e-6 and vntol 1e-9. At slow_cold, sample 7, one half of a held phase then ended at 0.978 V, short of full scale, because that phase's gain at gain 8 is several per cent low. The sweep now runs 10% past full scale at the nominal gain, and each phase is judged before their mean, so that a phase stuck at a rail is named as such.
- The first core_offset run stopped in its post script: the held stage's transconductance read -324 uS, because the deck took the current out of o1 less that out of o2, which falls as the input rises. The deck now takes o2's less o1's, and the post script still refuses a transconductance that is not positive, so a swapped sign can't pass as an offset of the other sign.
- The level_shift bench's first run started with the input pairs' gates at 0.16 V, because both chopper phases were off at its operating point. The bench now starts at the step of its shortened period where chop_b is on.
- The crossings record counted a bench whose summary signoff shortens ("and 10 more") as a failed run. The level_shift bench prints exactly 30 figures, and the per-gate skews are left out of its output.
- The noise bench's new spectrum sweep stopped on 'no such vector inoise_spectrum'. A .noise sweep leaves its integrated noise as the current plot and its densities in the plot before it, while a single-point analysis makes only the density plot. The deck selects the density plot (noise2) before it writes the spectrum.
- The datasheet's run of the offset bench at gain 8 failed its operating point at slow_cold, through gmin and source stepping and the transient operating point, with KLU reporting a singular matrix at the first unit of the gain-8 trim interpolator. The gain-64 runs of the same deck converge at every corner and mismatch sample. The datasheet of that run prints no gain-8 offset at slow_cold; the next items mend it.
- In CI the planted trim-bit fault moved model_gain_g64 by -0.20% at four corners, but at slow_cold the faulted circuit's held gain-8 operating point in the model bench failed through gmin and source stepping and the transient operating point. signoff then sees an error, not a miss, and does not count the fault as caught. Operating points at slow_cold fail in several decks (this one, the gain-8 offset run, the trim hold runs), and the cause is not found yet, so the fault stands in signoff/pending.
- The cause of both, on trial decks at slow_cold outside signoff: Newton from a deck's own nodesets fails (in the model's held decks it fails at tt too, where gmin stepping used to rescue it), gmin and source stepping then fail after up to 10 min, and ngspice's own transient operating point, which follows them without ramping the supplies, stops on 'timestep too small' with every node at nan, so the failure names no block. A power-up converges: the supplies ramp over 10 us in a 40 us transient (``optran 1 0 0 10n 40u 10u``), and its end is the operating point. The faulted gain-8 held deck took 45 s that way and landed within 0.5 nV at the output of the point that KLU's gmin stepping gave. The offset and chopped trim decks now take that power-up wherever Newton fails; the gain-8 offset at slow_cold then read 4.12 uV, and 4.12 uV without KLU by gmin stepping. After a ramped operating point, though, an AC sweep found no gain at all (closed-loop gain 2.5e-20), so the model's held decks (open-loop AC and .noise) take the power-up in a first run of their circuit alone and start their own deck from nodesets for every node (390 in the gain-8 deck). Newton then converges at once: 7 s for that deck. The model bench at slow_cold then gave the same held gain-64 closed-loop gain as the CI run of 631cadc (64.008611), and model_gain_g64 -0.00018%, model_gain_g8 -0.00016% and lf_noise 0.38 uVpp; at tt it gave the figures of before (-0.00016%, -0.00026%, 0.40 uVpp). With the fault planted, model_gain_g64 read -0.1995% at slow_cold, a miss, so the fault is caught there too (trial runs through ``signoff sim`` on a patched copy; CI has the five corners). The trim bench's held deck, which only the mismatch hold runs reach at slow_cold, is unchanged.
- A model run from a folder whose path held capitals lost its sequencer. ngspice lowercases the deck's text, the image's path in d_cosim's sim_args with it, so Icarus found no file, d_cosim warned of mismatched port counts and the run check stopped the bench. The benches' own decks now reach the image through a link with a lowercase name in the bench's folder, as signoff does for the decks that it runs.
- CI took 64 to 97 min against its 30-minute aim. The run folders showed where: closed_loop about 1000 s at each corner, the model bench about 600 s, each of the 25 offset runs 160 to 200 s and loop_gain 160 to 210 s, and the trim-bit fault ran the model bench again at five corners, two at a time. Trial decks with ``rusage all`` gave three causes:

  - ``optran 1 0 0`` does not mean "Newton first, then the power-up". Its first flag turns the plain Newton iteration on and the next two turn gmin and source stepping off, and in trial decks plain Newton failed on the floating interpolator node at tt and at slow_cold. So every offset and chopped trim run spent its first 10,000 iterations (about 60 s) in the 40 us power-up. The decks now use ``optran 0 1 1``: gmin stepping, then source stepping, and the power-up only where both fail. At tt the operating point takes about 2,000 iterations. At slow_cold the gain-8 deck still falls through to the power-up, after about 90 s of stepping.
  - ngspice cuts trtol to 1 for every deck that holds XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices"), which nearly doubles the timepoints of a chopped run. ``set xtrtol=7`` restores the analog default, and the largest step rises from 50 to 200 ns. A gain-64 run from its operating point took 5,800 timepoints and 132 s before and 2,300 and 61 s after, and the gains moved by under 2e-6. The breakpoint source every four clock cycles is gone, and the chopped decks put breakpoints only on their window edges.
  - Every ``ac`` analysis solves its own operating point, and in loop_gain each of the 17 did so by gmin stepping: 37,800 iterations against 10 s of AC. loop_gain is now a command bench that solves the circuit once alone and starts the deck from nodesets for every node, as the model's held runs do: 56 s at tt instead of 240 s, with every figure unchanged.

- closed_loop held three amplifiers under one sequencer, because one ngspice run can hold one d_cosim instance. Each amplifier now has a deck and an ngspice run of its own with its own sequencer, and the closed_loop command runs the three side by side. The gain decks take KLU and the chopped decks' windows (the step 1.5 periods after the reset release, one whole period averaged before it and one after the period that follows it), so at tt the bench takes 2 min of wall time and 4.1 min of CPU against 17.5 min before, with the same figures to the digits of the README.
- The start-up deck at slow_cold with the 200 ns largest step stopped on 'timestep too small' at 6.1 us in the chop_a buffer, the weak point of the ramping logic supply described above. It passed with trtol at 1 or with a 50 ns largest step. The start-up deck keeps the 50 ns step and trtol at 7.

Circuit
-------

- Noise at slow_hot was 29.6 nV/rtHz against 30. At 38.4 kHz, flicker of the 4 um sinks and the 60 um2 pair units was about as large as their thermal noise. The sinks went to L = 8 um and the pair units to 200/0.6 um; now 24.2 nV/rtHz.
- After that change the CMFB tail was in triode at slow_hot (41 mV of headroom): the degenerated sense devices needed 0.85 V of Vgs. Sense devices in weak inversion (100/0.5 um) leave the tail 0.5 V.
- Top sources of 80/8 um for less noise dropped the common-mode margin from 74 to 59 deg at slow_hot, through the pole at their gate. They are back at 40/4 um; their noise is chopped and small.
- At fast_hot the p-steering devices had 33 mV above Vdsat: the second stage's low Vsg put the first-stage outputs within 0.25 V of the top-source drains. The output devices are half as wide, and the p-steering devices twice as wide.
- At slow_cold the fixed cascodes had 100 mV above Vdsat. The steering gate level von_n is 0.1 V higher (MN5 0.45 um wide).
- Checking the bias block's own sources and cascodes showed the cascode of the vbn master (MN3C) 36 mV above Vdsat at fast_hot, where the sink's low Vgs leaves it little room above the replica folding node. The vcn diode is wider again (MN4 1.5 um), which lowers the folding node by about 0.1 V at hot corners and leaves at least 114 mV everywhere. loop_gain now includes the bias block's sources and cascodes in its smallest margin.
- At the crossing of slow MOS with bcs passives (85 C, 3.0 V) the CMFB tail had 80 mV above Vdsat. The low rppd raises the beta-multiplier current there, so both the tail's Vdsat and the sense devices' Vgs grow, and the shared tail also carried the 0.35 V drop of the degeneration resistors. The tail is now split into a sense unit and three reference units at the sinks' density, with one 187 kOhm resistor between the two source nodes. At balance no current flows in it, so the tails keep 0.48 V at that crossing. The common-mode margin and the lock-up recovery are unchanged (69.0 deg and 14.4 us at tt).
- At fast_cold the bias's start-up leg stayed on in the running state. MS1 (4/1 um, gate on n1) could sink only about a fifth of the reference, less than the always-on pull-up MS3 sources on 3.6 V at -20 C, so su stayed high and MS2 added 0.66 uA (7.4% of the reference) to vbp, which raised the reference to 8.8 uA. bias_startup could not see it, because its final value is the operating point of the same circuit. MS1 is now 40/1 um and can sink twice the reference, about 11 times what MS3 sources at fast_cold. su now sits at 3 to 6 mV, and the leg carries at most 2.4e-5% of the reference at the five corners, read at the end of the transient after the supply ramp (project row bias_startup_leg). The planted fault bias_startup_sense is still caught: on a patched copy at fast_cold the reference stays off for the whole run.

  The reference current against the beta multiplier's law, n UT ln 8 / R, with n UT read as Id/gm of one of the eight MN2 units and R as the rppd's own voltage over its current. Both come from ``signoff sim signoff/violet_chop.toml bias_startup --samples 0`` at each corner (bias schematic alone, last point of the transient after the 10 us ramp), before and after the change of MS1.

  ==========  ==================  =================  ===========  ==========================
  Corner      Reference before    Reference after    Law          Leg after (% of reference)
  ==========  ==================  =================  ===========  ==========================
  tt          7.49 uA             7.49 uA            7.47 uA      1.6e-7
  slow_cold   5.83 uA             5.83 uA            5.79 uA      4.9e-10
  slow_hot    7.61 uA             7.61 uA            8.06 uA      3.8e-6
  fast_cold   8.83 uA             7.69 uA            7.12 uA      8.1e-9
  fast_hot    9.89 uA             9.89 uA            9.87 uA      2.4e-5
  ==========  ==================  =================  ===========  ==========================

  Before the change the leg carried 7.4% of the reference at fast_cold and at most 9e-5% at the other corners. The law is a weak-inversion estimate. MN1, the 1x device, runs in moderate inversion, and its slope differs from the units' most at the cold fast and the hot slow corner, where the law is 7% off the simulated current with the leg off.

- The level shifters' duty distortion missed the 2 ns of driver skew that the offset budget allows at slow_cold, slow_hot and three crossings (-2.0 to -2.7 ns at the steering gates). Each output rose on the fast fall of one latch node and fell on the slow rise of the other, whose only pull-ups were the weak 0.5/1.5 um loads, and the thick-oxide input inverter took 0.6 ns to pass vddd/2 at slow MOS, -20 C and 3.6 V, on the falling phase only. Each shifter's pull-down also kicked back into the phase line. The input is now two thin-oxide inverters on vddd, and the first one's gate is the only load on the phase line. Each latch node has a keeper and a pull-up in series with a diode-connected PMOS that cuts itself off near vdda, so a pull-down fights only the keeper. The duty distortion is now -0.15 to +0.28 ns at the five corners (CI run of commit fea9f78) and -0.32 to +0.60 ns at the crossings (record Level shifter).
- A first mend with these inputs and pull-ups but one output per latch node still left +0.6 to +0.87 ns. The swing drivers' on-devices are the weak side (a PMOS from von_n for the NMOS gates, and an NMOS with body effect down to von_p for the PMOS gates). Both outputs now follow latch_b, so each output turns its switches on about one latch rise ahead of turning them off.
- The residual offset was positive in all 25 runs of a CI run (+0.85 to +3.22 uV) and did not follow the first-stage offset. Its cause is the feedback divider. Only the fbp tap is trimmed, through the interpolator and the selector tree, while fbn is a fixed tap with dummy switches. On scratch copies of the offset deck at tt with the schematic, nominal and at reltol 1e-4 (with the level shifter of that time), mirroring the input stage or the second stage left +2.17 uV unchanged and mirroring the divider gave -2.17 uV. Three runs split it. Ideal buffers on the taps gave +1.68 uV, the divider fed the outputs' difference on a fixed common mode gave +0.90 uV, and both together gave +0.42 uV, the divider's own DC offset from its off switches. So the outputs' common-mode motion at each chop edge, which reaches the two taps with different dynamics, gave about +1.27 uV, the fb chopper's charge drawn through the unequal tap impedances +0.50 uV, and leakage +0.42 uV. The error has the same sign at both edges of a period, so it averages to an offset whose sign is set by which tap is trimmed. The extraction's wiring lowered it by about 0.66 uV. With the mended level shifter, whose steering edges no longer lag by 1 to 3 ns, the offset bench at tt reads -0.12 uV (extracted core, bench settings), so the common-mode term has shrunk. The divider's terms were not split again on the new shifter, and the divider is unchanged. At the bench's reltol of 1e-3 relabelling the same circuit moved the figure by up to 0.46 uV, so the paired comparisons above ran at 1e-4.
- At gain 8 the large-signal gain strays from the small-signal gain that the trim sets. A full 1.0 V differential out puts about 125 mV across each weak-inversion pair, where the pairs' tanh compression magnifies the tail-current ratio error. The full_scale bench (held-phase DC sweeps, mean of phases A and B, input_stage extracted) gave -0.78 to +0.76% at gain 8 over the 20 mismatch samples at tt, 15 of them outside 0.1%, and at slow_cold samples 1 to 8 reached +1.6%. Gain 64 stays within 0.008% to 1.0 V. On a scratch copy we tried strong-inversion pairs (each side two 42/2.4 um devices with two fingers, tails of 75 uA). It locked up with both outputs at vdda, because the sinks then drew 4.75 times what the top sources give once the fb pair is off. With the whole folded branch scaled by 2.5 as well it started, and the deviation fell to -0.009 to +0.015% over 17 samples at tt, but the noise rose to 36.3 nV/rtHz at slow_hot against the specification's 30 (24.2 before), with the sinks' share doubled, and the held supply current to 336 uA at tt. A redesign of the input stage with its noise budget closed again is therefore not done here. The pin table states 0.3 V differential each way at gain 8 as the range within which the gain holds 0.1%, where the mismatch run at tt gives at most 0.044% and samples 3 and 7 at slow_cold 0.075%, and the rows full_scale_g8 and full_scale_g8_mc bound it. The largest swing that held 0.1% was 0.44 V over the tt samples and 0.345 V with the slow_cold samples.

Layout
------

The input stage is drawn by ``layout/input_stage.tcl`` with Magic's IHP device generators, each device in its own guard ring. Rows run from the choppers at the top edge through the tails, the two pairs, the sinks and the n-side cascodes and switches to the top sources at the bottom edge. Metal3 runs across each row over the devices and Metal4 runs down the block, with a via wherever a wire crosses a terminal of its own net. The drawn core covers 22,926 um2 and its extraction holds 1.82 pF of wiring capacitance (with the 26.17 um sinks and the f1 and f2 ports of the ripple loop). These failures were met on the way.

- ``magic::gencell`` stopped with "wrong # args" when the parameters were passed as one braced list. It takes them as separate words, so the script expands the list.
- The kit's via procedures refused every via ("Via2 width must be at least 0.2um"). They read the box in internal units while the script works in microns. The script now switches to internal units around each call.
- Running the kit's DRC decks on single generated devices gave M2.d on the gate contacts of the short devices. For l of 0.45 to 0.6 um the generator draws each finger's contact with a Metal2 pad of 0.07 to 0.11 um2, under the 0.144 um2 minimum. Every pad now grows away from the channel to at least 0.16 um2. The generator's option to join the gates on Metal2 would put that strip 0.105 um above the source and drain columns, under the 0.21 um Metal2 space, so the fingers are joined on Metal3 instead.
- LVS refused the schematic at first, because its estimated wire loads (CW1 to CW14) are ideal elements. They are removed, and the extraction now carries the wiring.
- On the extracted netlist the headroom row was voided. loop_gain read Vds and Vdsat through device paths, and the extraction renumbers the devices (X0, X1, ...). loop_gain now measures copies of the input stage's sources and cascodes whose terminals follow the real nodes through unit-gain controlled sources. On the schematic the copies give the same 153.71 mV at tt as the devices themselves.
- The first layout loaded the chopper outputs unequally. gb and fb run on to the pairs' bottom gate track, 50 um past the top track that ga and fa end on, and carried 92.4 fF against 89.9 fF. ga and fa now run to the same length, and the four nets carry 96.6 to 97.3 fF.
- In the first drawn core the ca track ran from SI1N to SF2N and cb from SI3N to SF4N, so each clock crossed a different set of signal trunks and coupled up to twice as much to one net of a pair as to the other (ca to inp 0.68 fF, to inn 0.35 fF). Every clock track now spans both chopper groups. A vssa track lies between each n-row clock and the signal tracks, as vdda does in the p row. The signal trunks run in pairs in lanes beside the groups with a vssa wall on each side, because Magic couples a wire to its nearest neighbour within 8 um, so a trunk over a group, or the one of a pair nearer to it, took more of a clock than its partner. Three intermediate layouts failed on the way: full-span tracks alone (ca to inp 0.67 fF against inn 0.34, from the n-row ca track beside the inp and fbp tracks), trunks beside the groups without walls (cb_b to fbp 0.76 fF against fbn 0.54), and clock tracks longer than the n-row shields (cb to fb 0.42 fF against fa 0.32). The coupling of each clock to the two nets of every pair now differs by at most 0.004 fF (``tools/clock_coupling.py`` on the output of ``signoff extract``), and ga and fa run 20 um further so that the four chopper outputs carry 103.6 to 103.7 fF.
- Lanes 2 um from sf, or at the pairs' well edge, loaded the nets of a pair unequally (fb to sf 40.0 fF against fa 38.4). The lanes are mirrored 21 um from the group centres, within 0.07 fF.
- A Tcl error in the layout script (``copysign`` does not exist in Tcl 8.6) left the old GDS in place, and make still passed. The layout target now deletes the GDS first.
- The kit's mismatch can't pair a schematic with its extraction. Its subcircuits draw delvto, factuo, w and l with ``agauss`` once per instance, in the order ngspice expands the deck, and the extraction splits each four-finger pair device into four, adds 12 dummies and renumbers everything, so each device takes another one's draw (sample 2 gave 2.05 mVpp of ripple on the schematic and 155.9 mVpp on the extraction). The kit's only per-instance switch, ``mm_ok``, can turn a draw off but not carry one. ``tools/named_mismatch.py`` therefore gives the hv MOS of input_stage, bias, second_stage and feedback_divider draws seeded by the seed, the cell and the schematic device name, through nominal subcircuits that take delvto and factuo as parameters. Each finger carries its parent's draw and dummies stay nominal. With every draw at zero it reproduces the nominal offset to 1e-8 uV, and named seed 1 gave 24.17 mVpp of ripple on the schematic and 24.99 on both extractions. On scratch copies of the offset deck at tt and reltol 1e-4 (level shifter of that time) the offset read:

  ===========================  =========  ==============
  Netlist                      Nominal    Named seed 1
  ===========================  =========  ==============
  schematic                    +2.171 uV  +1.771 uV
  extracted, tracks before     +1.508 uV  +1.110 uV
  extracted, tracks after      +1.501 uV  +1.091 uV
  ===========================  =========  ==============

  The tracks moved the offset by -0.007 uV nominal and -0.019 uV for the named seed. The layout's own asymmetry, half the difference between the extraction as drawn and with its input stage mirrored, was -0.05 uV before and after.

Trim
----

- The first held-phase search set each code with ``alterparam`` and ``reset`` and solved a cold operating point per code. At tt the operating point at code 31 failed through gmin and source stepping, and under mismatch (seed 2) the cold start with the 2 mV step failed at code 16 as well. The held deck now runs one DC sweep of an index that visits every code without and then with the step, so that each point starts from its neighbour's solution. Each index step moves the code by one or flips only its top bit, and only the first point (code 16, no signal) starts cold, as the closed_loop and offset runs do. The sweep of all 64 points takes 25 s of CPU for both amplifiers.
- A command bench's netlist holds only the cells in its ``cell`` key, so the kit's sg13g2_buf_1 of the phase buffers was missing. It is listed in the trim bench's ``cell`` key.
- signoff reads every line of a command's output with an equals sign as a figure. The trim command sends the ngspice output to a log in each run's folder and prints only its figures.
- Mismatch in ngspice is drawn per device in the order the devices are expanded, so a second amplifier ahead of the first, or buffers left out of one deck, would give the same seed another draw. The held and chopped decks therefore place the phase buffers, the gain-64 amplifier and the gain-8 amplifier in the same order, and every chopped run checks that its amplifiers start within 10 uV of the output that the held sweep found at code 16, where both decks solve their operating point. With seed 2 the two agree to 1e-11 V, and another draw moves them by about a millivolt.
- The first mismatch run of the pick step lost seed 10: the chopped deck solved a cold operating point at the trial codes (18 and 11), and it failed through gmin stepping, source stepping and the transient operating point. The chopped deck now solves its operating point at code 16 in both ranges and moves the pins to the trial codes 50 ns later, still in phase A and without signal, where the outputs hardly move. Its amplifiers keep the fixture's bridge, load and device order. closed_loop and the other benches still solve a cold operating point at the committed codes, which is safe while both are 16. If make trim ever commits other codes, their operating points must be checked at every corner.
- Seed 12 then failed at tt even with its operating point at code 16, although the held deck of the same sample converged there. The held deck now writes its operating point (``print all``), and each chopped run of the search gets the amplifiers' node voltages from it as a nodeset. Seed 12 then converged through true gmin stepping and picked codes 11 and 18.
- At slow_cold the cold operating point failed for several samples in both decks. In a first hold pass with the chopped deck alone, seeds 6, 8 and 10 failed of the thirteen that ran. With the held deck run first, seeds 1, 2, 4, 5 and 6 failed among the first six, in the held deck itself, with singular-matrix warnings at the source of the vbn master's cascode (MN3C) in the bias block. A hold run therefore starts cold and runs the held deck only when the chopped run fails, and then tries again from the held operating point. The cause in the bias block is not found yet, and every run that still fails is listed in the mismatch trim record.
- With the after window starting half a chop period after the bridge step, the gain at 64 read 0.005% low against a window one period later: a tail of a few microvolts had not settled. The chopped trim run keeps one whole period between the step and the after window, as closed_loop does. The chop-start transient settles within a quarter period, so the before window starts half a period after the release.

Model
-----

- The gain-8 divider table's code 0 lay ten steps off the even step of codes 1 to 31 (0.5% of the ratio). Neighbouring codes differ by about 1 uV at the fb taps, on nodes near 1.65 V, and the first point after the change of range starts far from its solution and stops anywhere inside the tolerance. At reltol 1e-6 with the default vntol of 1 uV it was still 0.3 to 1.3 steps off at the fast corners. The divider deck now runs at reltol 1e-9 and vntol 1e-12, and the fit fails on a table whose steps stray by more than 1% from their median step. The worst step now lies within 0.007% of the median at every corner but slow_hot at gain 8 (0.14%).
- The model's first-stage offset was the static offset, half the sum of the outputs held in phase A and in phase B. Chopping does not turn that part into ripple, so the model's 54 uVpp of ripple at tt was wrong in kind. The transistors' nominal ripple is the steering glitch at each dump: at tt the means over the settled half of each phase differ by 0.006 mV, while each dump starts with a kick of +0.37 mV times the sign of the phase that ends, and closing adds -0.32 mV times the new sign. The model now takes its offset from half the difference of the two held phases, its chop-period offset and the two kicks of each range from the chopped runs before the step, and gives 1.38 mVpp at gain 64 against the transistors' 1.53. At gain 8 it gives 0.75 against 1.35 mVpp, because the transistors ring after each kick and the model has no term for that.
- The model's settling read 48 us at gain 8. Its samples were as old as its last 20 ns tick, and that age differed from the sample one period earlier, which left 30 uV spikes at each kick once the ripple was taken off. The step run now ticks every 1 ns and takes 2048 samples a period, midway between grid points.
- The chopped model deck stopped on "RHS invalid": a ``.param`` (vddd) was used in a ``let`` of the control section. It now comes through a ``.csparam``.
- The square-wave part of the transistors' ripple read 0.29 mV at tt from intervals cut at the window's edge, whose tails had not settled. It is taken over whole steering intervals in the 1.5 periods before the step.
- The held model gains came out with noise in them, because the model's noise is on by default. Its held runs pass ``+noise=0``.
- In the CI run of the level shifter, bias, track and full-scale repairs, model_settle_g64 missed at fast_hot: the model settled 2.11 us after the transistors, against the row's 2 us. The model had lagged at every corner before (+0.72 to +1.48 us). It was one pole whose loop crossed where the held-phase loop gain does (109 kHz at gain 64 at fast_hot, a 1.46 us time constant). A transient step of the transistors held in phase A (the model bench's held deck with a 2 mV step, at fast_hot) settled with 1.35 us, and the chopped run with 1.34 us, so chopping was not the cause. The held closed-loop AC of the same run shows it: its bandwidth is 4 to 6% above the single pole's at gain 64, because the amplifier's higher poles raise it. The mended level shifter's smaller kicks had moved the transistors' last excursion out of the band ahead of a dump interval, 0.63 us earlier than before, which took the lag past the bound. The model now scales its pole and gain-bandwidth at gain 64 by SPEED64, the held closed-loop bandwidth over its own, which the model bench reads from the closed-loop AC that it already runs. Replayed on that CI run's fits, the lag fell to 0.13 to 0.20 us at four corners and to 1.59 us at fast_hot, where the transistors' last excursion still ends just ahead of a dump interval. At gain 8 the closed loop is second order and its bandwidth says little about settling, so the model keeps the crossing there.

- With the ripple loop's windows the model bench stopped at tt on "1 dumps ... too few for the kicks": windows from one rrl_sample to the next split the dump at half-cycles 63 to 2 and left one whole dump. The kicks are now read from the period that ends three half-cycles before the step.
- The rrl block run's table was refused as "time does not rise": wrdata printed timepoints closer than its digits as equal times. The deck runs ``linearize`` before ``wrdata``.
- With ideal phase sources the block run gave the hold a pedestal of the wrong sign (-270 uV against +190 uV in the amplifier): the level shifter's complement lags by one inverter, and the edges set the dummy switch's cancellation. The block run's phases now go through the kit buffers, level shifters and steering drivers.
- The hold still differed in place, because it opens at half-cycle 1 while the input chopper switches and the folding nodes swing by about 2 mV, which the block with held folding nodes can't see. The hold's pedestal, overshoot and droop are taken from the chopped gain-64 run, and the block's own values are printed beside them.
- The kicks were misread: inside the kick's span the square wave that the loop leaves pulls the output toward the next phase's level. At gain 64 the first-order approach is taken off before the kick is read.
- model_ripple_mc compares ripple of about 2 mVpp with the loop on, no larger than the steering glitch, and the model holds the glitch's kicks at their tt values. At sample 1 in a trial at tt that gave -6.4% (sample 2: -3.6%); replayed with sample 1's own kicks the model came within 1.1%. The row's stated basis, the glitch as 3.6% of 42 mVpp, no longer holds with the loop on.
- model_settle_g64 reads the end of its window for both the model and the transistors (52.08 us at tt): with the ripple of the period before taken off, the loop's change from period to period, 0.1 to 0.3 mV, stays outside the 0.128 mV band. The row is met but no longer measures the settling; its figure needs a new definition (for example each phase against the same phase of the last period). In the CI run of commit 1d742ae, with the step after the fifth period, the two sides read 11.55 and 13.54 us at tt, and the row missed at slow_cold and fast_hot, where one side read the window's end and the other did not.

Sequencer testbench
-------------------

The testbench drives the real-number model from the sequencer and checks the phases on the half-cycle grid, at their edges and through the model's chop-period averages. The reset test asserts rst_n at 14 points of the chop period and counts unknown outputs. Both run in Icarus under the sequencer bench.

- Icarus 13 stopped on an unpacked struct for the reset points ("sorry: Unpacked structs not supported"). The points are now parallel arrays filled by a task.
- Icarus refused a bit select of a queue element inside a condition ("Array index expressions must be constant here"). The element is copied to a vector first.
- With rst_n declared low from time zero, Icarus sees no reset edge. Every output stayed unknown until the first rising clock edge, and then only the rising-edge flops took their reset values. Both benches start rst_n high and assert it a quarter of a half-cycle later.
- The first run counted two period failures. chop_a rises from unknown to high when reset is asserted, and the bench took that edge as the start of a chop period and of phase A. The edge times are now cleared at reset release.
- Moving the rising-edge decode of chop_b from cycle 16 to 15 changes no output, because the falling-edge flop still holds chop_b low until half-cycle 33. A slip in one flop of a pair shows only where that flop sets the edge, so the planted fault moves the falling-edge flop that ends steer_a.

Sequencer flow
--------------

- The first floorplan, at 30% utilization, gave a core 53 um wide, and the stock power grid stopped with PDN-0185 because its TopMetal2 straps did not fit. The sequencer needs only about 900 um2 of cells, so the die is now fixed at 100 by 100 um with a 65 um core.
- Synthesis ran with a clock target of 0 ps. The stock flow reads the period for ABC from an SDC variable named ``clk_period`` or from a literal ``-period``, and our constraints used another name. The variable is now ``clk_period``, and ABC gets 813800 ps.

Ripple-reduction loop
---------------------

The loop (xschem/rrl.sch) is built as the plan's section on it describes, except that its demodulator counts one edge a period (the fifth note below). These failures were met on the way, all at tt on the schematic of rrl with the extracted input stage unless stated.

- The first offset run gave 1.46 Vpp of ripple in its first period. The hold capacitor floats while the sequencer is in reset, so the operating point put it near 0 V through ``rshunt`` and Gm3 started at its clamp. rrl_sample now resets high, so the hold follows the integrator while the amplifier is held in phase A, and falls at the first clock edge after release.
- With the hold defined, the nominal ripple started at 16.7 mVpp against 1.3 mVpp without the loop. The sample switch put about 2 fC on the 0.5 pF hold when it opened, a 4 mV step at Gm3's input. The hold is now 1 pF with a half-size dummy switch, and the nominal ripple starts at the glitch level.
- Mismatch runs stopped on a time reversal of Icarus at the first steering edge after each rrl_sample (27.06 and 53.10 us), where the deck's 200 ns steps were rejected after the sequencer had run to the clock edge. A largest step of 100 ns ran every sample, for about 20% more CPU time. Breakpoints before every clock edge from a pulse source also ran, for about twice the CPU time; a first attempt had none, because ngspice takes a pulse width of 0 as the whole run.
- The first leak across the integrator was one NMOS whose gate stood a replica's Vgs above the reference. It saturates at 80 to 120 pA while the integrator output is above the reference, but conducts exponentially below it (22 nA at -0.2 V). The leak is now an NMOS and a PMOS in series, each gated from its own replica, which saturates at 40 to 60 pA either way from -20 to 85 C.
- The loop first demodulated both edges, straight in phase A and crossed in phase B. Phase A's edge runs from the B level of the last period to the A level of the next, so it spans two corrections and the loop was second order in whole periods: the worst of six samples fell from 109 to 67, 12, -3.5 and -1.4 mV of ripple amplitude, and its averages in the third and fourth periods lay 22 and 4 uV off. The plates are now parked on the loop's reference in phase A and only the A-to-B edge is integrated, with the sense capacitors doubled to 0.5 pF. About 0.9 of the ripple goes at the first sample.
- With the first leak the floor of the worst sample was 9.5 to 12 mVpp. The demodulator switches' turn-off charge moved the integrator's common mode 20 mV below the reference, where the leaks of its two inputs, one to the reference and one to the integrator's output, saturate in opposite directions. The demodulator switches are now 0.5 um wide and the leak's replica currents halved, and the worst floor over six samples is 2.7 mVpp.
- A chop-period average is not exact while the loop settles, against the plan's hold section. The correction is constant over each whole period, but the closed loop settles to each new ripple level with its own time constant, so each period's average carries about tau / T times the change of the ripple amplitude from the period before (0.07 at gain 64). At gain 64 that was 22 uV at the input in the worst sample's third period. The chopped decks now take their windows from one rrl_sample to the next, the offset deck runs five periods and averages the last two, and the gain decks put the bridge step at the start of a period, whose phase A edge the loop does not count, after two samples.
- The lock-up bench's operating point at reltol=1e-6 failed through every stepping method and returned a state with the integrator near vssa and Gm3 at its clamp; the recovery then read 160 us. It is solved at reltol=1e-5 from nodesets of the integrator at the reference (1e-5 and 1e-4 agree within 12 uV), and the recovery reads 13.9 us.
- loop_gain's headroom copies of the sinks read -240 mV: they named the node xamp.xinput.f1, which no longer exists once f1 is a port of the input stage, and ngspice made it a new floating node. They now name xamp.f1 and xamp.f2, are 26.17 um wide, and the list includes rrl's current sources.
- The bias's power-on signal first came from a mirror of the reference against an NMOS whose gate was vdda. Below the NMOS's threshold nothing pulled the sense node down, so it floated up with the supply and released the integrator's reset at 0.6 V. The pull-down is now a long diode-connected NMOS.
- The start-up run then read 166 us. The integrator's second input was held by a capacitor to vssa, so it kept the reference level of the moment of release while the reference went on rising with the bias; Gm3 sat at its clamp for four chop periods. That capacitor now goes to the reference, with 2 pF from the reference to vssa, so the integrator follows the reference as it settles.
- The start-up run stopped on 'timestep too small' at 3.96 to 3.97 us into the ramp (node chop_b or inp), where the logic supply passes 0.48 V and the level shifters resolve, now two more of them. The same deck ran past that point with a largest step of 10 ns; it now has corners every 5 ns from 2 to 8 us.

- The lock-up run at slow_cold then settled 1.4 mV (1%) from its reference and read the whole run. The transient's starting point, solved at reltol=1e-3, left 0.7 mV of error on the integrator's output, which the integrator keeps. The transient now runs at reltol=1e-4 (about 2 min of CPU at slow_cold), and the output settles within 1 uV of the reference.
- A trial closed_loop gain-64 run at tt with the 2 mV step moved from the start of a period to the start of phase B stopped on Icarus's time reversal at 131.2 us, again at the clock edge that starts steer_a after rrl_sample, although steps were limited to 100 ns. Every chopped deck now has corners 2 to 0.5 ns before that one edge of each period, which costs a few timepoints a period, and the run then went to its end. The loop took that step for ripple: the ripple amplitude in the period after it was 60 mV, and the averages of the three periods after the step's own gave gains 4.5% high, 4.6% low and 0.24% high. A step that settles within phase A is not counted, so the gain decks keep the step at the start of a period.

- The project row startup_ripple is unmet at every corner. After the 10 us ramp the sequencer is released while the amplifier's output still slews, and the loop takes the first two periods' A-to-B edges for ripple: at tt the ripple amplitude of the second and third periods after the release is -8.7 and -3.6 mV, and it reaches the floor in the fourth, which ends 104 us after the ramp. Holding the integrator's reset until phase A of the second period would keep that edge out, but phase A lasts 13 us and an RC delay from the bias spreads by about a third over the corners, so it was not built.
- In the CI run of commit af2ea62 the trim search at tt picked code 17 at gain 64 against the committed 16, and the chopped gain-64 error at code 16 read -0.050% at tt against +0.007% with the loop off (-0.071% at fast_cold). The window before the step, the third period from the release, still carries the loop's settling (the time-constant term above) at these levels. The gain decks now take a later window, which costs two periods in every closed_loop, model and trim run (the last note of this section).
- In the same CI run mismatch sample 7 of the offset bench at tt stopped on 'timestep too small' at 40.49 us at the phase line steer_a_raw, in phase B of the first full period. With a 50 ns largest step it stopped at the same instant (node xamp.inp). It is not mended.
- In the CI run of commit af2ea62 the model bench at slow_cold and fast_cold stopped: its held_codes deck failed its transient operating point ('timestep too small'), and the model rows have no figure at those two corners. Cause, read from that run's settled_op.txt: the deck holds phase A with the loop running, where the integrator senses nothing and its only DC path is the picoampere leak. At tt the settling ramp ended with the integrator 4 mV from its reference and balanced; at slow_cold it ended 100 mV below the reference with 60 uV still across its inputs, drifting, so the nodesets taken from it were not an operating point. The mend is a held sweep with the loop in reset (hold on the reference, Gm3 balanced), and the trim's chopped deck with the same reset released with the sequencer so that both decks start from the same point. In trial runs of the model bench (signoff sim, not CI) held_codes then converged at slow_cold, model_gain_g64 read +0.016% there and +0.018% at tt, and model_settle_g64 missed at slow_cold with 36.2 us, not yet looked into. In the CI run of commit 1d742ae held_codes ran at slow_cold, and the model bench at fast_cold stopped earlier, in its block run of rrl ('timestep too small' at 717.7 us, node xbias.n1), not yet looked into.
- The trim window above, measured: in the offset run at tt of the same CI run, the chop-period average without signal rings down from the operating point by about -0.4 a period (third, fourth and fifth periods +0.133, +0.021 and +0.067 mV), and a gain read across the third and fifth periods carries their difference, -0.066 mV or -0.052% of the gain-64 step, which is the shift seen. The chopped gain decks (closed_loop, trim, the model's chopped deck and its step top) now put the step after five periods, which would leave about a sixth of it. In a trial run of the trim bench at tt (signoff sim, not CI) the third to sixth periods averaged -0.081, +0.061, +0.036 mV and the step's own, and the search kept codes 16 and 16 with residuals +0.006% and +0.007%. The CI run of commit 1d742ae kept them too, with the same residuals, and read the gain-64 error at code 16 as -0.008% at tt and -0.027 to +0.029% over the corners.
