violet-chop model: the ripple-reduction loop alone, sensed edges against correction current
* The model command puts the kit, the cells, the SPICE levels above them, the
* fixture, folding (the folding nodes' level at the held operating point, V),
* periods and the source vdrive (the differential output that rrl senses, V)
* below the title line. vdrive changes at the start of each phase: to -e/2 as
* steer_a rises and to +e/2 as steer_b rises, so that each chop period carries
* one A-to-B edge e.
.option klu

* TIMING
* The sequencer's half-cycle grid, period k from tfirst + k * tchop. Before
* tfirst the phases hold their reset state: steer_a and rrl_sample high.
.param tclk = {1 / 1.2288e6}
.param half = {tclk / 2}
.param tchop = {32 * tclk}
.param edge = 1n
.param tfirst = 2u
.csparam tchop = {tchop}
.csparam tfirst = {tfirst}
.csparam tstop = {tfirst + periods * tchop + half}

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xbias vdda 0 vbp vbn vcn von_n voff_n von_p voff_p por bias
.nodeset v(vbp) = {vdd - 1}

* PHASES
* From the logic as the sequencer drives them, timed at their midpoints, and
* through the kit buffers, level shifters and steering drivers of the
* amplifier, so that the sense and hold switches see their own edges and the
* hold its dummy's timing.
vsteer_a steer_a_dac 0 pulse({vddd} 0 {tfirst + 31 * half - edge / 2} {edge} {edge} {35 * half - edge} {tchop})
vsteer_b steer_b_dac 0 pulse(0 {vddd} {tfirst + 34 * half - edge / 2} {edge} {edge} {29 * half - edge} {tchop})
vsample sample_dac 0 pulse({vddd} 0 {tfirst + half - edge / 2} {edge} {edge} {63 * half - edge} {tchop})
rout_steer_a steer_a_dac steer_a_raw 1k
rout_steer_b steer_b_dac steer_b_raw 1k
rout_sample sample_dac sample_raw 1k
xbuffer_steer_a steer_a steer_a_raw vddd 0 sg13g2_buf_1
xbuffer_steer_b steer_b steer_b_raw vddd 0 sg13g2_buf_1
xbuffer_sample sample sample_raw vddd 0 sg13g2_buf_1
cw_steer_a steer_a 0 10f
cw_steer_b steer_b 0 10f
cw_sample sample 0 10f
xshift_steer_a steer_a steer_a_hv steer_a_hv_b vdda vddd 0 level_shifter
xdrive_sa_n steer_a_hv_b sa_n von_n voff_n 0 swing_driver
xdrive_sa_p steer_a_hv sa_p voff_p von_p 0 swing_driver
xshift_steer_b steer_b steer_b_hv steer_b_hv_b vdda vddd 0 level_shifter
xdrive_sb_n steer_b_hv_b sb_n von_n voff_n 0 swing_driver
xdrive_sb_p steer_b_hv sb_p voff_p von_p 0 swing_driver
xshift_sample sample sample_hv sample_hv_b vdda vddd 0 level_shifter
xshift_rrl vddd rrl_on rrl_off vdda vddd 0 level_shifter

* OUTPUTS
boutp outp 0 v = {vdd / 2} + 0.5 * v(drive)
boutn outn 0 v = {vdd / 2} - 0.5 * v(drive)

* FOLDING NODES
* Held at their level, so the correction is the current into vf1 less vf2
vf1 f1 0 {folding}
vf2 f2 0 {folding}

xrrl vdda 0 outp outn f1 f2 vbp vbn steer_a_hv steer_b_hv sample_hv sample_hv_b rrl_off por rrl

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save drive i(vf1) i(vf2) xrrl.int_out xrrl.hold xrrl.ref
tran 20n $&tstop 0 20n
let correction = i(vf1) - i(vf2)
let integrator = v(xrrl.int_out) - v(xrrl.ref)
let held = v(xrrl.hold) - v(xrrl.ref)
let out = v(drive)
* Timepoints closer than wrdata's digits would print as a falling time
linearize correction integrator held out
wrdata rrl.txt correction integrator held out
let first = tfirst
let period = tchop
print first period > settings.txt
.endc
.end
