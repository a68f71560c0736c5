Trim under mismatch
===================

This record is written by tools/write_mc_trim_record.py from the output of ``make mc-trim`` and is not edited by hand. Every figure is from the schematic, with estimated wire loads.

Each of the 20 fixed-seed mismatch samples (seeds 1 to 20, the draws of the offset_mc row) is trimmed at tt, 27 C, by the trim bench, and its codes are then held at the other four corners. The gain error comes from a chopped closed-loop run from the operating point, as chop-period averages before and after a 2 mV bridge step.

How the codes travel
--------------------

- The pick step runs the bench mc_pick of benches/mc_trim.toml (``benches/run_trim.py --record build/mc_trim``) at tt for every sample. Each run writes the codes it picked, with the residuals of its final chopped run, to build/mc_trim/codes/seed_N.txt, where N is the sample's seed ($SIGNOFF_SEED).
- The hold step runs the bench mc_hold (``benches/run_trim.py --hold build/mc_trim``) for every sample at slow_cold, slow_hot, fast_cold and fast_hot. Each run reads seed_N.txt of its own seed, runs one chopped transient at those codes and writes build/mc_trim/held/seed_N_CORNER.txt. A seed without codes fails its hold runs.
- The tt column is the residual of the pick step's final chopped run, which is the hold run at tt: the same deck at the same codes and draw. It is not run a second time.
- Every deck places the phase buffers and the two amplifiers in the same order, so a seed draws the same mismatch in the held sweep, in each chopped run and at every corner. Each chopped run checks that its amplifiers start within 10 uV of the operating point that a held sweep of the same sample found at code 16, at tt in the pick step and at its own corner in the hold step.

Run
---

This run did not go straight through. The pick step ran as ``make mc-trim CORES=4`` with the bench as it was before the chopped runs took the held sweep's operating point as a nodeset, and it lost seed 12 to a failed operating point. Seed 12 was then picked by the present bench in a direct run of ``benches/run_trim.py --record build/mc_trim``, with the header and netlist that signoff had written for that sample; the other 19 picks stand. Two hold passes were stopped early at slow_cold because of failed operating points (design notes, section Trim), and the hold step was run again by hand with the present bench, in which a hold run whose cold operating point fails tries again from the held deck's operating point at its corner. The wall time below runs from the start of the pick step to the end of the hold step, with the stopped passes. The pick step took 41 min and the hold step 107 min on 4 cores.

===========================  =================================================================================================================
Item                         Value
===========================  =================================================================================================================
Command                      ``make mc-trim CORES=4 (pick step), then signoff sim benches/mc_trim.toml mc_hold -j 4 --out build/mc_trim/hold``
Date (UTC)                   2026-12-21
Wall time                    184 min
CPU time of the simulations  527 min
Pick runs with a result      20 of 20
Hold runs with a result      70 of 80
===========================  =================================================================================================================

Gain 64
-------

Gain error in % with the code picked at tt held. (2) marks a hold run whose cold operating point failed and which ran again from the held deck's operating point at its corner.

======  ====  ======  =========  ========  ==========  ========
Sample  Code  tt      slow_cold  slow_hot  fast_cold   fast_hot
======  ====  ======  =========  ========  ==========  ========
1       11    -0.001  +0.050     -0.005    -0.017      -0.048
2       11    -0.011  +0.017     -0.009    -0.027      -0.038
3       13    +0.022  +0.057     +0.014    +0.017      -0.014
4       13    -0.013  +0.000     -0.021    -0.020      -0.029
5       16    -0.008  +0.009     +0.012    -0.021      -0.020
6       15    -0.019  failed     -0.001    -0.035      -0.031
7       20    +0.021  +0.019     +0.046    failed      +0.025
8       16    +0.019  failed     +0.015    -0.000      -0.014
9       16    +0.017  +0.018     +0.025    failed      +0.015
10      18    +0.014  failed     +0.031    +0.004      +0.030
11      12    -0.010  +0.013     +0.000    -0.017 (2)  -0.028
12      11    +0.022  failed     +0.009    +0.013      failed
13      18    -0.021  -0.040     -0.006    -0.035      -0.004
14      20    -0.001  -0.007     +0.022    -0.020      +0.005
15      15    -0.002  -0.005     +0.037    -0.026      +0.006
16      12    -0.020  -0.022     -0.029    failed      -0.024
17      13    -0.003  failed     +0.005    -0.022      -0.014
18      14    +0.015  failed     +0.018    +0.003      -0.004
19      10    +0.016  +0.072     +0.002    -0.011      -0.045
20      10    +0.016  +0.106     -0.042    +0.008      -0.077
======  ====  ======  =========  ========  ==========  ========

Gain 8
------

Gain error in % with the code picked at tt held. (2) marks a hold run whose cold operating point failed and which ran again from the held deck's operating point at its corner.

======  ====  ======  =========  ========  ==========  ========
Sample  Code  tt      slow_cold  slow_hot  fast_cold   fast_hot
======  ====  ======  =========  ========  ==========  ========
1       17    +0.017  +0.039     +0.015    +0.012      -0.003
2       14    -0.000  +0.005     +0.010    -0.011      -0.004
3       19    -0.010  -0.024     +0.009    -0.022      +0.004
4       19    -0.001  -0.035     +0.031    -0.006      +0.035
5       16    -0.018  -0.040     +0.010    -0.030      +0.005
6       14    -0.005  failed     +0.008    -0.020      -0.008
7       15    -0.007  +0.020     -0.009    failed      -0.035
8       15    +0.021  failed     +0.021    +0.022      +0.013
9       14    -0.023  -0.010     -0.021    failed      -0.035
10      11    +0.002  failed     -0.005    +0.001      -0.020
11      17    -0.004  -0.011     +0.014    -0.011 (2)  +0.005
12      18    +0.016  failed     +0.026    +0.002      failed
13      9     +0.019  +0.078     -0.011    -0.001      -0.049
14      17    -0.008  +0.011     -0.009    -0.020      -0.027
15      12    -0.005  +0.012     -0.009    -0.003      -0.019
16      15    +0.015  +0.036     +0.015    failed      -0.005
17      15    -0.024  failed     -0.021    -0.028      -0.033
18      26    +0.019  failed     +0.055    -0.001      +0.054
19      16    -0.022  -0.035     -0.003    -0.013      +0.002
20      19    +0.006  +0.011     +0.013    -0.003      +0.000
======  ====  ======  =========  ========  ==========  ========

Worst case
----------

====  =========  ===============  ======
Gain  Corner     Worst error (%)  Sample
====  =========  ===============  ======
64    tt         +0.022           12
64    slow_cold  +0.106           20
64    slow_hot   +0.046           7
64    fast_cold  -0.035           6
64    fast_hot   -0.077           20
8     tt         -0.024           17
8     slow_cold  +0.078           13
8     slow_hot   +0.055           18
8     fast_cold  -0.030           5
8     fast_hot   +0.054           18
====  =========  ===============  ======

Every result lies within 0.3%.

Flagged samples
---------------

No sample needs code 0 or 31.

Failures
--------

- sample 6 at slow_cold: build/mc_trim/hold/spec/mc_hold/slow_cold_sample_6/chopped_1_15_14/ngspice.log: Error: Transient op failed, timestep too small; from the held operating point: build/mc_trim/hold/spec/mc_hold/slow_cold_sample_6/held/ngspice.log: Error: Transient op failed, timestep too small
- sample 7 at fast_cold: build/mc_trim/hold/spec/mc_hold/fast_cold_sample_7/chopped_1_20_15/ngspice.log: Error: Transient op failed, timestep too small; from the held operating point: build/mc_trim/hold/spec/mc_hold/fast_cold_sample_7/held/ngspice.log: Error: Transient op failed, timestep too small
- sample 8 at slow_cold: build/mc_trim/hold/spec/mc_hold/slow_cold_sample_8/chopped_1_16_15/ngspice.log: Error: Transient op failed, timestep too small; from the held operating point: build/mc_trim/hold/spec/mc_hold/slow_cold_sample_8/held/ngspice.log: Error: Transient op failed, timestep too small
- sample 9 at fast_cold: build/mc_trim/hold/spec/mc_hold/fast_cold_sample_9/chopped_1_16_14/ngspice.log: Error: Transient op failed, timestep too small; from the held operating point: build/mc_trim/hold/spec/mc_hold/fast_cold_sample_9/held/ngspice.log: Error: Transient op failed, timestep too small
- sample 10 at slow_cold: build/mc_trim/hold/spec/mc_hold/slow_cold_sample_10/chopped_1_18_11/ngspice.log: Error: Transient op failed, timestep too small; from the held operating point: build/mc_trim/hold/spec/mc_hold/slow_cold_sample_10/held/ngspice.log: OSDI(debug) n.x8.xdut.xdivider.xr_interp8[23].nr1: WARNIError: Transient op failed, timestep too small
- sample 12 at slow_cold: build/mc_trim/hold/spec/mc_hold/slow_cold_sample_12/chopped_1_11_18/ngspice.log: Error: Transient op failed, timestep too small; from the held operating point: build/mc_trim/hold/spec/mc_hold/slow_cold_sample_12/held/ngspice.log: Error: Transient op failed, timestep too small
- sample 12 at fast_hot: build/mc_trim/hold/spec/mc_hold/fast_hot_sample_12/chopped_1_11_18/ngspice.log: Error: Transient op failed, timestep too small; from the held operating point: build/mc_trim/hold/spec/mc_hold/fast_hot_sample_12/chopped_2_11_18/ngspice.log: Error: Transient op failed, timestep too small
- sample 16 at fast_cold: build/mc_trim/hold/spec/mc_hold/fast_cold_sample_16/chopped_1_12_15/ngspice.log: Error: Transient op failed, timestep too small; from the held operating point: build/mc_trim/hold/spec/mc_hold/fast_cold_sample_16/held/ngspice.log: Error: Transient op failed, timestep too small
- sample 17 at slow_cold: build/mc_trim/hold/spec/mc_hold/slow_cold_sample_17/chopped_1_13_15/ngspice.log: Error: Transient op failed, timestep too small; from the held operating point: build/mc_trim/hold/spec/mc_hold/slow_cold_sample_17/held/ngspice.log: Error: Transient op failed, timestep too small
- sample 18 at slow_cold: build/mc_trim/hold/spec/mc_hold/slow_cold_sample_18/chopped_1_14_26/ngspice.log: Error: Transient op failed, timestep too small; from the held operating point: build/mc_trim/hold/spec/mc_hold/slow_cold_sample_18/held/ngspice.log: Error: Transient op failed, timestep too small
