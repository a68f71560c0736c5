.. Written by tools/crossings_record.py from the logs of make crossings. Rerun the target, do not edit.

Crossings
=========

We ran each block's benches once at the crossings that the specification's ranges allow beyond the five corners, on 2026-12-21, with ``make crossings, whose closed_loop runs at ss_cold_3v6, ff_hot_3v0, ss_bcs_cold and ss_bcs_hot timed out at 30 min and were run again with a 60 min limit by the closed_loop step of the present make crossings``. Mismatch is off. Each figure is signoff's, judged against the row's limit, and says whether it was met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_wcs_hot
   * - bias_startup
     - at most 20 us
     - 0 (met)
     - 0 (met)
     - 0.03 (met)
     - 0 (met)
     - 0 (met)
     - 0.07 (met)
   * - cm_phase_margin
     - at least 45 deg
     - 74.3449 (met)
     - 65.5872 (met)
     - 66.5027 (met)
     - 65.561 (met)
     - 75.3615 (met)
     - 70.8847 (met)
   * - function
     - at least 62.72, at most 65.28 V/V
     - not measured
     - 64.0027 (met)
     - 64.0019 (met)
     - 64.0052 (met)
     - 64.0044 (met)
     - 64.0063 (met)
   * - function_typ
     - at least 63.36, at most 64.64 V/V
     - not measured
     - 64.0027 (met)
     - 64.0019 (met)
     - 64.0052 (met)
     - 64.0044 (met)
     - 64.0063 (met)
   * - gain_error_g64
     - at least -0.3, at most 0.3 %
     - not measured
     - 0.00423359 (met)
     - 0.0030136 (met)
     - 0.00816836 (met)
     - 0.0069212 (met)
     - 0.00991478 (met)
   * - gain_error_g8
     - at least -0.3, at most 0.3 %
     - not measured
     - 0.00926821 (met)
     - 0.00885998 (met)
     - 0.0123142 (met)
     - 0.0104128 (met)
     - 0.0123353 (met)
   * - headroom
     - at least 100 mV
     - 150.029 (met)
     - 116.064 (met)
     - 146.047 (met)
     - 192.174 (met)
     - 148.977 (met)
     - 139.793 (met)
   * - lockup_recovery
     - at most 150 us
     - 14.5682 (met)
     - 14.351 (met)
     - 11.7362 (met)
     - 17.026 (met)
     - 14.2046 (met)
     - 17.747 (met)
   * - noise
     - at most 30 nV/rtHz
     - 17.1749 (met)
     - 21.33479 (met)
     - 17.45652 (met)
     - 22.16766 (met)
     - 16.14182 (met)
     - 23.01358 (met)
   * - offset
     - at least -20, at most 20 uV
     - 1.05813 (met)
     - 2.02986 (met)
     - 0.921789 (met)
     - 1.5078 (met)
     - 1.50569 (met)
     - 1.39731 (met)
   * - open_loop_gain
     - at least 94 dB
     - 125.677 (met)
     - 124.514 (met)
     - 129.328 (met)
     - 126.855 (met)
     - 123.932 (met)
     - 121.465 (met)
   * - phase_margin
     - at least 55 deg
     - 74.8513 (met)
     - 69.6874 (met)
     - 69.0148 (met)
     - 69.1536 (met)
     - 75.5129 (met)
     - 75.3091 (met)
   * - startup
     - at most 150 us
     - not measured
     - 29.266 (met)
     - 29.266 (met)
     - 29.266 (met)
     - 29.266 (met)
     - 32.5212 (met)
   * - supply_current
     - at most 500 uA
     - not measured
     - 278.961 (met)
     - 220.337 (met)
     - 283.062 (met)
     - 253.604 (met)
     - 222.808 (met)

Mended before this run
----------------------

- ss_bcs_hot, headroom 80 mV (at least 100): the CMFB tail of the second stage ran short. Fix: the tail is split into a sense and a reference tail with the degeneration between them (192 mV after).
- ss_cold_3v6, noise not measured: the operating point of the two-amplifier deck failed. Fix: one amplifier, whose bridge resistors are made noisy between the two analyses.
- ss_bcs_cold, noise not measured: the operating point failed with gminfactor=3 and itl6=1000. Fix: the solver options are back to ngspice's gmin and source stepping, with itl1=1000.
- ss_bcs_cold, closed_loop gave no figures: with KLU the operating point met a singular matrix in the unpowered start-up amplifier. Fix: closed_loop uses ngspice's sparse solver.
- ss_bcs_cold and ss_cold_3v6, closed_loop gave no figures: ngspice stopped on 'timestep too small' at a phase buffer's output of the start-up amplifier, 6.0 and 6.5 us into the supply ramp. Fix: each phase line carries its wire load of 10 fF; the same deck then ran to its end at both crossings.

Misses and failed runs
----------------------

- function at ss_cold_3v6, not measured: 1 of 1 runs gave no value
- function_typ at ss_cold_3v6, not measured: 1 of 1 runs gave no value
- gain_error_g64 at ss_cold_3v6, not measured: 1 of 1 runs gave no value
- gain_error_g8 at ss_cold_3v6, not measured: 1 of 1 runs gave no value
- startup at ss_cold_3v6, not measured: 1 of 1 runs gave no value
- supply_current at ss_cold_3v6, not measured: 1 of 1 runs gave no value
- run at ss_cold_3v6, closed_loop: ngspice: Error: time reversal (3.6417643e-05->3.641177219e-05) in Icarus Shim VPI!, Error: time reversal (0.000114542643->0.0001145367722) in Icarus Shim VPI! and 2 more; see build/crossings/ss_cold_3v6_closed_loop/spec/closed_loop/ss_cold_3v6/run.log
