violet-chop closed loop: gain in one range from the operating point
* The closed_loop command puts the kit, the cells, the SPICE levels above them,
* the sequencer, the fixture and range_bit (1: gain 64, 0: gain 8) below the
* title line.
.option klu

* TIMING
* From the operating point in phase A, chopping starts at the reset release.
* Every window runs from the end of one rrl_sample half-cycle to the next, so
* it holds one correction of the ripple loop. A chop-period average still
* carries the closed loop's time constant times the change of the ripple
* amplitude from the period before, and from the operating point that change
* rings down by a factor of about -0.4 a period: without signal, at tt in the
* offset run of the CI run of commit af2ea62 (schematic), the third, fourth
* and fifth periods averaged +0.133, +0.021 and +0.067 mV, so a window pair
* two periods apart starting after two samples read the gain-64 step 0.05%
* low. The loop therefore takes four samples before the window ahead of the
* step, which leaves about a sixth of that. The step comes at the start of the next period,
* whose phase A the loop does not sense, and the window after the step is the
* whole period that follows the step's own.
.param tclk = {1 / 1.2288e6}
.param tedge = {tclk / 4}
.param tchop = {32 * tclk}
.param trelease = {tedge + 2.5 * tclk}
.param tstep = {tedge + 5 * tchop + tclk / 2}
.param tend = {tstep + 2 * tchop}
.csparam tchop = {tchop}
.csparam tstep = {tstep}
.csparam tend = {tend}
.csparam tstop = {tend + 1u}

* SAMPLE EDGE BREAKPOINTS
* Corners just before the clock edge that starts steer_a, the first after
* rrl_sample falls, where a rejected step stopped runs on Icarus's time
* reversal even at the 100 ns limit.
vsample_edge sample_edge 0 pulse(0 1 {tedge + tclk - 2n} 0.5n 0.5n 0.5n {tchop})
rsample_edge sample_edge 0 1k

* WINDOW EDGES
* Corners of this source put a timepoint on each window edge.
vtick tick 0 pwl(0 0 {tstep - tchop} 0 {tstep} 1 {tend - tchop} 0 {tend} 1)
rtick tick 0 1k

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 2n} {vddd})
vstep step 0 pwl(0 0 {tstep} 0 {tstep + 100n} 2m)

xlogic 0 rst_n chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw rrl_sample_raw sequencer_drive
xbuffers vddd 0 chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw
+ chop_a chop_b steer_a steer_b dump rrl_sample_raw rrl_sample phase_buffers
xamp vdda 0 vddd step outp outn chop_a chop_b steer_a steer_b dump rrl_sample fixture range_bit = {range_bit}
.nodeset v(outp) = {vdd / 2} v(outn) = {vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice cuts trtol to 1 for XSPICE devices. Its analog default of 7, with
* a 200 ns largest step, halves the timepoints and moved the gains at tt by
* under 2e-6.
set xtrtol=7
* Plain Newton from the nodesets fails on an interpolator node that only off
* switches reach, so ngspice starts with gmin stepping, then source stepping,
* and where both fail ramps the supplies over 10 us in a 40 us transient whose
* end is the operating point. At slow_cold both steppings failed here.
optran 0 1 1 10n 40u 10u
save outp outn vdda#branch
* Icarus can't step back, so a rejected step that ends on a clock edge stops
* the run. With 200 ns steps that happened in mismatch runs at the first
* steering edge after each rrl_sample, hence the 100 ns limit.
tran 200n $&tstop 0 100n
let out = v(outp) - v(outn)
wrdata closed_loop.txt out i(vdda)
let step_time = tstep
let end_time = tend
let period = tchop
print step_time end_time period > settings.txt
.endc
.end
