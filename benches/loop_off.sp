violet-chop loop off: gain 64 and chop ripple with rrl low, from the operating point
.include ../spice/violet_chop.spice
.include sequencer_drive.inc
.include fixture.inc
.option klu

* TIMING
* Without the ripple loop the chop-period average settles within a period of
* the reset release. The window before the step is the second period, the
* step comes at the start of the third and the window after is the fourth.
.param tclk = {1 / 1.2288e6}
.param tedge = {tclk / 4}
.param tchop = {32 * tclk}
.param trelease = {tedge + 2.5 * tclk}
.param tstep = {tedge + 2 * tchop + tclk / 2}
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
vtick tick 0 pwl(0 0 {tstep - tchop} 0 {tstep} 1 {tend - tchop} 0 {tend} 1)
rtick tick 0 1k

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 2n} {vddd})
vstep step 0 pwl(0 0 {tstep} 0 {tstep + 100n} 2m)

xlogic 0 rst_n chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw rrl_sample_raw sequencer_drive
xbuffers vddd 0 chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw
+ chop_a chop_b steer_a steer_b dump rrl_sample_raw rrl_sample phase_buffers
xamp vdda 0 vddd step outp outn chop_a chop_b steer_a steer_b dump rrl_sample fixture range_bit = 1 rrl_bit = 0
.nodeset v(outp) = {vdd / 2} v(outn) = {vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set xtrtol=7
optran 0 1 1 10n 40u 10u
save outp outn
* Icarus can't step back, so a rejected step that ends on a clock edge stops
* the run, hence the 100 ns limit of the other chopped decks.
tran 200n $&tstop 0 100n
let out = v(outp) - v(outn)
wrdata loop_off.txt out
let step_time = tstep
let end_time = tend
let period = tchop
print step_time end_time period > settings.txt
.endc
.end
