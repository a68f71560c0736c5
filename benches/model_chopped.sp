violet-chop model: chopped step response of one range at the committed codes
* The model command puts the kit, the cells, the SPICE levels above them, the
* fixture and range_bit (1: gain 64, 0: gain 8) below the title line.
.option klu

* TIMING
* As benches/trim_chopped.sp, with one amplifier a deck so that both ranges
* can run side by side. The operating point is solved at the committed codes.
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
.csparam swing = {vddd}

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

* SUPPLIES AND BRIDGE STEP
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 2n} {vddd})
vstep step 0 pwl(0 0 {tstep} 0 {tstep + 100n} 2m)

* SEQUENCER AND AMPLIFIER
* In the order of benches/model_held.sp, so that a mismatch sample draws the
* same devices in both.
xlogic 0 rst_n chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw rrl_sample_raw sequencer_drive
xbuffers vddd 0 chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw
+ chop_a chop_b steer_a steer_b dump rrl_sample_raw rrl_sample phase_buffers
xamp vdda 0 vddd step outp outn chop_a chop_b steer_a steer_b dump rrl_sample fixture range_bit = {range_bit}
.nodeset v(outp) = {vdd / 2} v(outn) = {vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set xtrtol=7
optran 0 1 1 10n 40u 10u
save outp outn steer_a steer_b xamp.xdut.xamplifier.xrrl.int_out xamp.xdut.xamplifier.xrrl.hold xamp.xdut.xamplifier.xrrl.ref
* Icarus can't step back, so a rejected step that ends on a clock edge stops
* the run. With 200 ns steps that happened in mismatch runs at the first
* steering edge after each rrl_sample, hence the 100 ns limit.
tran 200n $&tstop 0 100n
let out = v(outp) - v(outn)
let steering = (v(steer_a) - v(steer_b)) / swing
wrdata chopped.txt out steering
* The ripple-reduction loop's integrator and hold, for the hold's behaviour in place
let integrator = v(xamp.xdut.xamplifier.xrrl.int_out) - v(xamp.xdut.xamplifier.xrrl.ref)
let held = v(xamp.xdut.xamplifier.xrrl.hold) - v(xamp.xdut.xamplifier.xrrl.ref)
wrdata loop.txt integrator held
let step_time = tstep
let end_time = tend
let period = tchop
print step_time end_time period > settings.txt
.endc
.end
