violet-chop trim: chopped gain of both ranges at one pair of codes
* The trim command puts the kit, the cells, the SPICE levels above them, the
* codes under trial (trial64, trial8) and the held sweep's operating point as a
* nodeset below the title line.
.option klu

* TIMING
* From the operating point in phase A, chopping starts at the reset release.
* Windows and step as in closed_loop: each window holds one correction of the
* ripple loop, and the step comes at the start of a period. As in the held
* sweep, the operating point has the ripple loop in reset; its rrl pin is the
* sequencer's reset, so the loop runs from the release on.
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

* TRIAL PINS
* The operating point is solved at code 16 in both ranges, from the held
* sweep's solution where one is given, and the pins move to the trial codes
* 50 ns later, still in phase A. Cold operating points failed under mismatch,
* at codes 18 and 11 for seed 10 and even at code 16 for seed 12. Without
* signal the outputs hardly move when the code changes.
.param tcode = 50n
.subckt trial_pins vddd vssa range trim64_4 trim64_3 trim64_2 trim64_1 trim64_0
+ trim8_4 trim8_3 trim8_2 trim8_1 trim8_0 range_bit = 1 code64 = 16 code8 = 16
erange range vssa vddd vssa {range_bit}
v64_4 trim64_4 vssa pwl(0 {vddd} {tcode} {vddd} {tcode + 10n} {vddd * (floor(code64 / 16) - 2 * floor(code64 / 32))})
v64_3 trim64_3 vssa pwl(0 0 {tcode} 0 {tcode + 10n} {vddd * (floor(code64 / 8) - 2 * floor(code64 / 16))})
v64_2 trim64_2 vssa pwl(0 0 {tcode} 0 {tcode + 10n} {vddd * (floor(code64 / 4) - 2 * floor(code64 / 8))})
v64_1 trim64_1 vssa pwl(0 0 {tcode} 0 {tcode + 10n} {vddd * (floor(code64 / 2) - 2 * floor(code64 / 4))})
v64_0 trim64_0 vssa pwl(0 0 {tcode} 0 {tcode + 10n} {vddd * (code64 - 2 * floor(code64 / 2))})
v8_4 trim8_4 vssa pwl(0 {vddd} {tcode} {vddd} {tcode + 10n} {vddd * (floor(code8 / 16) - 2 * floor(code8 / 32))})
v8_3 trim8_3 vssa pwl(0 0 {tcode} 0 {tcode + 10n} {vddd * (floor(code8 / 8) - 2 * floor(code8 / 16))})
v8_2 trim8_2 vssa pwl(0 0 {tcode} 0 {tcode + 10n} {vddd * (floor(code8 / 4) - 2 * floor(code8 / 8))})
v8_1 trim8_1 vssa pwl(0 0 {tcode} 0 {tcode + 10n} {vddd * (floor(code8 / 2) - 2 * floor(code8 / 4))})
v8_0 trim8_0 vssa pwl(0 0 {tcode} 0 {tcode + 10n} {vddd * (code8 - 2 * floor(code8 / 2))})
.ends trial_pins

* TRIAL FIXTURE
* The fixture with trial pins, its mismatched devices in the fixture's order.
.subckt trial_fixture vdda vssa vddd sig outp outn chop_a chop_b steer_a steer_b dump rrl_sample rrl range_bit = 1
+ code64 = 16 code8 = 16
xbridge vdda vssa sig inp inn bridge
xpins vddd vssa range trim64_4 trim64_3 trim64_2 trim64_1 trim64_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0
+ trial_pins range_bit = {range_bit} code64 = {code64} code8 = {code8}
xdut vdda vssa vddd inp inn outp outn chop_a chop_b steer_a steer_b dump range
+ trim64_4 trim64_3 trim64_2 trim64_1 trim64_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0 rrl_sample rrl violet_chop
cloadp outp vssa 10p
cloadn outn vssa 10p
.ends trial_fixture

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
vdda64 vdda64 0 {vdd}
vdda8 vdda8 0 {vdd}
vddd vddd 0 {vddd}
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 2n} {vddd})
vstep step 0 pwl(0 0 {tstep} 0 {tstep + 100n} 2m)

* SEQUENCER AND AMPLIFIERS
xlogic 0 rst_n chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw rrl_sample_raw sequencer_drive
xbuffers vddd 0 chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw
+ chop_a chop_b steer_a steer_b dump rrl_sample_raw rrl_sample phase_buffers
x64 vdda64 0 vddd step outp64 outn64 chop_a chop_b steer_a steer_b dump rrl_sample rst_n trial_fixture range_bit = 1
+ code64 = {trial64} code8 = {trial8}
x8 vdda8 0 vddd step outp8 outn8 chop_a chop_b steer_a steer_b dump rrl_sample rst_n trial_fixture range_bit = 0
+ code64 = {trial64} code8 = {trial8}
.nodeset v(outp64) = {vdd / 2} v(outn64) = {vdd / 2} v(outp8) = {vdd / 2} v(outn8) = {vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice cuts trtol to 1 for XSPICE devices. Its analog default of 7, with
* a 200 ns largest step, halves the timepoints and moved the gain errors at
* tt by under 0.001% (gain 8 at code 16 from +0.0101% to +0.0093%).
set xtrtol=7
* Plain Newton from the nodesets fails on an interpolator node that only off
* switches reach, so ngspice starts with gmin stepping, then source stepping,
* and where both fail ramps the supplies over 10 us in a 40 us transient whose
* end is the operating point. At slow_cold both steppings failed here.
optran 0 1 1 10n 40u 10u
save outp64 outn64 outp8 outn8
* Icarus can't step back, so a rejected step that ends on a clock edge stops
* the run. With 200 ns steps that happened in mismatch runs at the first
* steering edge after each rrl_sample, hence the 100 ns limit.
tran 200n $&tstop 0 100n
let out64 = v(outp64) - v(outn64)
let out8 = v(outp8) - v(outn8)
wrdata chopped.txt out64 out8
let step_time = tstep
let end_time = tend
let period = tchop
print step_time end_time period > settings.txt
.endc
.end
