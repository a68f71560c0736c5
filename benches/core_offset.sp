violet-chop core_offset: residual offset of the input stage alone, chopped, outputs held

* TIMING
* Half-cycles of the 1.2288 MHz clock, 64 a chop period, as the sequencer
* places them. Chopping starts at the end of phase A (half-cycle 31) at tstart.
* The first two periods settle and the last two are averaged.
.param half = {0.5 / 1.2288e6}
.param tchop = {64 * half}
.param edge = 3n
.param tstart = {4 * half}
.param tend = {tstart + 4 * tchop}
.csparam tchop = {tchop}
.csparam tend = {tend}
.csparam tstop = {tend + 1u}

* REFERENCE
* Each level comes from a device of the bias cell's own size at its 7.5 uA,
* so that it tracks the corner as the bias does.
.param iref = 7.5u

vdda vdda 0 {vdd}

xbp vbp vbp vdda vdda sg13_hv_pmos w=50u l=5u ng=1 m=1
ibp vbp 0 {iref}
xbn vbn vbn 0 0 sg13_hv_nmos w=18.75u l=8u ng=1 m=1
ibn vdda vbn {iref}
xcn vcn vcn 0 0 sg13_hv_nmos w=1.5u l=4u ng=1 m=1
icn vdda vcn {iref}

* GM3 TAIL SHARE
* The ripple-reduction loop's Gm3 keeps its Iref/2 tail on in both modes and
* splits it between the folding nodes, so each node takes Iref/4 from a quarter
* of the vbp device.
xshare_f1 f1 vbp vdda vdda sg13_hv_pmos w=12.5u l=5u ng=1 m=1
xshare_f2 f2 vbp vdda vdda sg13_hv_pmos w=12.5u l=5u ng=1 m=1

* STEERING RAILS
xvon_n von_n von_n 0 0 sg13_hv_nmos w=0.45u l=4u ng=1 m=1
ivon_n vdda von_n {iref}
xvoff_n vdda von_n voff_n 0 sg13_hv_nmos w=3.75u l=0.5u ng=1 m=1
ivoff_n voff_n 0 {iref}
xvon_p von_p von_p vdda vdda sg13_hv_pmos w=4u l=4u ng=1 m=1
ivon_p von_p 0 {iref}
xvoff_p 0 von_p voff_p vdda sg13_hv_pmos w=15u l=0.5u ng=1 m=1
ivoff_p vdda voff_p {iref}
cvon_n von_n 0 5p
cvoff_n voff_n 0 5p
cvon_p vdda von_p 5p
cvoff_p vdda voff_p 5p

* PHASES
* 0 to 1 with 3 ns edges, timed at their midpoints. The reset state is phase A:
* chop_a and steer_a high, the rest low.
vchop_a chop_a 0 pulse(1 0 {tstart + half - edge / 2} {edge} {edge} {33 * half - edge} {tchop})
vchop_b chop_b 0 pulse(0 1 {tstart + 2 * half - edge / 2} {edge} {edge} {31 * half - edge} {tchop})
vsteer_a steer_a 0 pulse(1 0 {tstart - edge / 2} {edge} {edge} {35 * half - edge} {tchop})
vsteer_b steer_b 0 pulse(0 1 {tstart + 3 * half - edge / 2} {edge} {edge} {29 * half - edge} {tchop})
vdump dump 0 pulse(0 1 {tstart - edge / 2} {edge} {edge} {3 * half - edge} {tchop / 2})

* DRIVERS
* Full swing for the input choppers, the swing drivers' rails for the steering
* gates, each through the driving stage's output resistance.
bca ca_drive 0 v = {vdd} * v(chop_a)
bca_b ca_b_drive 0 v = {vdd} * (1 - v(chop_a))
bcb cb_drive 0 v = {vdd} * v(chop_b)
bcb_b cb_b_drive 0 v = {vdd} * (1 - v(chop_b))
bsa_n sa_n_drive 0 v = v(voff_n) + (v(von_n) - v(voff_n)) * v(steer_a)
bsb_n sb_n_drive 0 v = v(voff_n) + (v(von_n) - v(voff_n)) * v(steer_b)
bdx_n dx_n_drive 0 v = v(voff_n) + (v(von_n) - v(voff_n)) * v(dump)
bsa_p sa_p_drive 0 v = v(voff_p) + (v(von_p) - v(voff_p)) * v(steer_a)
bsb_p sb_p_drive 0 v = v(voff_p) + (v(von_p) - v(voff_p)) * v(steer_b)
bdx_p dx_p_drive 0 v = v(voff_p) + (v(von_p) - v(voff_p)) * v(dump)
rca ca_drive ca 1k
rca_b ca_b_drive ca_b 1k
rcb cb_drive cb 1k
rcb_b cb_b_drive cb_b 1k
rsa_n sa_n_drive sa_n 1k
rsb_n sb_n_drive sb_n 1k
rdx_n dx_n_drive dx_n 1k
rsa_p sa_p_drive sa_p 1k
rsb_p sb_p_drive sb_p 1k
rdx_p dx_p_drive dx_p 1k

* BRIDGE
* vdda/2 plus and minus half of v(sig), each side through 1 kOhm
vsig sig 0 0
bpos pos 0 v = {vdd / 2} + 0.5 * v(sig)
bneg neg 0 v = {vdd / 2} - 0.5 * v(sig)
rpos pos inp 1k
rneg neg inn 1k

* FEEDBACK TAPS
* The gain-64 taps of the 128 kOhm string, its outputs at vdda/2: 2 kOhm
* between the taps and 63 kOhm from each to its output.
vmid mid 0 {vdd / 2}
rfbp mid fbp 63k
rfbn mid fbn 63k
rtaps fbp fbn 2k

* HELD OUTPUTS
* At the second stage's gate level: its input device on the current of its
* load. The sources read the outputs' current.
xhold_p hold hold vdda vdda sg13_hv_pmos w=20u l=1u ng=1 m=1
xhold_n hold vbn 0 0 sg13_hv_nmos w=75u l=8u ng=1 m=1
vo1 o1 hold 0
vo2 o2 hold 0

* COMMON MODE
* The CMFB's part: vtop integrates the outputs' common-mode current to zero,
* about 2 kHz of loop bandwidth, far below the chop rate.
bcm 0 vtop i = i(vo1) + i(vo2)
cvtop vtop 0 10n
.nodeset v(vtop) = {vdd - 1}

xinput vdda 0 inp inn fbp fbn o1 o2 ca ca_b cb cb_b sa_n sb_n dx_n sa_p sb_p dx_p
+ vbp vbn vcn vtop f1 f2 input_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRANSCONDUCTANCE
* Held in phase A, 100 uV each way on the bridge. The current out of o2 less
* that out of o1 counts, so a positive input gives a positive current.
dc vsig -100u 100u 100u
let through = i(vo2) - i(vo1)
let gm = (through[2] - through[0]) / 200u
print gm > gm.txt

* CHOPPED
save i(vo1) i(vo2)
tran 20n $&tstop
let through = i(vo2) - i(vo1)
wrdata core_offset.txt through
let end_time = tend
let period = tchop
let transconductance = dc1.gm
print end_time period transconductance > settings.txt
.endc
.end
