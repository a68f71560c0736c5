violet-chop model fit: open-loop gains held in phase A, one range at the committed codes
* The model command puts the kit, the cells, the SPICE levels above them, the
* fixture and range_bit (1: gain 64, 0: gain 8) below the title line.
*
* As benches/loop_gain.sp: the loop closes through outp/outn between the
* amplifier and the divider, and Middlebrook's double injection there gives
* the loop gain T. A third run drives the bridge with the injection off and
* gives the closed-loop gain G. With the fixture's bridge and load,
* T = Af * beta and G = Ab / (1 + T), where Ab and Af are the open-loop gains
* from the bridge pair and from the feedback pair, so Ab = G * (1 + T) and
* Af = T / beta, beta read in place as (fbp - fbn) / (outp - outn).
* The operating point without signal gives the first-stage offset.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsig sig 0 dc 0 ac 0
xbridge vdda 0 sig inp inn bridge noisy = 0
xpins vddd 0 range trim64_4 trim64_3 trim64_2 trim64_1 trim64_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0 rrl
+ static_pins range_bit = {range_bit}

xamp vdda 0 vddd inp inn ap an fbp fbn cm vddd 0 vddd 0 0 range
+ trim64_4 trim64_3 trim64_2 trim64_1 trim64_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0
+ rng rng_b c64_4 c64_4b c64_3 c64_3b c64_2 c64_2b c64_1 c64_1b c64_0 c64_0b
+ c8_4 c8_4b c8_3 c8_3b c8_2 c8_2b c8_1 c8_1b c8_0 c8_0b vddd rrl chop_amplifier

* INJECTION
vzp bp ap dc 0 ac 0
vzn bn an dc 0 ac 0
izp 0 bp dc 0 ac 0
izn 0 bn dc 0 ac 0

xdivider bp bn fbp fbn cm rng rng_b c64_4 c64_4b c64_3 c64_3b c64_2 c64_2b c64_1 c64_1b c64_0 c64_0b
+ c8_4 c8_4b c8_3 c8_3b c8_2 c8_2b c8_1 c8_1b c8_0 c8_0b vdda 0 feedback_divider
cloadp bp 0 10p
cloadn bn 0 10p
.nodeset v(ap) = {vdd / 2} v(an) = {vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out = v(ap) - v(an)
print out > held_op.txt

* LOOP GAIN
alter vzp ac = 0.5
alter vzn ac = -0.5
ac dec 5 0.01 10meg
let amplifier = v(ap) - v(an)
let load = v(bp) - v(bn)
let feedback = v(fbp) - v(fbn)
wrdata diff_voltage.txt amplifier load feedback
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 0.5
alter izn ac = -0.5
ac dec 5 0.01 10meg
let back = i(vzp) - i(vzn)
wrdata diff_current.txt back

* CLOSED LOOP FROM THE BRIDGE
alter izp ac = 0
alter izn ac = 0
alter vsig ac = 1
ac dec 5 0.01 10meg
let closed = v(bp) - v(bn)
let bridge = v(inp) - v(inn)
wrdata closed.txt closed bridge
.endc
.end
