violet-chop closed loop: gain in both ranges from the operating point, and start-up at gain 64
.include ../spice/violet_chop.spice
.include sequencer_drive.inc
.include fixture.inc

* KLU is left out here: with it the operating point of the unpowered start-up
* amplifier met a singular matrix and failed at two crossings.

* TIMING
* Three amplifiers run side by side under one sequencer. Window edges sit on
* clock-cycle starts. The sequencer is held in reset until the start-up
* amplifier's supplies are up, and the gain amplifiers wait in phase A.
.param tclk = {1 / 1.2288e6}
.param tedge = {tclk / 4}
.param tchop = {32 * tclk}
.param tramp = 10u
.param trelease = {tedge + 13.5 * tclk}
.param tend = {tedge + 4 * tclk * ceil((tramp + 160u - tedge) / (4 * tclk))}
.param tstep = {tend - 2 * tchop}
.csparam tclk = {tclk}
.csparam tedge = {tedge}
.csparam tchop = {tchop}
.csparam tramp = {tramp}
.csparam tend = {tend}
.csparam tstop = {tend + 1u}

* WINDOW EDGES
* Breakpoints every four clock cycles put a timepoint on each window edge.
vtick tick 0 pulse(0 1 {tedge} 1n 1n {2 * tclk} {4 * tclk})
rtick tick 0 1k

* SUPPLIES
vdda64 vdda64 0 {vdd}
vdda8 vdda8 0 {vdd}
vddd vddd 0 {vddd}
vdda_up vdda_up 0 pwl(0 0 {tramp} {vdd})
vddd_up vddd_up 0 pwl(0 0 {tramp} {vddd})
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 2n} {vddd})

* BRIDGE SIGNALS
* A 2 mV step for the gain amplifiers, 2 mV from the start for the start-up one.
vstep step 0 pwl(0 0 {tstep} 0 {tstep + 100n} 2m)
vheld held 0 2m

* SEQUENCER AND BUFFERS
xlogic 0 rst_n chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw sequencer_drive
xbuffers vddd 0 chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw
+ chop_a chop_b steer_a steer_b dump phase_buffers

* The start-up amplifier's logic ramps with its supplies, so its phases are
* scaled to vddd_up rather than driven at full level into buffers whose
* supply is still low.
bup_chop_a chop_a_up_raw 0 v = v(chop_a_raw) * v(vddd_up) / {vddd}
bup_chop_b chop_b_up_raw 0 v = v(chop_b_raw) * v(vddd_up) / {vddd}
bup_steer_a steer_a_up_raw 0 v = v(steer_a_raw) * v(vddd_up) / {vddd}
bup_steer_b steer_b_up_raw 0 v = v(steer_b_raw) * v(vddd_up) / {vddd}
bup_dump dump_up_raw 0 v = v(dump_raw) * v(vddd_up) / {vddd}
xbuffers_up vddd_up 0 chop_a_up_raw chop_b_up_raw steer_a_up_raw steer_b_up_raw dump_up_raw
+ chop_a_up chop_b_up steer_a_up steer_b_up dump_up phase_buffers

* AMPLIFIERS
x64 vdda64 0 vddd step outp64 outn64 chop_a chop_b steer_a steer_b dump fixture range_bit = 1
x8 vdda8 0 vddd step outp8 outn8 chop_a chop_b steer_a steer_b dump fixture range_bit = 0
xup vdda_up 0 vddd_up held outp_up outn_up chop_a_up chop_b_up steer_a_up steer_b_up dump_up fixture range_bit = 1

* Outputs near mid-supply for the first Newton steps: without them the
* operating point of the two gain amplifiers failed at slow_cold.
.nodeset v(outp64) = {vdd / 2} v(outn64) = {vdd / 2} v(outp8) = {vdd / 2} v(outn8) = {vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp64 outn64 outp8 outn8 outp_up outn_up vdda64#branch
tran 50n $&tstop
let out64 = v(outp64) - v(outn64)
let out8 = v(outp8) - v(outn8)
let out_up = v(outp_up) - v(outn_up)
wrdata closed_loop.txt out64 out8 out_up i(vdda64)
let end_time = tend
let period = tchop
let ramp_end = tramp
let stride = 4 * tclk
let grid = tedge
print end_time period ramp_end stride grid > settings.txt
.endc
.end
