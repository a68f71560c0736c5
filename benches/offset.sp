violet-chop offset: residual input offset and chop ripple, inputs balanced
.include ../spice/violet_chop.spice
.include sequencer_drive.inc
.include fixture.inc
.option klu

* TIMING
* From the operating point in phase A, chopping starts at the reset release.
* The first two periods settle, the last two are averaged.
.param tclk = {1 / 1.2288e6}
.param tedge = {tclk / 4}
.param tchop = {32 * tclk}
.param trelease = {tedge + 2.5 * tclk}
.param tend = {tedge + 4 * tclk + 4 * tchop}
.csparam tchop = {tchop}
.csparam tend = {tend}
.csparam tstop = {tend + 1u}

* WINDOW EDGES
vtick tick 0 pulse(0 1 {tedge} 1n 1n {2 * tclk} {4 * tclk})
rtick tick 0 1k

* RANGE
* Gain 64 unless a corner's parameters choose gain 8.
.param offset_range = 1
.csparam offset_gain = {8 + 56 * offset_range}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 2n} {vddd})
vsig sig 0 0

xlogic 0 rst_n chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw sequencer_drive
xbuffers vddd 0 chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw
+ chop_a chop_b steer_a steer_b dump phase_buffers
xamp vdda 0 vddd sig outp outn chop_a chop_b steer_a steer_b dump fixture range_bit = {offset_range}
.nodeset v(outp) = {vdd / 2} v(outn) = {vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Newton from the nodesets first, and where that fails a power-up: the
* supplies ramp over 10 us in a 40 us transient whose end is the operating
* point. At slow_cold ngspice's gmin and source stepping failed here.
optran 1 0 0 10n 40u 10u
save outp outn
tran 50n $&tstop
let out = v(outp) - v(outn)
wrdata offset.txt out
let end_time = tend
let period = tchop
let gain = offset_gain
print end_time period gain > settings.txt
.endc
.end
