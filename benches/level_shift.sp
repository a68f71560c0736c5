violet-chop level shift: the five phases through their kit buffers, level shifters and swing drivers into the input stage
.include sequencer_drive.inc

* TIMING
* One chop period on the sequencer's half-cycle grid, shortened to 16 steps
* with the edges in the sequencer's order: chop_a 1 to 8, steer_a 2 to 7,
* dump 7 to 10 and 15 to 2, chop_b 9 to 16, steer_b 10 to 15. It starts from
* the operating point of step 15, in the dump with chop_b on, so that the
* input pairs' gates start at vdda/2.
.param half = {0.5 / 1.2288e6}
.param tfirst = 200n
.param tedge = 1n
.param tend = {tfirst + 17 * half}
.csparam half = {half}
.csparam tfirst = {tfirst}
.csparam tend = {tend}
.csparam high = {vdd}
.csparam low = {vddd}

* LOGIC
* Each phase comes from a source with the sequencer's 1 ns edges behind the
* 1 kOhm of its gate, into the phase buffers.
.func at(k) {tfirst + k * half}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

vchop_a chop_a_gate 0 pwl(0 0 {at(1)} 0 {at(1) + tedge} {vddd} {at(8)} {vddd} {at(8) + tedge} 0)
vchop_b chop_b_gate 0 pwl(0 {vddd} {at(0)} {vddd} {at(0) + tedge} 0 {at(9)} 0 {at(9) + tedge} {vddd}
+ {at(16)} {vddd} {at(16) + tedge} 0)
vsteer_a steer_a_gate 0 pwl(0 0 {at(2)} 0 {at(2) + tedge} {vddd} {at(7)} {vddd} {at(7) + tedge} 0)
vsteer_b steer_b_gate 0 pwl(0 0 {at(10)} 0 {at(10) + tedge} {vddd} {at(15)} {vddd} {at(15) + tedge} 0)
vdump dump_gate 0 pwl(0 {vddd} {at(2)} {vddd} {at(2) + tedge} 0 {at(7)} 0 {at(7) + tedge} {vddd}
+ {at(10)} {vddd} {at(10) + tedge} 0 {at(15)} 0 {at(15) + tedge} {vddd})
rchop_a chop_a_gate chop_a_raw 1k
rchop_b chop_b_gate chop_b_raw 1k
rsteer_a steer_a_gate steer_a_raw 1k
rsteer_b steer_b_gate steer_b_raw 1k
rdump dump_gate dump_raw 1k

xbuffers vddd 0 chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw
+ chop_a chop_b steer_a steer_b dump 0 rrl_sample phase_buffers

* SHIFTERS AND DRIVERS
* Wired as in the switch drivers.
xshift_chop_a chop_a ca ca_b vdda vddd 0 level_shifter
xshift_chop_b chop_b cb cb_b vdda vddd 0 level_shifter

xshift_steer_a steer_a steer_a_hv steer_a_hv_b vdda vddd 0 level_shifter
xdrive_sa_n steer_a_hv_b sa_n von_n voff_n 0 swing_driver
xdrive_sa_p steer_a_hv sa_p voff_p von_p 0 swing_driver

xshift_steer_b steer_b steer_b_hv steer_b_hv_b vdda vddd 0 level_shifter
xdrive_sb_n steer_b_hv_b sb_n von_n voff_n 0 swing_driver
xdrive_sb_p steer_b_hv sb_p voff_p von_p 0 swing_driver

xshift_dump dump dump_hv dump_hv_b vdda vddd 0 level_shifter
xdrive_dx_n dump_hv_b dx_n von_n voff_n 0 swing_driver
xdrive_dx_p dump_hv dx_p voff_p von_p 0 swing_driver

* ROUTES TO THE CORE
* About 100 um from the drivers to the drawn core at 0.1 fF/um. The core's
* own wiring comes with its extraction.
cw_ca ca 0 10f
cw_ca_b ca_b 0 10f
cw_cb cb 0 10f
cw_cb_b cb_b 0 10f
cw_sa_n sa_n 0 10f
cw_sa_p sa_p 0 10f
cw_sb_n sb_n 0 10f
cw_sb_p sb_p 0 10f
cw_dx_n dx_n 0 10f
cw_dx_p dx_p 0 10f

* RIPPLE LOOP DEMODULATOR
* Two switch gates on each steering line, their channels at the loop's
* reference level.
vdemod demod 0 0.9
xdemod_a1 demod steer_a_hv demod 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xdemod_a2 demod steer_a_hv demod 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xdemod_b1 demod steer_b_hv demod 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xdemod_b2 demod steer_b_hv demod 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* INPUT STAGE
* The gates that the phases drive, with the stage biased as in the amplifier.
* The bridge and the divider taps sit at vdda/2 behind 1 kOhm. The first-stage
* outputs are held at their operating level, and vtop, which the CMFB sets in
* the amplifier, follows vbp, so the top sources carry about the reference
* current and the held outputs take the difference. Each folding node also
* takes the Iref/4 that Gm3's tail puts there, from a quarter of a vbp device.
xbias vdda 0 vbp vbn vcn von_n voff_n von_p voff_p por bias
vmid mid 0 {vdd / 2}
rinp mid inp 1k
rinn mid inn 1k
rfbp mid fbp 1k
rfbn mid fbn 1k
vo1 o1 0 {vdd - 1.05}
vo2 o2 0 {vdd - 1.05}
etop vtop 0 vbp 0 1
xshare_f1 f1 vbp vdda vdda sg13_hv_pmos w=12.5u l=5u ng=1 m=1
xshare_f2 f2 vbp vdda vdda sg13_hv_pmos w=12.5u l=5u ng=1 m=1
xinput vdda 0 inp inn fbp fbn o1 o2 ca ca_b cb cb_b sa_n sb_n dx_n sa_p sb_p dx_p
+ vbp vbn vcn vtop f1 f2 input_stage
.nodeset v(vbp) = {vdd - 1}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw chop_a chop_b steer_a steer_b dump
+ ca ca_b cb cb_b sa_n sa_p sb_n sb_p dx_n dx_p von_n voff_n von_p voff_p
tran 10p $&tend 0 2n
wrdata level_shift.txt v(chop_a_raw) v(chop_b_raw) v(steer_a_raw) v(steer_b_raw) v(dump_raw)
+ v(chop_a) v(chop_b) v(steer_a) v(steer_b) v(dump)
+ v(ca) v(ca_b) v(cb) v(cb_b) v(sa_n) v(sa_p) v(sb_n) v(sb_p) v(dx_n) v(dx_p)
+ v(von_n) v(voff_n) v(von_p) v(voff_p)
let first_edge = tfirst
let step = half
let vdda_level = high
let vddd_level = low
print first_edge step vdda_level vddd_level > settings.txt
.endc
.end
