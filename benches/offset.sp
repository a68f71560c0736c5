violet-chop offset: residual input offset and chop ripple, inputs balanced
.include ../spice/violet_chop.spice
.include sequencer_drive.inc
.include fixture.inc
.option klu

* TIMING
* From the operating point in phase A, chopping starts at the reset release.
* Each period runs from the end of one rrl_sample half-cycle to the next, so
* it holds one correction of the ripple loop. A period's average carries the
* closed loop's time constant times the change of the ripple from the period
* before, so the loop takes three samples and the last two periods are
* averaged. Over six mismatch samples at tt the third period's average lay up
* to 6 uV off at the input and the fourth and fifth within 2.7 uV.
.param tclk = {1 / 1.2288e6}
.param tedge = {tclk / 4}
.param tchop = {32 * tclk}
.param trelease = {tedge + 2.5 * tclk}
.param tend = {tedge + 5 * tchop + tclk / 2}
.csparam tchop = {tchop}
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
vtick tick 0 pwl(0 0 {tend - 2 * tchop} 0 {tend - tchop} 1 {tend} 0)
rtick tick 0 1k

* RANGE AND LOOP
* Gain 64 with the ripple loop on, unless the run's parameters choose gain 8
* or the loop off (make datasheet runs both).
.param offset_range = 1
.param offset_rrl = 1
.csparam offset_gain = {8 + 56 * offset_range}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 2n} {vddd})
vsig sig 0 0

xlogic 0 rst_n chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw rrl_sample_raw sequencer_drive
xbuffers vddd 0 chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw
+ chop_a chop_b steer_a steer_b dump rrl_sample_raw rrl_sample phase_buffers
xamp vdda 0 vddd sig outp outn chop_a chop_b steer_a steer_b dump rrl_sample fixture range_bit = {offset_range} rrl_bit = {offset_rrl}
.nodeset v(outp) = {vdd / 2} v(outn) = {vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice cuts trtol to 1 for XSPICE devices. Its analog default of 7, with
* a 200 ns largest step, halves the timepoints and moved the offset at tt by
* 0.06 uV.
set xtrtol=7
* Plain Newton from the nodesets fails on an interpolator node that only off
* switches reach, so ngspice starts with gmin stepping, then source stepping,
* and where both fail ramps the supplies over 10 us in a 40 us transient whose
* end is the operating point. At slow_cold both steppings failed here.
optran 0 1 1 10n 40u 10u
save outp outn
* Icarus can't step back, so a rejected step that ends on a clock edge stops
* the run. With 200 ns steps that happened in mismatch runs at the first
* steering edge after each rrl_sample, hence the 100 ns limit.
tran 200n $&tstop 0 100n
let out = v(outp) - v(outn)
wrdata offset.txt out
let end_time = tend
let period = tchop
let gain = offset_gain
print end_time period gain > settings.txt
.endc
.end
