violet-chop closed loop: start-up at gain 64 after a 10 us supply ramp
* The closed_loop command puts the kit, the cells, the SPICE levels above
* them, the sequencer and the fixture below the title line.
*
* KLU is left out here: with it the operating point of the unpowered
* amplifier met a singular matrix and failed at two crossings.

* TIMING
* The sequencer is held in reset until the supplies are up, so the amplifier
* starts in phase A. The run covers the 150 us of the start-up row after the
* ramp and ends on a clock-cycle start.
.param tclk = {1 / 1.2288e6}
.param tedge = {tclk / 4}
.param tchop = {32 * tclk}
.param tramp = 10u
.param trelease = {tedge + 13.5 * tclk}
.param tend = {tedge + 4 * tclk * ceil((tramp + 160u - tedge) / (4 * tclk))}
.csparam tchop = {tchop}
.csparam tclk = {tclk}
.csparam tedge = {tedge}
.csparam tramp = {tramp}
.csparam trelease = {trelease}
.csparam tend = {tend}
.csparam tstop = {tend + 1u}

vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 2n} {vddd})
vheld held 0 2m

* RAMP STEPS
* Corners every 5 ns from 2 to 8 us, where the logic supply passes the level
* shifters' thresholds. With the ripple loop's two shifters added the run
* stopped there on 'timestep too small' at 25 ns steps, and ran on at 10 ns.
vramp_steps ramp_steps 0 pulse(0 1 2u 4.9n 4.9n 0.1n 10n 600)
rramp_steps ramp_steps 0 1k

* The logic ramps with its supply, so the sequencer's phases are scaled to
* vddd rather than driven at full level into buffers whose supply is still
* low.
xlogic 0 rst_n chop_a_full chop_b_full steer_a_full steer_b_full dump_full rrl_sample_full sequencer_drive
bchop_a chop_a_raw 0 v = v(chop_a_full) * v(vddd) / {vddd}
bchop_b chop_b_raw 0 v = v(chop_b_full) * v(vddd) / {vddd}
bsteer_a steer_a_raw 0 v = v(steer_a_full) * v(vddd) / {vddd}
bsteer_b steer_b_raw 0 v = v(steer_b_full) * v(vddd) / {vddd}
bdump dump_raw 0 v = v(dump_full) * v(vddd) / {vddd}
brrl_sample rrl_sample_raw 0 v = v(rrl_sample_full) * v(vddd) / {vddd}
xbuffers vddd 0 chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw
+ chop_a chop_b steer_a steer_b dump rrl_sample_raw rrl_sample phase_buffers
xamp vdda 0 vddd held outp outn chop_a chop_b steer_a steer_b dump rrl_sample fixture range_bit = 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice cuts trtol to 1 for XSPICE devices; its analog default of 7 saves
* a third of the timepoints. The largest step is 25 ns: the kit buffers, on a
* logic supply near 0.65 V during the ramp, stopped the run on 'timestep too
* small' with 200 ns at slow_cold and with 50 ns at slow MOS, -20 C and 3.6 V.
set xtrtol=7
save outp outn
tran 25n $&tstop
let out = v(outp) - v(outn)
wrdata closed_loop.txt out
let end_time = tend
let period = tchop
let ramp_end = tramp
let stride = 4 * tclk
let grid = tedge
* The sequencer restarts in cycle 2, so its chop periods end, and rrl_sample
* falls, 2 clock cycles before the release and every period after.
let boundary = trelease - 2 * tclk
print end_time period ramp_end stride grid boundary > settings.txt
.endc
.end
