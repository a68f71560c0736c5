Level shifter
=============

The level shifter moves one logic signal from vddd to vdda and gives it in both senses. Sixteen copies sit in the switch drivers: one for each of the five phases (chop_a, chop_b, steer_a, steer_b, dump) and one for each of the eleven static pins (range and both trim codes). The chopper phases drive the input chopper gates straight from the shifter. The steering and dump phases go on through the swing drivers, which move the steering and dump gates of the input stage between their reduced-swing rails.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Meaning
   * - in
     - input
     - vddd
     - logic signal from a kit buffer
   * - out
     - output
     - vdda
     - in, at vdda
   * - out_b
     - output
     - vdda
     - in inverted, at vdda
   * - vdda, vddd, vssa
     - supply
     -
     - high side, low side and ground

Design
------

The input goes through two thin-oxide inverters on vddd (sg13_lv, 1u/0.5u). The first is the only load on the phase line, and the pull-downs of the latch hang off their outputs, so no thick-oxide gate sits on the line and nothing that the latch does is coupled back into it. At 1.08 V the thin-oxide inverters switch in about 0.1 ns at every corner.

The latch is a cross-coupled pair on vdda with 4u hv pull-downs (MN1 from the second inverter, MN2 from the first). Each latch node has two pull-ups:

- a long, weak keeper (0.5u/1.5u), which finishes the rise to vdda and holds the node there;
- a 2u pull-up in series with a 2u diode-connected PMOS, which lifts the node quickly and cuts itself off once the node is within a threshold of vdda.

A pull-down therefore fights only a keeper when it starts, and the rising node no longer waits for a weak load. Both outputs follow latch_b, whose fall is the fast edge: out through one inverter (3u/1.2u) and out_b through two (1u/0.5u, then 3u/1.2u). Each output turns its switches on about one latch rise ahead of turning them off. That lead offsets the swing drivers, whose on-devices are the weak side (a PMOS from von_n for the NMOS gates, and an NMOS with body effect down to von_p for the PMOS gates). The reason for each size is written beside the device in the schematic.

The cell has 18 transistors against the 10 of the cell that it replaces. In a controlled comparison (the gain-64 deck of closed_loop at tt, both cells at once on one core each, ngspice ``rusage``) the new cell took 89.2 s and 2163 timepoints, and the old one 79.5 s and 2342.

Testbench
---------

The bench level_shift (benches/level_shift.sp, figures from benches/post/level_shift.py) drives the five phases through the real path. Each phase comes from a source with the sequencer's 1 ns edges behind 1 kOhm, through its kit buffer (sg13g2_buf_1 on vddd) and a 10 fF phase line, into its own level shifter, wired as in the switch drivers. The steering and dump shifters drive their swing drivers, which take their rails from the bias block. Every shifter and driver output carries 10 fF for its route to the core, and ends on the gates of the input stage itself, which signoff simulates as its extraction. The input stage is biased by the bias block, its inputs sit at vdda/2 behind 1 kOhm, its first-stage outputs are held at vdda - 1.05 V, and vtop follows vbp.

The phases keep the sequencer's order on its half-cycle grid (407 ns), in a chop period shortened to 16 steps: chop_a 1 to 8, steer_a 2 to 7, dump 7 to 10 and 15 to 2, chop_b 9 to 16, steer_b 10 to 15. So dump and the steering phases switch at the same instant, as in the amplifier. The run starts from the operating point of step 15 and lasts one period.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - PHASE_n_rise_ns, PHASE_n_fall_ns
     - delay from the logic's edge at the buffer input (vddd/2) to the NMOS-side gate crossing the middle of its swing, at the phase's rise (switch on) and fall (switch off); for the choppers the NMOS side is ca or cb and its middle is vdda/2
   * - PHASE_p_rise_ns, PHASE_p_fall_ns
     - the same at the PMOS-side gate
   * - skew_ns
     - the duty distortion, rise delay less fall delay, of largest size over steer_a and steer_b at both gates (rows duty_distortion and duty_distortion_mc)
   * - chop_skew_ns, dump_skew_ns
     - the same for the chopper gates and the dump gates
   * - phase_skew_ns
     - steer_b's steering time less steer_a's at the same gate, the one of larger size of the NMOS and PMOS sides (row phase_skew_mc)
   * - PHASE_kick_mv, kick_mv
     - the largest move of the phase line against its edge after it has passed vddd/2, at either edge; it includes the buffer's own overshoot

The residual-offset budget (violet-chop architecture, section Budgets) allows 2 ns of driver skew, and the rows hold the duty distortion to that at the five corners and over ten mismatch samples at tt. Phase length mismatch, the term of the offset budget, is the difference between two shifters, so phase_skew_ns is held to the same bound over the mismatch run. The systematic duty distortion is the same in both steering phases and cancels in that difference.

Results
-------

Every figure below comes from the schematics of the level shifter, swing driver and bias, the kit's SPICE of sg13g2_buf_1 and the extracted input stage, without mismatch. signoff labels such a netlist "schematic". The corners were run with ``signoff sim signoff/violet_chop.toml level_shift --samples 0 -j 2`` and each crossing with ``signoff sim benches/crossings.toml level_shift --corner NAME --samples 0``, on the cell of the commit that adds this record. Delays are those of steer_b.

.. list-table::
   :header-rows: 1

   * - Corner
     - n on (ns)
     - n off (ns)
     - p on (ns)
     - p off (ns)
     - duty distortion (ns)
     - chopper skew (ns)
     - dump skew (ns)
     - phase skew (ns)
     - kick (mV)
   * - tt
     - 1.37
     - 1.36
     - 1.38
     - 1.29
     - +0.12
     - -0.38
     - +0.11
     - +0.03
     - 8.2
   * - slow_cold
     - 2.19
     - 2.01
     - 2.18
     - 1.93
     - +0.25
     - -0.32
     - +0.29
     - -0.01
     - 4.6
   * - slow_hot
     - 2.24
     - 2.34
     - 2.20
     - 2.21
     - -0.10
     - -0.45
     - -0.12
     - +0.03
     - 6.9
   * - fast_cold
     - 0.92
     - 0.89
     - 0.89
     - 0.84
     - +0.07
     - -0.32
     - +0.09
     - +0.03
     - 6.1
   * - fast_hot
     - 1.01
     - 1.10
     - 1.00
     - 1.03
     - -0.09
     - -0.41
     - -0.10
     - +0.02
     - 5.2
   * - ss_cold_3v6
     - 2.35
     - 1.91
     - 2.40
     - 1.84
     - +0.60
     - +0.10
     - +0.59
     - +0.03
     - 4.6
   * - ff_hot_3v0
     - 0.97
     - 1.27
     - 0.87
     - 1.18
     - -0.32
     - -0.56
     - -0.30
     - +0.01
     - 4.4
   * - ss_bcs_cold
     - 2.08
     - 1.98
     - 1.97
     - 1.90
     - +0.12
     - -0.31
     - +0.09
     - +0.03
     - 5.2
   * - ss_bcs_hot
     - 2.14
     - 2.32
     - 2.01
     - 2.18
     - -0.19
     - -0.44
     - -0.20
     - -0.01
     - 6.9
   * - ff_wcs_cold
     - 0.95
     - 0.92
     - 0.92
     - 0.87
     - +0.07
     - -0.33
     - +0.08
     - +0.02
     - 8.5
   * - ff_wcs_hot
     - 1.08
     - 1.11
     - 1.16
     - 1.04
     - +0.14
     - -0.40
     - +0.17
     - +0.02
     - 4.8

The duty distortion is largest at slow MOS, -20 C and 3.6 V, where the swing drivers' on-devices are slowest against the latch. The mismatch run, ``signoff sim signoff/violet_chop.toml level_shift --corner tt --samples 20 -j 2``, gave a duty distortion of +0.06 to +0.18 ns over 20 samples (sigma 0.03 ns) and a phase skew of -0.09 to +0.11 ns (sigma 0.05 ns). The rows use ten samples, because that spread sits about 60 sigma inside the bound and each sample costs about 25 s. Their own run, ``signoff sim signoff/violet_chop.toml level_shift --corner tt -j 2``, gave +0.07 to +0.15 ns of duty distortion and -0.09 to +0.10 ns of phase skew.

The cell before the mend
------------------------

The same bench on the cell that this one replaces (hv input inverter, weak PMOS loads as the only pull-ups, each output from its own latch node), with the same commands:

.. list-table::
   :header-rows: 1

   * - Corner
     - duty distortion (ns)
     - chopper skew (ns)
     - kick (mV)
   * - tt
     - -1.55
     - -1.96
     - 15.0
   * - slow_cold
     - -2.15 (unmet)
     - -2.69
     - 6.7
   * - slow_hot
     - -2.68 (unmet)
     - -3.04
     - 2.8
   * - fast_cold
     - -1.03
     - -1.39
     - 11.8
   * - fast_hot
     - -1.47
     - -1.81
     - 16.6
   * - ss_cold_3v6
     - -2.01 (unmet)
     - -2.51
     - 7.4
   * - ff_hot_3v0
     - -1.86
     - -2.11
     - 11.2
   * - ss_bcs_cold
     - -2.26 (unmet)
     - -2.61
     - 6.8
   * - ss_bcs_hot
     - -2.73 (unmet)
     - -2.96
     - 2.9
   * - ff_wcs_cold
     - -1.05
     - -1.42
     - 14.0
   * - ff_wcs_hot
     - -1.35
     - -1.85
     - 12.0

Each output rose on the fast fall of one latch node and fell on the slow rise of the other, and at ss, -20 C and 3.6 V the hv input inverter, which only the falling phase went through, took 0.6 ns to pass vddd/2. At slow_hot the PMOS gate of steer_b turned on 1.56 ns and off 4.24 ns after the logic's edge.

The whole amplifier
-------------------

closed_loop and offset at tt, ``signoff sim signoff/violet_chop.toml closed_loop offset --corner tt --samples 0``, before and after the mend:

.. list-table::
   :header-rows: 1

   * - Figure
     - before
     - after
   * - gain64 (V/V)
     - 64.0048
     - 64.0050
   * - gain8 (V/V)
     - 8.0008
     - 8.0008
   * - gain64_error_pct
     - +0.0075
     - +0.0078
   * - gain8_error_pct
     - +0.0101
     - +0.0098
   * - settle_us
     - 32.52
     - 32.52
   * - idd_ua
     - 217.37
     - 217.40
   * - vos_uv
     - +1.58
     - -0.12
   * - ripple_mvpp
     - 1.53
     - 1.27

The CPU time that closed_loop printed rose from 4.6 to 8.0 min, but the two runs shared the machine with other work, and the controlled comparison above gives 12 %.

After these runs the nodes x1 and x2 of the cell got 5 fF each, because with 1 fF the offset run at fast_cold stopped on 'timestep too small' (design notes, Simulation). With them the CI run of commit fea9f78 gave a duty distortion of -0.15 to +0.28 ns at the five corners and -0.10 to +0.13 ns over the ten mismatch samples at tt. The crossings were not run again with them.

closed_loop at the ss_cold_3v6 crossing, ``signoff sim benches/crossings.toml closed_loop --corner ss_cold_3v6 --samples 0``:

- With the cell before the mend, the start-up deck stopped on 'timestep too small' at 6.418 us, in the supply ramp, at the internal node of chop_a's kit buffer. The earlier runs of that crossing stopped at the steer_b phase edge at 36.42 us (Design notes, section Simulation).
- With the mended cell the bench ran to its end: gain64 64.0056, gain8 8.0009, gain64_error_pct +0.0088, gain8_error_pct +0.0114, settle_us 29.27, idd_ua 229.99, 6.5 min of CPU.
- With the mended cell, the bias start-up leg mended, the nodes x1 and x2 at 5 fF and the symmetric clock tracks, the start-up deck stopped again on 'timestep too small' at 4.86 us in the ramp, at the same node. It ran to its end with a largest step of 25 ns, and also with ngspice's trtol of 1 for the XSPICE devices. The start-up deck keeps the 25 ns step: gain64 64.002, gain8 8.0006, gain64_error_pct +0.0036, gain8_error_pct +0.0068, settle_us 32.52, idd_ua 175.31, 7.4 min of CPU. The supply current is 55 uA lower than in the run before, because the bias start-up leg no longer adds to the reference there.

At the ss_bcs_cold crossing, where the start-up deck once stopped the same way, closed_loop with the mended cell gave gain64 64.0019, gain8 8.0008, gain64_error_pct +0.0029, gain8_error_pct +0.0097, settle_us 32.52 and idd_ua 220.37 (the record Crossings has 64.0019, +0.0030 and +0.0089 for the cell before).

Not run
-------

- Before the merge with the other repairs, closed_loop with the mended cell at slow_cold, slow_hot, fast_cold, fast_hot and the crossings other than ss_cold_3v6 and ss_bcs_cold; offset only at tt; noise, loop_gain, lockup, trim and the model bench not at all. The trim codes were not searched again.
- The swing driver is unchanged, and no layout of the switch drivers exists, so the 10 fF routes and the cell's own wire loads are estimates.
