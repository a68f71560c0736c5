violet-chop trim: gain of both ranges at every code, held in phase A
* The trim command puts the kit, the cells and the SPICE levels above them
* below the title line.
.option klu

* OPERATING POINT
* The operating point at code 16 without signal is written out first: the
* chopped runs of the same circuit start from it as a nodeset. The ripple loop
* is held in reset (rrl low), so its hold sits on the loop's reference and Gm3
* adds equal currents on both sides: in phase A the loop senses nothing, and
* running, its integrator has no DC path but the picoampere leak. In the CI run
* of commit af2ea62 the model command's run of this deck with the loop running
* failed its operating point at slow_cold and fast_cold, where the 40 us
* ramp ended with the integrator still drifting (100 mV below its reference).

* SWEEP ORDER
* One DC sweep of the index visits every code, first without and then with the
* 2 mV bridge step, and each point starts from its neighbour's solution. Only
* the first point, code 16 without signal, starts cold: cold operating points
* at other codes or with the step did not converge under mismatch. Each index
* step moves the code by one or flips only its top bit (31 to 15, 15 to 31).
vindex index 0 0
rindex index 0 1k
bcode code 0 v = v(index) < 15.5 ? 16 + v(index) : v(index) < 31.5 ? 31 - v(index) :
+ v(index) < 47.5 ? v(index) - 32 : 79 - v(index)
bsig sig 0 v = v(index) > 31.5 ? 2m : 0

* SWEPT PINS
* As the fixture's static pins, with both codes taken from v(code).
.subckt swept_pins vddd vssa code range trim64_4 trim64_3 trim64_2 trim64_1 trim64_0
+ trim8_4 trim8_3 trim8_2 trim8_1 trim8_0 range_bit = 1
erange range vssa vddd vssa {range_bit}
b64_4 trim64_4 vssa v = v(vddd, vssa) * (floor(v(code, vssa) / 16 + 0.01) - 2 * floor(v(code, vssa) / 32 + 0.01))
b64_3 trim64_3 vssa v = v(vddd, vssa) * (floor(v(code, vssa) / 8 + 0.01) - 2 * floor(v(code, vssa) / 16 + 0.01))
b64_2 trim64_2 vssa v = v(vddd, vssa) * (floor(v(code, vssa) / 4 + 0.01) - 2 * floor(v(code, vssa) / 8 + 0.01))
b64_1 trim64_1 vssa v = v(vddd, vssa) * (floor(v(code, vssa) / 2 + 0.01) - 2 * floor(v(code, vssa) / 4 + 0.01))
b64_0 trim64_0 vssa v = v(vddd, vssa) * (floor(v(code, vssa) + 0.01) - 2 * floor(v(code, vssa) / 2 + 0.01))
b8_4 trim8_4 vssa v = v(vddd, vssa) * (floor(v(code, vssa) / 16 + 0.01) - 2 * floor(v(code, vssa) / 32 + 0.01))
b8_3 trim8_3 vssa v = v(vddd, vssa) * (floor(v(code, vssa) / 8 + 0.01) - 2 * floor(v(code, vssa) / 16 + 0.01))
b8_2 trim8_2 vssa v = v(vddd, vssa) * (floor(v(code, vssa) / 4 + 0.01) - 2 * floor(v(code, vssa) / 8 + 0.01))
b8_1 trim8_1 vssa v = v(vddd, vssa) * (floor(v(code, vssa) / 2 + 0.01) - 2 * floor(v(code, vssa) / 4 + 0.01))
b8_0 trim8_0 vssa v = v(vddd, vssa) * (floor(v(code, vssa) + 0.01) - 2 * floor(v(code, vssa) / 2 + 0.01))
.ends swept_pins

* HELD FIXTURE
* The fixture with swept pins. Its mismatched devices come in the fixture's
* order, so the chopped runs of the same sample draw the same mismatch.
.subckt held_fixture vdda vssa vddd sig code outp outn chop_a chop_b steer_a steer_b dump rrl_sample range_bit = 1
xbridge vdda vssa sig inp inn bridge
xpins vddd vssa code range trim64_4 trim64_3 trim64_2 trim64_1 trim64_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0
+ swept_pins range_bit = {range_bit}
xdut vdda vssa vddd inp inn outp outn chop_a chop_b steer_a steer_b dump range
+ trim64_4 trim64_3 trim64_2 trim64_1 trim64_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0 rrl_sample vssa violet_chop
cloadp outp vssa 10p
cloadn outn vssa 10p
.ends held_fixture

* SUPPLIES AND PHASE A
vdda64 vdda64 0 {vdd}
vdda8 vdda8 0 {vdd}
vddd vddd 0 {vddd}
vchop_a chop_a_raw 0 {vddd}
vchop_b chop_b_raw 0 0
vsteer_a steer_a_raw 0 {vddd}
vsteer_b steer_b_raw 0 0
vdump dump_raw 0 0
vrrl_sample rrl_sample_raw 0 {vddd}

* AMPLIFIERS
* In the order of the chopped deck: the phase buffers, then gain 64, then gain 8.
xbuffers vddd 0 chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw
+ chop_a chop_b steer_a steer_b dump rrl_sample_raw rrl_sample phase_buffers
x64 vdda64 0 vddd sig code outp64 outn64 chop_a chop_b steer_a steer_b dump rrl_sample held_fixture range_bit = 1
x8 vdda8 0 vddd sig code outp8 outn8 chop_a chop_b steer_a steer_b dump rrl_sample held_fixture range_bit = 0
.nodeset v(outp64) = {vdd / 2} v(outn64) = {vdd / 2} v(outp8) = {vdd / 2} v(outn8) = {vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print all > held_op.txt
dc vindex 0 63 1
let out64 = v(outp64) - v(outn64)
let out8 = v(outp8) - v(outn8)
wrdata held.txt v(code) v(sig) out64 out8
.endc
.end
